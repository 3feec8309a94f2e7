# OPCRAB: the ONE list of figures not yet met.  Nothing else in the project
# is skipped, excluded or expected to fail.  Read by tools/check_spec.tcl;
# `make check` prints it at the end of every run with this run's figures.
#
#   unmet ROW VIEW -corners {CORNER|SET ...} -worst FIGURE -why "one line"
#
# ROW is a row of spec/spec.tcl, VIEW sch (schematic), wire (schematic plus
# the wiring budget, cells/*/wires.spice) or pex (extracted).
# -corners are the corners (or sets, tools/corners.tcl) where the row fails
# today and -worst its worst
# figure (unit of the row).  The checker holds the list to the measurements:
# a failure at a corner not listed, a listed corner that now passes, a row
# that now meets its limit, or a figure more than 5 % of the limit worse than
# -worst, each fails CI.  The list only shrinks by real progress; a row that
# passes today never joins it.  `make release` refuses while it holds a row.

# ---- schematic
unmet skew sch -corners full -worst 165.0 \
    -why "measured at the pump's inputs in the whole block the chains see the pump and its logic, not the 20 fF they were sized for: UP falling edge, upb late (tt 44.7, ff_1v3_m40 22.4, ss_1v1_m40 165 ps); issue 11"
# ---- schematic plus the wiring budget (cells/*/wires.spice; issue 11)
unmet pfd_pulse wire -corners {ss_1v1_m40 ss_1v1_27 ss_1v1_125 ss_1v2_27 ss_1v2_125 sf_1v1_m40 sf_1v1_27 sf_1v1_125 tt_1v1_m40 tt_1v1_27} -worst 1.426 \
    -why "the regular-Vt PFD logic slows with the budget's 2-4 fF per net at 1.1 V slow-P corners (1.01-1.43 ns; 100 % gain error at ss/sf_1v1_m40: pfet_01v8 13 uA/um there); an lvt redesign meets it (branch wip-pfd-lvt, cells/pfd/README.md) but moves the pump's fs transfer to 1.055 %FS; issue 11"
unmet skew wire -corners full -worst 185.3 \
    -why "the committed chains on the pump's unbalanced load plus the budget (ff_1v3_m40 27.9 best, ss_1v1_m40 185 ps); re-trimmed chains reach 3 ps at tt but break the pump's dead zone (cells/shoji/README.md); issue 11"
unmet deadzone wire -corners {ss_1v1_125 sf_1v2_27} -worst 6.05 \
    -why "the budget's few fF on the PFD and chain nets unsettle the lock at ss and sf (q0_drift 0.14 / -0.18 fC against 0.1): no figure there; settled corners 3.5-6.1 %; the pump's edge-timing sensitivity, cells/cp/README.md; issue 11"
unmet transfer wire -corners {ss_1v1_125} -worst 1.174 \
    -why "ss_1v1_125 1.17 %FS (sf 0.98, tt 0.80): the pump's dirty-state edge charge moves with the chain and switch edge timing (cells/cp/README.md, switch drive studies); issue 11"
# ---- extracted (R+C) layout
unmet pfd_pulse pex -corners full -worst 3.10 \
    -why "every PFD stage ~2x slower with the engine's wiring (tt 1.9, ss_1v1_125 3.0 ns); at ss/sf/fs 1.1 V -40 C no DN pulse inside the bench's 145 ns window (no tmin_ns); issues 11-12"
unmet skew pex -corners full -worst 972.2 \
    -why "chain internal nodes and the routes to the steering switches carry 20-70 fF of engine wiring (tt 172, ss_1v1_m40 972 ps); issues 11-12"
unmet deadzone pex -corners {tt_1v2_27 ff_1v3_m40} -worst 22.33 \
    -why "the DN steering pair barely switches inside the short reset pulse once dn carries the top's wiring: small-error gain 16-22 % high (ss ~8 % passes; 21.9-22.3 % at ff from run to run, Magic's extraction order changes); issue 11"
unmet transfer pex -corners {tt_1v2_27 ss_1v1_125} -worst 1.88 \
    -why "same timing path: UP/DN pulses of unequal width and charge per long pulse at the switches (tt 1.29, ss 1.88, ff 0.69 %FS); issue 11"
