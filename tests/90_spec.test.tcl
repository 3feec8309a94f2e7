# The whole table, schematic and post-layout: every row must be measured and
# pass.  Runs last, on what the earlier tests measured.
test spec_table_schematic { spec_pass [dict keys [apply {{} { source [file join $::root spec spec.tcl]; return $spec }}]] }
