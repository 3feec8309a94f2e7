# Specification rationale — first milestone (issue 2)

**This table is fixed.** It was confirmed at the first milestone from the hand
analysis in `analysis/loop.tcl`; no limit in `spec/spec.tcl` changes after it.
Every row of the brief's table is kept at the brief's own figure: the hand
analysis below found no bound that a reasonable topology cannot meet, so **no
row was revised**. Rows the brief implies were added with their reasons.

## Brief rows (all confirmed, limit = brief figure)

| row | brief | limit | why it stands |
|---|---|---|---|
| mism_tt | < 2 % at tt, 0.25–0.95 V | 2 % | see headroom and Pelgrom below |
| mism_corners | < 5 % at corners | 5 %, corners **and** every MC sample | as above |
| deadzone | gain within 10 % for \|φ\| < 10 ps | 10 % | a reset pulse of ≥ 0.3 ns lets both sources fully switch on, so the transfer is continuous through zero |
| transfer | within 1 % FS over ±0.9π | 1 % of FS; FS = average current at ±0.9π = 0.45·I = 33.75 uA | fixed-width reset pulses cancel between up and down; residual is mismatch × pulse fraction |
| qlock | < 20 fC | 20 fC | 75 uA × 0.5 ns = 37.5 fC per pulse; 20 fC needs < 53 % pulse-charge imbalance at the worst span end — met by the mismatch rows plus bleed-driven fast turn-off |
| skew | < 20 ps | 20 ps | Shoji balancing; one inverter delay at 1.1 V ss is ~40–80 ps, 20 ps is a quarter of that. Measured where it matters, at the pump's inputs inside the whole block (`bench/block_skew.spice`: the pump and its logic are the chains' load), not on a stand-in capacitor |
| bias_supply | within 5 % over 1.1–1.3 V | 5 % | constant-gm is first-order supply-independent; long-L devices keep λ error below 5 % |
| iq | ≤ 250 uA | 250 uA | 2 × Iqp with a ≥ 2:1 output mirror plus bleeds (~100–150 uA) + reference (~20 uA) + logic |
| area | < 0.025 mm² | 0.025 mm² | Pelgrom area below needs < 5 000 um² of matched devices |

### Headroom (the span rows)
At 1.2 V an output span 0.25–0.95 V leaves 0.25 V across each output source;
at 1.1 V (corner ss_1v1_125) only **0.15 V** across the PMOS source at 0.95 V.
A MOSFET is saturated for V(DS) > ~4·U_T in weak inversion: 0.137 V at 125 C.
So one device (no cascode) fits; a cascode (2 × V_dsat ≥ 0.27 V) does not at
1.1 V — nvt cascodes (V_th ≈ −0.19 V) save gate drive, not drain headroom. The
square-law V_ov at 75 uA is 0.10 V for a p-lvt at W/L = 200 (printed by the
analysis); a wide, weakly inverted output device meets the span. The residual
error — channel-length modulation and the drop in current as V_DS nears 4·U_T —
is systematic and is removed by **replica biasing with a feedback amplifier**
(a replica of the output stage held at V(cpout) sets the other side's current),
the known way around low-headroom mismatch. Hence 0.25–0.95 V *is* the widest
span worth asking of this supply, and the limits stand. The span rows
(`span_lo` ≤ 0.25 V, `span_hi` ≥ 0.95 V) report the widest span where the
mismatch limit holds.

### Mismatch and Pelgrom area
σ(ΔI/I) = (g_m/I)·A_VT/√(WL). With A_VT = 10.9 mV·um (p-lvt), 5.46 mV·um
(n-lvt) and g_m/I ≤ 15 /V, a mirror pair with σ ≤ 1 % needs WL ≥ 535 um²
(p) and 134 um² (n). Four such pairs (~1 400 um² of gate per side) fit easily
in 0.025 mm², so 2 % (tt, systematic) and 5 % (worst of 30 MC samples ≈ 2.1 σ
→ σ ≤ 2.4 %) are both reachable. No revision.

## Added rows

| row | limit | reason |
|---|---|---|
| icp_tt | 75 uA ± 5 % at tt | nominal from the brief; ± 5 % covers λ and mirror error; the `bias` pin trims |
| icp_corners | 75 uA ± 30 % over corners | constant-gm current ∝ 1/(μC_ox·R²): ±~15 % from xhigh_po sheet resistance and mobility over −40..125 C; the loop keeps PM ≥ 52.6° at ±30 % (analysis) |
| pfd_pulse | 0.3–1.0 ns | paper: about 0.5 ns; ≥ 0.3 ns lets the pump fully switch (dead zone), ≤ 1 ns keeps Δt·f_ref ≤ 0.8 % so L_CP rises by ≤ 3 dB, far below the mask |
| bias_start | ≤ 10 us | start-up must finish far inside the ~150 us lock |
| loop_pm | ≥ 45° | 54.1° computed from the paper's filter; 45° keeps peaking ≤ ~3 dB |
| loop_bw | 52 kHz ± 10 % (2nd-order −3 dB) | the paper's 52 kHz matches the closed-loop −3 dB bandwidth of the 2nd-order approximation (53.5 kHz); full 4th order: f_c = 39.1 kHz, −3 dB = 65.1 kHz |

## Corners
Process tt ss ff sf fs × 1.1/1.2/1.3 V × −40/27/125 C (`full`, 45). CI's `short`
set: tt_1v2_27, ss_1v1_125, ff_1v3_m40, sf_1v2_27, fs_1v2_27. Measured: the
combined library's `sf` is fast-N/slow-P (Id 54.4/16.2 uA vs tt 43.9/26.4).
Monte Carlo: `tt_mm` with `.option seed=N`, N = 1..30.
