# cp needs from bias (issue 5 -> issue 4)

The pump was re-architected (output steering with a dump-node calibration
loop, see `cells/cp/README.md`).  It now needs **four** currents, all small.
`cells/opcrab/opcrab.spice` maps the bias pins onto the pump pins:

| bias pin  | bias does       | value     | cp pin | feeds |
|-----------|-----------------|-----------|--------|-------|
| `iqp_dn`  | SINK (NMOS)     | **10 uA** (was 40) | `ibp` | PMOS diode MPD of the UP source (MPU = 7.6 x) |
| `iqp_up`  | SOURCE (PMOS)   | **10 uA** (was 40) | `ibn` | NMOS diode MND of the DN sink (MNU = 8.8 x, minus trim) |
| `isrc_up` | SOURCE (PMOS)   | 5 uA      | `ian`  | NMOS tail diode of the calibration amp + trim tail |
| `ism_up`  | SINK (NMOS)     | 5 uA      | `iap`  | PMOS tail diode of the calibration amp |
| `ism_dn`  | -               | **not needed** | - | please remove (saves 5 uA) |
| `isrc_dn` | -               | **not needed** | - | please remove (saves 5 uA) |

Requested change: `iqp_up` and `iqp_dn` m=8 -> m=2 (10 uA), and drop `ism_dn`
and `isrc_dn`.  Until the bias cell changes, opcrab leaves the two unused
outputs unconnected (their drains float to a rail; no current).

Compliance seen at the pins (1.1-1.3 V, all corners): `ibp` 0.55-0.75 V
(vdd - 0.45..0.6), `ibn` 0.40-0.55 V, `ian` 0.6-0.7 V, `iap` 0.25-0.4 V.

Accuracy: Icp = 7.6 x I(iqp_dn) sets the pump current (icp rows: +-5 % at
tt, +-30 % over corners).  I(iqp_up) only sets the DN side before the
calibration loop trims it (range -41 %..+17 %), so it needs only to track
I(iqp_dn) within a few %.
