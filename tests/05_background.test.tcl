# Long single-deck benches start here, in the background, and are collected
# by their tests later (tests/50_system.test.tcl): one deck alone would leave
# the other cores idle for its ~10 min.
test lock_start { bench_bg lock lock typ }
