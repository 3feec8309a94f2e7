Result sets written for tests/61_datasheet.test.tcl (tools/datasheet.tcl); no
simulation.  `run/` is laid out as one complete `make check` leaves
build/results (run.info with filter *):

- cp_mismatch, schematic: tt_1v2_27, tt_1v1_125, ss_1v1_125, ff_1v3_m40, mc1,
  mc2.  mism_pct is 0.6 at ss (outside mism_tt's scope tt) and 6.2 at mc2
  (mism_corners fails there, not listed).
- cp_mismatch+pex: tt_1v2_27, ss_1v1_125, ff_1v3_m40.  span_hi 0.93 at ss
  fails and is listed in unmet.tcl (UNMET); icp 52.0 at ss and 97.8 at ff
  fail icp_corners (52.5..97.5), ss by more (the worst).
- analysis/hand.res: the two hand rows.
