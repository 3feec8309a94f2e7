# bias — constant-gm reference and current distribution (issue 4)

`bias.spice`: `.subckt bias vdd vss bias iqp_up iqp_dn ism_up ism_dn isrc_up isrc_dn`.
SKY130 `sky130_fd_pr` devices only (lvt MOS, `res_high_po_0p35`), 1.2 V (1.1–1.3 V), −40…125 °C.

## Outputs (interface with cells/cp)

Each pin is one cascoded mirror branch.  Polarities and compliance follow `cells/cp/NEEDS.md` (issue 5 -> 4).

| pin       | direction                        | value (tt) | devices (unit × m)            | compliance |
|-----------|----------------------------------|-----------:|-------------------------------|-----------|
| `iqp_up`  | PMOS **source** (into pump)      | 40 uA | xoqu/xcqu, PMOS unit m=8          | V ≤ vdd−0.35 V |
| `iqp_dn`  | NMOS **sink** (from pump)        | 40 uA | xoqd/xcqd, NMOS unit m=8          | V ≥ 0.35 V |
| `ism_up`  | NMOS sink                        | 5 uA  | xosu/xcsu, NMOS unit m=1          | V ≥ 0.35 V |
| `ism_dn`  | PMOS source                      | 5 uA  | xosd/xcsd, PMOS unit m=1          | V ≤ vdd−0.35 V |
| `isrc_up` | PMOS source                      | 5 uA  | xoru/xcru, PMOS unit m=1          | V ≤ vdd−0.35 V |
| `isrc_dn` | PMOS source, **not cascoded** | 5 uA | xord, PMOS unit m=4 at 5 uA (weak inversion), own diode MPW m=4 | −2 % at vdd−0.3 V, −4 % at vdd−0.2 V, −15 % at vdd−0.1 V (tt, vdd 1.1 V) |

Unit = 5 uA.  NMOS unit: `nfet_01v8_lvt` W=8 L=4 (mirror) + W=8 L=1 (cascode,
gate `vnc`).  PMOS unit: `pfet_01v8_lvt` W=24 L=4 + W=24 L=1 (cascode, gate
`vpc`).  **To change a value, set the same `m` on the output device and its
cascode** (value = m × 5 uA).  A polarity change is a swap of the branch to the
other device list.  Ask by writing `cells/cp/NEEDS.md`.

## Pin `bias` (reference input / trim)

`bias` is the gate/drain of the distribution diode MND (about 0.57 V at tt).
Left open, the internal constant-gm reference (5 uA into MND) sets every
output.  A current Iext sourced into the pin adds to the 5 uA, so every output
scales by (5 uA + Iext)/5 uA (bench: 5 uA in → ×1.95, key `trim_ratio`);
sinking current lowers them; a large external current overrides the internal
reference for test.  Tying it to vss turns all outputs off.

## Topology

1. **Core** (beta multiplier, K = 4): MN1 (diode, `vn`) and MN2 (m=4) with
   source resistor R1 = `res_high_po_0p35` l=13.3 um (13.9 kOhm);
   PMOS mirror MP3/MP4.  All core devices L = 4 um.
2. **Low-voltage cascodes** for supply rejection within 1.1 V: PMOS cascodes
   (L=1, gate `vpc`) on MP3, MP4 and every PMOS copy; NMOS cascode MC2 (gate
   `vnc`) on MN2 and on every NMOS copy.  `vpc` = high-overdrive PMOS diode
   MBP (W=1 L=4) fed by MBN (W=2 L=4, ~1.2 uA); `vnc` = NMOS diode MBN2
   (W=0.42 L=4) fed by a cascoded 1/4-unit PMOS copy.  The mirror devices sit at
   Vds ≈ 0.25 V independent of vdd; without MC2 the supply deviation is 26–95 %
   (fault `bias_nocasc`).
3. **Start-up**: MSU (PMOS W=0.42 L=20, gate `vn`) pulls node `x` high while
   the core is off (vn = 0); MS1 and MS2 then pull `vp` and `vpc` low (pulling
   only `vp` is not enough: with `vpc` at vdd the cascodes block the core).
   Once the core runs, MSD (a core copy, up to 5 uA) holds `x` at vss, MS1/MS2
   are off, and only MSU's sub-µA current (gate at vn ≈ 0.56 V, L=20) remains.
   The zero-current state cannot persist: in it vn = 0, so MSU is fully on and
   nothing pulls `x` down.  With MSU held off (fault `bias_nostart`) the cell
   stays at zero current (start_ok 0), which shows the start-up is needed.
