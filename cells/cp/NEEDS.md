# cp needs from bias (issue 5 -> issue 4)

Pump `cells/cp/cp.spice` pins `iqp_up iqp_dn ism_up ism_dn isrc_up isrc_dn`.
Polarity as seen from the bias cell:

| pin      | value | bias must   | why |
|----------|-------|-------------|-----|
| iqp_up   | 40 uA | **SOURCE** (PMOS) | feeds the NMOS diode of the UP steering tail (NMOS pair). **Differs from bias draft (NMOS sink).** |
| iqp_dn   | 40 uA | sink (NMOS) | PMOS diode of the DN tail (fixed 30 uA part) |
| ism_up   | 5 uA  | sink (NMOS) | PMOS diode M5u of the UP bleed |
| ism_dn   | 5 uA  | **SOURCE** (PMOS) | NMOS diode M5d of the DN bleed. **Differs from bias draft (NMOS sink).** |
| isrc_up  | 5 uA  | source (PMOS) | NMOS diode of the feedback-amp NMOS-pair tail |
| isrc_dn  | 5 uA  | source (PMOS) | used directly as the tail of the feedback-amp PMOS pair (node ~0.6-1.2 V, needs the bias source saturated up to VDD-0.1 V) |

Accuracy: the UP current is set by iqp_up alone (Icp = 2*(Iqp_up - Ism_up/2)),
so icp_tt (71.25..78.75 uA) needs iqp_up within about +-4 % at tt; the DN
side is trimmed to the UP side by the replica loop, so iqp_dn only needs to be
within about -25 %/+10 % of 40 uA.
