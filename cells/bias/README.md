# bias — temperature-compensated reference and current distribution (issue 4)

`bias.spice`: `.subckt bias vdd vss bias iqp_up iqp_dn ism_up isrc_up`.
SKY130 `sky130_fd_pr` devices only (lvt MOS, `res_high_po_0p35`, vertical
PNP `pnp_05v5_W3p40L3p40`), 1.2 V (1.1–1.3 V), −40…125 °C.  No ideal elements.

## Outputs (interface with cells/cp)

Each pin is one cascoded mirror branch of the 5 uA unit.  Values, polarities
and compliance follow `cells/cp/NEEDS.md` (output-steered pump with
calibration loop, commit cb57153): `ism_dn` and `isrc_dn` were removed on
its request, `iqp_up`/`iqp_dn` went from 40 to 10 uA.
`cells/opcrab/opcrab.spice` wires them: `xbias vdd vss bias ibn ibp iap ian bias`.

| pin       | direction                   | pump pin | value (tt, 27 °C) | devices (unit × m) | compliance (tested) |
|-----------|-----------------------------|----------|-----------:|--------------------|-----------|
| `iqp_dn`  | NMOS **sink**               | `ibp` (sets Icp = 7.6 ×) | 10.10 uA | xoqd/xcqd, NMOS unit m=2 | V ≥ 0.25 V (benches at 0.55 V) |
| `iqp_up`  | PMOS **source**             | `ibn` | 10.11 uA | xoqu/xcqu, PMOS unit m=2 | V ≤ vdd−0.35 V (benches at 0.55 V) |
| `ism_up`  | NMOS sink                   | `iap` | 5.02 uA | xosu/xcsu, NMOS unit m=1 | −0.6 % at 0.25 V (tt), −1.8 % (ss 125 °C, 1.1 V) vs. 0.6 V; benches at 0.25 V |
| `isrc_up` | PMOS source                 | `ian` | 5.05 uA | xoru/xcru, PMOS unit m=1 | benches at 0.7 V (vdd−0.4 V at 1.1 V) |

Unit = 5 uA.  NMOS unit: `nfet_01v8_lvt` W=8 L=4 (mirror) + W=8 L=1 (cascode,
gate `vnc`).  PMOS unit: `pfet_01v8_lvt` W=24 L=4 + W=24 L=1 (cascode, gate
`vpc`).  **To change a value, set the same `m` on the output device and its
cascode** (value = m × 5 uA).  A polarity change is a swap of the branch to the
other device list.  Ask by writing `cells/cp/NEEDS.md`.

All outputs are copies of one unit current, so they share its temperature
behaviour (below); `iqp_dn` (→ `ibp`) sets the pump current, `iqp_up` tracks
it (MC sigma of the difference is small: both from MND).

## Pin `bias` (reference input / trim)

`bias` is the gate/drain of the distribution diode MND (about 0.55 V at tt).
Left open, the internal reference (5 uA into MND: PTAT half + CTAT half) sets
every output.  A current Iext sourced into the pin adds to the 5 uA, so every
output scales by (5 uA + Iext)/5 uA (bench: 5 uA in → ×1.94, key
`trim_ratio`); sinking current lowers them; a large external current
overrides the internal reference.  Tying it to vss turns all outputs off.
This is the trim for the resistor spread (below).

## Topology

1. **PTAT core** (beta multiplier, K = 4): MN1 (diode, `vn`) and MN2 (m=4)
   with source resistor R1 = one `res_high_po_0p35` segment, l = 12.7 um;
   PMOS mirror MP3/MP4.  All core devices L = 4 um.  Core current about
   5.5 uA at 27 °C, rising with temperature (4.4 / 5.5 / 6.6 uA at −40 / 27 / 125 °C).
