# Porting note: DCS-1800 synthesizer pump, PFD and bias → SKY130 at 1.2 V

Source: *Design of a Novel Low-Power 4th-Order 1.7 GHz CMOS Frequency
Synthesizer for DCS-1800* (Lehner, Weigel, Sewald, Eichfeld, Hajimiri),
0.25 um CMOS, 2 V. Target: SKY130 (sky130A), 1.2 V (1.1–1.3 V), −40..125 C.
Figures quoted here are produced by `make` / `make check`; the datasheet
(`docs/datasheet.md`) holds the measured tables.

## 1. Supply: 2 V → 1.2 V, and the headroom it costs
At 2 V the paper's pump had ~0.7 V above and below a mid-rail output for a
stacked source and switch. At 1.2 V the brief asks for 0.25–0.95 V, i.e.
0.25 V for each output source, and at the 1.1 V corner **0.15 V** for the PMOS
source at 0.95 V. A device stays saturated above ~4 U_T (0.137 V at 125 C), so
a single weak-inversion output device fits and a cascode does not
(`analysis/loop.tcl`, "Headroom"). Consequences:
- no cascodes in the output path; the output devices are wide and weakly
  inverted;
- the systematic (λ and triode-edge) mismatch that a cascode would have
  removed is removed instead by a feedback loop around the real output
  devices (§3).

## 2. Thresholds of the chosen devices
Measured at tt 27 C (toolchain notes and `tools/corners.tcl`): nfet_01v8_lvt
V_th ≈ 0.55 V at L = 0.35 um, pfet_01v8_lvt |V_th| ≈ 0.29 V, nfet_03v3_nvt
≈ −0.19 V. The paper's 0.25 um devices had V_th ≈ 0.5 V at 2 V; at 1.2 V the
NMOS lvt leaves only ~0.65 V of gate overdrive + headroom, so lvt is used
throughout the pump (the brief's choice), with L ≥ 0.35 um for matching and
output resistance. The combined library's `sf` section is fast-N/slow-P by
measured drain current (54.4/16.2 uA vs tt 43.9/26.4 uA at W/L = 1/0.35):
corners are named by library section and labelled by behaviour.

## 3. Charge pump topology: what changed and why
See `cells/cp/README.md` for every size. The paper's Fig. 4 steers Iqp in an
input differential pair into a diode mirror M3 whose gate (shared with the
output M4) is switched on and off each cycle, with bleed branches M5/M6
pulling the gate up for speed. Ported as drawn, it met the DC mismatch limit
at all five CI corners with a replica-bias amplifier, but failed Monte Carlo
(worst of 30 samples 54 %): sky130's random V_th mismatch (A_VT ≈ 10.9 mV·um
p-lvt) needs ~500 um² per mirror device for 1 % σ, and a mirror that large
(≈ 12 pF of gate) cannot be switched in the 0.5 ns reset pulse. The port
therefore keeps the paper's ingredients but moves the switching to the
output: the up source (PMOS, W=10 L=2 units) and down sink are static and
are never gate-switched; small differential switch pairs (the paper's input
pairs, driven by the Shoji chains) steer each current to cpout or to a common
dump node. With both switches at dump the same current flows up-source →
dump → down-sink, and an amplifier comparing V(dump) with V(cpout) trims the
down sink until the two balance at the actual output voltage: the real output
devices are inside the calibration loop, so both the systematic (λ, triode
edge) and the random mismatch are calibrated out. Gated source-follower
"bleed" holders keep dump at V(cpout) while one side pulses. Measured
(pulsed, cp_mismatch): tt 0.42 %, Monte Carlo samples 0.26–0.63 % (was up to
54 %), ss_1v1_125 0.59 %, sf 0.53 %, ff 0.26 %; at fs_1v2_27 the trim range
saturated (48 %) in the last run — open in issue 5. nvt devices are used only
in the dump holder (native follower: it buys gate headroom at 1.1 V).
Quiescent current of the whole block, locked: 142 uA (limit 250 uA).

## 4. Reset delay
The paper's "minimum-width pulses" of about 0.5 ns are kept as the PFD reset
delay; the table requires 0.3–1.0 ns at every corner (enough for the pump to
switch fully — no dead zone — and short enough that Δt·f_ref ≤ 0.8 % keeps
L_CP far below the mask). See `cells/pfd/README.md`.

## 5. Bias reference
The paper distributes Iqp and Ism from a bias block it does not detail. The
port uses a constant-gm (β-multiplier) reference with start-up and
low-voltage cascodes, distributing every current as a current on its own
branch (`cells/bias/README.md`). The one `bias` pin trims or overrides the
internal reference.

## 6. Loop filter area on SKY130
The paper's filter (Cz 9 nF, Cp 450 pF, C3 450 pF, R3 400 Ω, Rz 1.6 kΩ) totals
9.9 nF; the paper quotes ~1.5 mm² (≈ 6.6 fF/um²). On SKY130 cap_mim_m3_1
(~2 fF/um²) it takes **≈ 4.95 mm²** (`analysis/loop.tcl`); stacking
cap_mim_m3_2 over m3_1 roughly halves that to ~2.5 mm². The resistors are
trivial in res_xhigh_po (2 kΩ ≈ 1 square at ~2 kΩ/□). Phase 2 scales the filter
to the tile: keeping the loop's shape while scaling all capacitors by 1/k and
resistors by k keeps the zero and poles but multiplies the loop gain by k
unless I·kvco/N is also scaled by 1/k — i.e. on-chip the pump current or VCO
gain must drop with the filter.

## 7. Loop figures (hand analysis)
With the paper's filter, N = 212, 75 uA, kvco 3.05e9 rad/V: f_c = 39.1 kHz,
PM = 54.1°, closed-loop −3 dB = 65.1 kHz with 2.0 dB peaking. The paper's
52 kHz matches the −3 dB bandwidth of the 2nd-order approximation (53.5 kHz,
ζ = 1.04). Phase noise with the paper's L_CP expression is dominated by the VCO
and filter resistors at 600 kHz (total ≈ −116.6 dBc/Hz vs the −116 mask) and at
3 MHz (≈ −132.1 vs −132): the pump term is > 20 dB below.
