# OPCRAB specification table (data).  FIXED at milestone 1 (issue 2): a limit
# here never changes again; see spec/rationale.md for every row's reasoning.
#
# Fields: brief   the brief's own figure, printed beside the limit
#         limit   {max X} | {min X} | {range LO HI}   (worst case over scope)
#         unit, scope, bench, key
# scope: tt      tt_* corners (process typical, every V/T run)
#        corners every process/supply/temperature corner run
#        all     corners plus Monte Carlo samples (mc*)
#        mc      Monte Carlo samples only
#        hand    the hand analysis (analysis/loop.tcl)
#        layout  the layout run
# The bench writes build/results/<bench>/<corner>.res with "key value" lines.
set spec {
  mism_tt {
    what "Up/down current mismatch, 0.25-0.95 V, typical"
    brief "< 2 % at tt" limit {max 2} unit % scope tt bench cp_mismatch key mism_pct }
  mism_corners {
    what "Up/down current mismatch, 0.25-0.95 V, corners and MC"
    brief "< 5 % at corners" limit {max 5} unit % scope all bench cp_mismatch key mism_pct }
  span_lo {
    what "Low end of span where mismatch holds its limit"
    brief "0.25 V" limit {max 0.25} unit V scope all bench cp_mismatch key span_lo_V }
  span_hi {
    what "High end of span where mismatch holds its limit"
    brief "0.95 V" limit {min 0.95} unit V scope all bench cp_mismatch key span_hi_V }
  icp_tt {
    what "Pump current at 0.6 V, typical (mean of up and down)"
    brief "75 uA nominal" limit {range 71.25 78.75} unit uA scope tt bench cp_mismatch key icp_uA }
  icp_corners {
    what "Pump current at 0.6 V over corners"
    brief "75 uA nominal" limit {range 52.5 97.5} unit uA scope corners bench cp_mismatch key icp_uA }
  deadzone {
    what "Gain for |phase error| < 10 ps vs gain at 1 ns, deviation"
    brief "within 10 %" limit {max 10} unit % scope corners bench cp_deadzone key dz_dev_pct }
  transfer {
    what "Average current vs phase error, +-0.9 pi, error of full scale"
    brief "within 1 % FS" limit {max 1} unit %FS scope corners bench cp_transfer key lin_err_pct }
  qlock {
    what "Net locked charge per reference cycle, |Q|, over span"
    brief "< 20 fC" limit {max 20} unit fC scope all bench cp_locked key qnet_fC }
  skew {
    what "Complementary-clock skew at the pump's inputs, whole block"
    brief "< 20 ps" limit {max 20} unit ps scope corners bench block_skew key skew_ps }
  pfd_pulse {
    what "PFD minimum (reset) pulse width at zero phase error"
    brief "about 0.5 ns (paper)" limit {range 0.3 1.0} unit ns scope corners bench pfd_pulse key tmin_ns }
  bias_supply {
    what "Bias current change across 1.1-1.3 V supply"
    brief "within 5 %" limit {max 5} unit % scope corners bench bias_supply key dev_pct }
  bias_start {
    what "Reference start-up time after supply reaches 1.1 V (1 ns and 1 ms ramps)"
    brief "must start (brief); time stated here" limit {max 10} unit us scope corners bench bias_startup key tstart_us }
  iq {
    what "Total quiescent current of the block, locked"
    brief "<= 250 uA" limit {max 250} unit uA scope corners bench cp_locked key iq_uA }
  area {
    what "Layout area of the whole block"
    brief "< 0.025 mm2" limit {max 0.025} unit mm2 scope layout bench layout key area_mm2 }
  loop_pm {
    what "Loop phase margin (paper's filter, N=212, 75 uA)"
    brief "type-2 4th order, stable" limit {min 45} unit deg scope hand bench analysis key pm_deg }
  loop_bw {
    what "Loop bandwidth, 2nd-order -3 dB definition (paper's)"
    brief "52 kHz" limit {range 46.8 57.2} unit kHz scope hand bench analysis key bw2_kHz }
}