2. **Low-voltage cascodes** for supply rejection within 1.1 V: PMOS cascodes
   (L=1, gate `vpc`) on MP3, MP4 and every PMOS copy; NMOS cascode MC2 (gate
   `vnc`) on MN2 and on every NMOS copy.  `vpc` = high-overdrive PMOS diode
   MBP (W=1 L=4) fed by MBN (W=2 L=4); `vnc` = NMOS diode MBN2 (W=0.42 L=4)
   fed by a cascoded 1/4-unit PMOS copy.  Without MC2 the supply deviation is
   26–95 % (fault `bias_nocasc`).
3. **CTAT branch**: I_c = V_EB/R2.  A vertical PNP Q
   (`pnp_05v5_W3p40L3p40`, base and collector at vss) is biased by an
   uncascoded 1/4-unit PMOS core copy MPQ (about 1.3 uA, PTAT, which
   straightens V_EB(T)); V_EB = 0.81 / 0.69 / 0.50 V at −40 / 27 / 125 °C.
   A 5-transistor OTA (NMOS pair MA1/MA2 W=2 L=4, PMOS mirror MA3/MA4 W=4
   L=2, tail MT = core NMOS copy W=2 L=4, about 1.3 uA) forces node `f` to
   V_EB through PMOS MR (W=24 L=2 m=2) into R2 = **10 series segments of the
   same `res_high_po_0p35` l = 12.7 um** (about 150 kOhm): I_c ≈ 4.4 uA at
   27 °C.  `f` is on the OTA's diode side, so the loop through MR is negative.
   Compensation: PMOS gate capacitor MCC (W=40 L=10, gate `o`, inverted) on
   the OTA output.  Loop gain 32–59 dB, unity gain 2.0–8.6 MHz, **phase margin
   ≥ 66°** over tt/ss/ff/sf/fs × −40/125 °C × 1.1/1.2/1.3 V (ac, loop broken at
   MA1's gate).  MR is wide (VSG low) so the OTA output keeps its pair out of
   triode at 1.1 V, −40 °C, slow PMOS; OTA error f − V_EB ≤ 6.5 mV there,
   ≤ 2 mV elsewhere.
4. **Unit current** into MND (pin `bias`) = PTAT half copy (MPC, W=12 L=4 of
   the W=24 core device, cascoded) + CTAT half copy (MRC, W=24 L=2 m=1 of the
   m=2 MR, cascoded).  The weights (about 0.53 PTAT : 0.47 CTAT) were set for
   zero first-order tempco at the middle of the range: R1 sets the PTAT part,
   R2 = 10 × R1 segments the CTAT part.
5. **Start-up**: MSU (PMOS W=0.42 L=20, gate `vn`) pulls node `x` high while
   the core is off (vn = 0); MS1 and MS2 then pull `vp` and `vpc` low.  Once
   the core runs, MSD (a core copy) holds `x` at vss and MS1/MS2 are off.
   The zero-current state cannot persist: in it vn = 0, so MSU is fully on and
   nothing pulls `x` down (fault `bias_nostart`: start_ok 0).  The CTAT loop
   needs no start-up of its own: its tail and the PNP bias come from the core,
   and with MR off (`f` = 0) MA1 is off, the whole tail flows in MA2 and pulls
   `o` low, which turns MR on; from the all-zero state `o` starts low (MR on).
6. **Distribution**: MND (NMOS diode, pin `bias`) → NMOS outputs and a
   cascoded NMOS copy → cascoded PMOS diode (`vpd`) → PMOS outputs.

### Resistors (layout)
All 11 resistors are the same kit device, `sky130_fd_pr__res_high_po_0p35`,
**l = 12.7 um each**, body at vss: R1 = 1 segment (`xr1`), R2 = 10 in series
(`xr2_1`…`xr2_10`).  Equal segments make R2/R1 a matched integer ratio
(heads included).  Measured tempco of `res_high_po_0p35` (l = 13.3, tt, 0.5 V):
13.81 / 14.20 / 15.02 kOhm at −40 / 27 / 125 °C, **+516 ppm/K**.
`res_xhigh_po_0p35` simulated at 97.88 / 97.88 / 97.84 kOhm: **≈ 0 ppm/K** —
the ngspice model does not apply the card's tempco, so a design tuned on it
would not hold in silicon; it is not used.

## Temperature behaviour (bench `bias_temp`, 12 points −40…125 °C)

`tc_pct` = (max − min)/mean × 100 over temperature (so ±tc/2 about the mean).
Range = min…max of `iqp_up` and `iqp_dn` over the 12 temperatures.

| corner (process, vdd) | iqp_dn −40 / 20 / 125 °C (uA) | range over T (uA) | tc_pct |
|---|---|---|---|
| tt 1.2 V | 9.82 / 10.10 / 9.84 | 9.81…10.11 | **3.00 %** (±1.5 %) |
| tt 1.1 / 1.3 V | | 9.84…10.15 / 9.77…10.08 | 3.04 / 3.10 % |
| ss 1.1 / 1.2 / 1.3 V | | 10.24…10.60 / 10.21…10.58 / 10.17…10.55 | 3.33 / 3.50 / 3.63 % |
| ff 1.1 / 1.2 / 1.3 V | | 9.40…9.69 / 9.39…9.66 / 9.36…9.63 | 3.06 / 2.73 / 2.68 % |
| sf 1.1 / 1.2 / 1.3 V | | 9.66…10.08 / 9.72…10.06 / 9.69…10.02 | 4.01 / 3.32 / 3.37 % |
| fs 1.1 / 1.2 / 1.3 V | | 9.94…10.18 / 9.89…10.17 / 9.83…10.16 | 2.41 / 2.77 / 3.15 % |

The residual is a bow (maximum near 35 °C, ends about 1.5 % lower): the
constant-gm current is concave in T, V_EB/R2 nearly linear.  The previous
(uncompensated) reference was ±21 % (31.9 / 40.0 / 48.5 uA for a 40 uA
output).

**Process** (MOS corners, nominal resistors): iqp_up/iqp_dn over all 15
process × supply corners and −40…125 °C lie in **9.36…10.60 uA, −6.4 % /
+6.0 %** about 10 uA (ss high: lower mobility raises the constant-gm part).
**Resistor corners** (the corner set has nominal resistors; measured
separately with the kit's `hh`/`ll` libraries, ±13.8 % sheet resistance of
`res_high_po`): tt-MOS mean over T **8.44 uA (hh, −16 %) / 12.37 uA (ll,
+24 %)**, tc 3.8 / 4.5 %.  Any resistor-defined reference moves like this;
the `bias` pin (trim) or the pump's calibration covers it.

**Monte Carlo** (bench `bias_mc`, 30 mismatch samples, tt_mm, seed 1):
sigma 2.59 % (iqp_up), 2.32 % (iqp_dn), 2.12 % (ism_up), 2.38 % (isrc_up);
iqp_dn 9.73…10.81 uA; worst per-sample temperature spread (−40/27/125 °C)
4.23 %; worst per-sample supply deviation 0.81 %.  Most of the sigma is
common to all outputs (core pair and mirror, MR/MRC copy, MND).

## Measured (schematic, `make check T='bias*'`; full 45-corner grid run by hand)

| figure | value |
|--------|-------|
| outputs at tt_1v2_27 | iqp_up 10.11, iqp_dn 10.11, ism_up 5.02, isrc_up 5.05 uA |
| supply deviation, 1.1–1.3 V (`dev_pct`, limit 5 %) | 0.78 % tt; **worst 1.23 %** over all 45 corners (ff_*_m40) |
| start-up, 1 ns and 1 ms ramps to 1.1 and 1.3 V (limit 10 us) | **worst 1.61 us** (ss_*_125) over all 45 corners; start_ok 1 at all 45 |
| line step ±100 mV (10 ns edge) | peak 2.9 % tt, 8.9 % ss_1v1_125; settles (1 %) in ≤ 0.11 us |
| reference Iq (supply current minus PMOS outputs) | **31.2 uA** tt (27.8…33.4 uA over 45 corners) |
| whole block from vdd incl. output branches | ≈ 31 + 15 uA (PMOS sources); the NMOS sinks draw 15 uA more through the pump |

Iq of the reference, by branch (tt): core 2 × 5.5, cascode biases 2.5, PNP
bias 1.3, OTA 1.3, CTAT branch 4.4, unit sum (MND) 5, `vpd` diode 5 uA.

`bias_supply` uses the corner only for process and temperature; the sweep
always covers 1.1–1.3 V.  `bias_temp` uses the corner's process and supply;
its own temperature is ignored.  `bias_startup`, `bias_linestep` apply fixed
supply waveforms.  All benches hold the pump pins at the worst ends of the
NEEDS.md compliance ranges: `iqp_dn` 0.55 V, `ism_up` 0.25 V, `iqp_up`
0.55 V, `isrc_up` 0.7 V.

## Benches

- `bias_supply`: dc sweep vdd 1.1..1.3 V (10 mV).  Keys: `dev_pct`,
  `<out>_uA` at 1.2 V, `<out>_dev_pct`, `iq_ref_uA`, `trim_ratio`.
- `bias_temp`: operating points at −40, −25, …, 125 °C (`option temp`) in one
  deck.  Keys: `<out>_uA_<T>` (T = m40 … 125), `<out>_tc_pct`,
  `<out>_mean_uA`, `iq_ref_uA_<T>`, `tc_pct` (worst of iqp_up, iqp_dn).
- `bias_mc`: 30 instances in one deck (tt_mm draws per instance at parse,
  `.option seed=@SEED@`), values from transients (27 °C at 1.2/1.1/1.3 V,
  then −40 and 125 °C at 1.2 V).  Keys: `<out>_uA_s<k>`, `<out>_mean_uA`,
  `<out>_sigma_pct`, `<out>_min_uA`, `<out>_max_uA`, `dev_pct_max`,
  `tc_pct_max`, `n_samples`.  About 25–45 s CPU.
- `bias_startup`: four copies from the zero state (`uic`): 0→1.1 and 0→1.3 V
  in 1 ns and in 1 ms.  `tstart_us`, `start_ok` (all 16 outputs above half
  nominal and settled), `n_out_ok`.
- `bias_linestep`: 1.2→1.3→1.2→1.1→1.2 V steps.  `<out>_pk_pct`,
  `<out>_ts_us`, `ls_pk_pct`, `ls_ts_us`.

Tests (`tests/20_bias.test.tcl`): `bias_supply_short`, `bias_temp_short`
(tc_pct < 6 at tt, every iqp value within 10 uA ± 10 % at every short
corner), `bias_mc30`, `bias_startup_short`, `bias_linestep`, and the faults
`bias_fault_nostart`, `bias_fault_nocasc`, `bias_fault_noctat` (CTAT copy
off: tc_pct 42 %, must fail the tc_pct < 6 check).  About 120–140 s CPU, so
about 70–80 s on 2 cores.

## Simulator note (for decks that include this cell)

The CTAT loop sits behind the core, and ngspice's Newton iteration converges
slowly on the combination: an operating point from scratch needs gmin
stepping (about 1 500 iterations, +0.5 s for one instance), and every point
of a `dc` sweep does too (the sweep's predictor starts far off).  Transients
are unaffected.  Decks with many instances (MC) should take DC values from
a transient, as `bias_mc` does.

## Open points

- Resistor corners (±14 % sheet) move all outputs −16 % / +24 %: trim through
  the `bias` pin or the pump's calibration loop.
- Area: with the outputs down to 10/10/5/5 uA the cell lost 15 PMOS W=24 L=4
  mirror devices (and 7 cascodes) and 7 NMOS units; the remaining large items
  are the PMOS W=24 L=4 core/copies and
  the 40/10 MOS compensation capacitor (W=20 gives phase margin about 55° if
  area is needed).
