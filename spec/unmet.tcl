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
unmet skew sch -corners {fs_1v1_125} -worst 25.1 \
    -why "lvt chains trimmed on the pump's switch drivers (issue 11): under 20 ps at 44 of 45 corners; at fs_1v1_125 up rises early and falls late (-25 / +22 ps): the UP drivers' input is N-heavy, the DN drivers' P-heavy, so one chain sizing cannot null both at VDD/2 (cells/shoji/README.md)"
# ---- schematic plus the wiring budget (cells/*/wires.spice; issue 11)
unmet skew wire -corners {fs_1v1_125} -worst 23.1 \
    -why "as skew/sch: fs_1v1_125 23.1 ps on the UP chain, every other corner under 20 ps (cells/shoji/README.md)"
# ---- extracted (R+C) layout
unmet pfd_pulse pex -corners {ff_1v1_125 fs_1v1_125 fs_1v1_27 fs_1v1_m40 fs_1v2_125 sf_1v1_125 sf_1v1_27 sf_1v1_m40 sf_1v2_125 sf_1v2_27 sf_1v2_m40 ss_1v1_125 ss_1v1_27 ss_1v1_m40 ss_1v2_125 ss_1v2_27 ss_1v2_m40 ss_1v3_125 tt_1v1_125 tt_1v1_27 tt_1v1_m40 tt_1v2_125} -worst 1.447 \
    -why "the lvt PFD (issue 11) meets the window in sch (0.37-0.79 ns) and sch+wire (0.44-0.89) but the engine's channel and trunk wiring still slows every stage ~1.7x: 0.67 ns ff_1v3_m40, 0.97 tt, 1.45 ss_1v1_125; passes at the 23 faster corners; issue 12 (compact digital layout)"
unmet skew pex -corners full -worst 98.04 \
    -why "the lvt chains and switch drivers (issue 11) bring it from 972 to 98 ps (tt 44, ff_1v3_m40 32, sf_1v1_m40 98 ps; fs_1v1_m40 not idle at the ref edge: the operating point leaves a PFD flip-flop set, no figure; fs_1v1_125 likewise in two of three extractions with the bench's KLU solver (issue 23), else 58.14 ps): the engine's 20-70 fF on the chain nets; issue 12"
unmet deadzone pex -corners {tt_1v2_27 ss_1v1_125} -worst 10.53 \
    -why "tt 10.5 % (was 22); at ss_1v1_125 the lock drifts 0.47 fC over the bench (limit 0.1): no figure; ff 2.7 % passes; the extracted PFD pulse (0.97-1.45 ns) and chain skew (44-98 ps); issue 12"
unmet transfer pex -corners {ss_1v1_125} -worst 1.135 \
    -why "ss_1v1_125 1.13 %FS (tt 0.46, ff 0.37 pass; was 1.29 / 1.88): the extracted timing path at the slow corner; issue 12"
