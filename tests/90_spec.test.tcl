# The whole table, schematic and post-layout: every row measured, and each
# either passes or is on spec/unmet.tcl exactly as listed.  Runs last, on what
# the earlier tests measured.
proc spec_rows {} { source [file join $::root spec spec.tcl]; dict keys $spec }
test spec_table_schematic  { spec_pass [spec_rows] }
test spec_table_postlayout { spec_pass [spec_rows] -view pex }
