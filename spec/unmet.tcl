# OPCRAB: the ONE list of figures not yet met.  Nothing else in the project
# is skipped, excluded or expected to fail.  Read by tools/check_spec.tcl;
# `make check` prints it at the end of every run with this run's figures.
#
#   unmet ROW VIEW -corners {CORNER|SET ...} -worst FIGURE -why "one line"
#
# ROW is a row of spec/spec.tcl, VIEW sch (schematic) or pex (extracted).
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
# ---- extracted (R+C) layout
unmet pfd_pulse pex -corners full -worst 3.10 \
    -why "every PFD stage ~2x slower with the engine's wiring (tt 1.9, ss_1v1_125 3.0 ns); at ss/sf/fs 1.1 V -40 C no DN pulse inside the bench's 145 ns window (no tmin_ns); issues 11-12"
unmet skew pex -corners full -worst 972.2 \
    -why "chain internal nodes and the routes to the steering switches carry 20-70 fF of engine wiring (tt 172, ss_1v1_m40 972 ps); issues 11-12"
unmet deadzone pex -corners {tt_1v2_27 ff_1v3_m40} -worst 22.33 \
    -why "the DN steering pair barely switches inside the short reset pulse once dn carries the top's wiring: small-error gain 16-22 % high (ss ~8 % passes; 21.9-22.3 % at ff from run to run, Magic's extraction order changes); issue 11"
unmet transfer pex -corners {tt_1v2_27 ss_1v1_125} -worst 1.88 \
    -why "same timing path: UP/DN pulses of unequal width and charge per long pulse at the switches (tt 1.29, ss 1.88, ff 0.69 %FS); issue 11"
