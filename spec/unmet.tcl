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
