# Peer comparison: our bitcell beside the kit's SRAM bitcell sizes

Rerun: `ipmarg peer` (`make peer`). The peer's transistor sizes are read at run time from the kit's CDL
(`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_sram/cdl/RM_IHPSG13_1P_64x64_c2_bm_bist.cdl`, subcircuit
`RM_IHPSG13_64x64_c2_1P_BITKIT_CELL`: PD 0.30/0.13, PG 0.30/0.13, PU 0.15/0.13 µm, cell ratio 1); nothing of it
is copied into this repository. Both cells run through the same `cell` benches (schematic, no layout parasitics)
over tt/ss/ff/sf/fs × −40/27/125 °C. The peer is drawn under SRAM rules (2.81 × 1.07 = 3.01 µm²); ours under
logic rules (4.21 × 1.19 = 5.01 µm²).

| figure | unit | ipmarg bit6t tt 27 C | ipmarg bit6t worst | (at) | kit peer tt 27 C | kit peer worst | (at) |
|---|---|---|---|---|---|---|---|
| Hold SNM 1.2 V | mV | 459.144 | 385.868 | ff 125C | 486.024 | 422.768 | ff 125C |
| Read SNM 0.9 V | mV | 219.374 | 171.671 | fs 125C | 182.198 | 130.28 | fs 125C |
| Read SVNM 0.9 V | mV | 366.902 | 331.977 | fs 125C | 326.377 | 288.554 | fs 125C |
| Read SINM 0.9 V | uA | 77.481 | 57.056 | ss -40C | 32.607 | 22.475 | ss -40C |
| WL write margin 0.9 V, BL 0 V | mV | 231.208 | 153.183 | sf -40C | 231.198 | 155.186 | sf -40C |
| Iread 0.9 V | uA | 26.091 | 16.672 | ss -40C | 20.623 | 13.111 | ss -40C |
| DRV (nominal) | mV | 50.443 | 130.069 | fs 125C | 60.148 | 150.044 | fs -40C |
| Leakage 1.2 V | nA | 0.044 | 7.99 | ff 125C | 0.021 | 6.556 | ff 125C |
| Retention / 1.2 V leakage | 1 | 0.306 | 0.742 | sf 125C | 0.394 | 0.649 | ff 125C |


What the table says:
- The peer trades read stability for area: cell ratio 1 gives 130 mV of worst-case read SNM at 0.9 V, below our
  revised 150 mV row (and 42 mV below our cell); its read current is 21 % lower (its PG is wider but its PD, equal
  to the PG, limits the read current path as much as the PG does).
- Write margin without assist is the same for both (153 vs 155 mV at sf −40 °C): our longer pull-up (0.18 µm) makes
  up for the narrower pass gate.
- The peer's hold SNM is higher (minimum-length pull-up); its leakage at 1.2 V is lower (smaller devices).
- Neither cell meets the 250 mV write row without a negative bitline at 0.9 V.