4. **Distribution**: cascoded PMOS copy → NMOS diode MND (pin `bias`) → NMOS
   outputs; cascoded NMOS copy → cascoded PMOS diode (`vpd`) → PMOS outputs.

## Resistor choice and tempco

`res_high_po_0p35` (325 Ohm/sq, l = 13.3 um): its positive tempco partly
offsets the PTAT tendency of a constant-gm current (I ∝ T/R in weak inversion,
1/(µR²) in strong), and 13 um is long enough that end (head) resistance and
width variation do not dominate.  Measured (tt, op at 0.1 V): 13.52 k (−40 °C),
13.90 k (27 °C), 14.71 k (125 °C): **+520 ppm/K**.  `res_xhigh_po_0p35` would
need only l ≈ 2.2 um for the same R (head-dominated, poor matching); in this
ngspice model it simulated at ≈ −15 ppm/K (its behavioural body resistor does
not apply the model card's tc1), which would make the current still more PTAT.

## Measured (schematic, `make check T='bias_*'`)

| figure | value |
|--------|-------|
| outputs at tt_1v2_27 | 40.0 / 40.0 / 5.00 ×4 uA |
| supply deviation, 1.1–1.3 V (`dev_pct`, limit 5 %) | 1.60 % tt; worst 2.00 % tt_1v2_m40, 1.92 % ff_1v3_m40 (set by the uncascoded isrc_dn; the cascoded outputs are ≤ 1.5 %) |
| start-up, 1 ns and 1 ms ramps to 1.1 and 1.3 V (limit 10 us) | worst 1.05 us (sf_1v2_27); start_ok 1 at all short corners |
| line step ±100 mV (10 ns edge) | peak 5.1 % tt, 6.3 % ff_1v3_m40 (isrc_dn); settles (1 %) in ≤ 0.21 us |
| reference Iq (supply current minus PMOS outputs) | 27.8 uA tt, 35.4 uA ss_1v1_125 (incl. the extra 5 uA isrc_dn diode branch) |
| whole block from vdd incl. output branches | ≈ 28 + 55 uA (PMOS sources); NMOS sinks draw 45 uA more through the pump |
| temperature, tt 1.2 V | iqp 31.9 uA (−40 °C), 40.0 (27), 48.5 (125): ±21 % (PTAT) |
| process (corners, 27 °C) | sf/fs within 0.1 % of tt |
| MC, 8 fixed seeds (tt_mm) | sigma ≈ 3.5–4.4 % per output (mostly common to all outputs: the reference) |

The corner's own supply is used by `bias_supply` only for naming; the sweep
always covers 1.1–1.3 V.  `bias_startup` and `bias_linestep` apply fixed
supply waveforms (the corner sets process and temperature).

## Benches

- `bias_supply`: dc sweep vdd 1.1..1.3 V (10 mV), sinks at 0.4 V, sources at
  0.7 V.  Keys: `dev_pct` (max over outputs of (max−min)/mean·100),
  `<out>_uA` at 1.2 V, `<out>_dev_pct`, `iq_ref_uA`, `trim_ratio`.  Also run
  at `mc` corners (`.option seed=@SEED@`, tt_mm).
- `bias_startup`: four copies from the zero state (`uic`): 0→1.1 and 0→1.3 V in
  1 ns and in 1 ms (the full 1 ms; gear integration, about 10 s CPU).
  `tstart_us` = worst over copies and outputs of (last time the output is
  outside ±2 % of its final value) − (time the ramp reaches its final value),
  clipped at 0.  `start_ok` = 1 only if all 24 outputs end above 50 % of
  nominal and settled before the last 2 us.
- `bias_linestep`: 1.2→1.3→1.2→1.1→1.2 V steps at 10/30/50/70 us.  Keys
  `<out>_pk_pct`, `<out>_ts_us`, `ls_pk_pct`, `ls_ts_us`.

Tests: `tests/20_bias.test.tcl` (about 41 s on 8 cores, about 160 s CPU, so about 80–90 s on 2 cores).

## Open points

- The currents are PTAT (±21 % over −40…125 °C at tt).  The pump's `icp_tt`
  row (±5 % at every tt corner, incl. −40 and 125 °C) cannot be met from this
  reference alone; a CTAT (VGS/R) component added to the unit current, or a
  trimmed ratio in the pump, is needed.
- isrc_dn compliance: NEEDS.md asks for saturation up to vdd−0.1 V; measured −15 %
  there (−4 % at vdd−0.2 V).  More width (deeper weak inversion) or a lower
  unit current on that branch would help.
- NEEDS.md asks iqp_up within ±4 % at tt: met at 27 °C (40.0 uA) but not
  over temperature (PTAT, above).
- Layout (`bias.tcl`), LVS and PEX are not done.
