# Magic generator of the layout flow test cell (env: LAY_ROOT LAY_OUT LAY_FAULT)
source $env(LAY_ROOT)/tools/lay/engine.tcl
eng::build lt_demo $env(LAY_ROOT)/tests/cases/layout/lt_demo.spice -out $env(LAY_OUT) -fault $env(LAY_FAULT)
