# Sizing of the 6T cell

Rerun: `ipmarg size` (`make size`; about 35 s on 8 cores). Each candidate runs the cell bench at the corner that
limits each row — read SNM at fs 125 °C, WL write margin with the spec's −150 mV negative BL at sf −40 °C, Iread at
ss −40 °C, hold SNM at 1.2 V at ff 125 °C — and is held against the spec limits and the 6 µm² area budget. Areas
come from the layout generator (prBoundary) where it can draw the candidate (`area_from = layout`), else from the
pitch model in `ipmarg/sizing.py` (`model`, narrow pull-downs the generator has no WL-contact room for).

![sizing](sizing.png)

Left: every candidate in the read/write plane; the feasible quadrant is right of the 155 mV read line and above the
250 mV write line. Right: the worst read SNM against cell ratio for each pass-gate width.

## The chosen sizing and why (cells/bit6t.yaml)

| device | W/L [µm] | reason |
|---|---|---|
| pull-down | 0.70/0.13 | cell ratio 3.5: worst read SNM 171.7 mV, 17 mV over the 155 mV row; a cell-ratio-1 pull-down gets 129 mV and fails it |
| pass gate | 0.20/0.13 | not minimum: Iread at SS 16.7 µA against 10 µA (0.15 µm gives 15 µA with less read SNM per µm² of PD) |
| pull-up | 0.15/0.18 | minimum W, L above minimum: the weaker pull-up gains ~45 mV of write margin at sf −40 °C for ~7 mV of read SNM; WM with −150 mV BL = 301 mV against 250 mV |

Feasible smaller cells exist (e.g. PD 0.60, PG 0.20, PU L 0.18: read 165 mV, WM 303 mV), with less read margin
(10 mV) against the 155 mV row; we keep 0.70 for ~17 mV of design margin, 1.5 Monte Carlo σ (11.4 mV,
`docs/hand_analysis.md`). Cell area 5.01 µm² as drawn.

## Feasible candidates (from the last run)

```
 pd_w_um  pg_w_um  pu_l_um  cell_ratio  pullup_ratio  read_snm_mv  wl_write_margin_negbl_mv  iread_ss_ua  area_um2  feasible  chosen
    0.40     0.20     0.13        2.00          0.75        155.6                     263.2         13.4      4.58      True   False
    0.50     0.15     0.13        3.33          1.00        155.5                     279.2         15.9      4.91      True   False
    0.50     0.20     0.13        2.50          0.75        165.0                     259.2         14.8      4.91      True   False
    0.50     0.20     0.18        2.50          0.54        157.9                     305.2         14.8      5.21      True   False
    0.50     0.25     0.13        2.00          0.60        159.3                     269.2         15.8      4.91      True   False
    0.50     0.25     0.18        2.00          0.43        152.1                     315.2         15.8      5.21      True   False
    0.60     0.15     0.13        4.00          1.00        164.2                     277.2         17.1      5.25      True   False
    0.60     0.15     0.18        4.00          0.72        156.9                     323.3         17.1      5.56      True   False
    0.60     0.20     0.13        3.00          0.75        172.8                     255.2         15.9      5.25      True   False
    0.60     0.20     0.18        3.00          0.54        165.4                     303.2         15.9      5.56      True   False
    0.60     0.25     0.13        2.40          0.60        167.1                     267.2         17.0      5.25      True   False
    0.60     0.25     0.18        2.40          0.43        159.7                     313.2         17.0      5.56      True   False
    0.70     0.15     0.13        4.67          1.00        171.5                     275.2         18.0      4.80      True   False
    0.70     0.15     0.18        4.67          0.72        164.0                     323.2         18.0      5.01      True   False
    0.70     0.15     0.25        4.67          0.52        152.9                     349.2         18.0      5.30      True   False
    0.70     0.20     0.13        3.50          0.75        179.2                     253.2         16.7      4.80      True   False
    0.70     0.20     0.18        3.50          0.54        171.7                     301.2         16.7      5.01      True    True
    0.70     0.20     0.25        3.50          0.39        161.5                     331.2         16.7      5.30      True   False
    0.70     0.25     0.13        2.80          0.60        173.6                     265.2         18.0      4.80      True   False
    0.70     0.25     0.18        2.80          0.43        166.0                     311.2         18.0      5.01      True   False
    0.70     0.25     0.25        2.80          0.31        156.0                     339.2         18.0      5.30      True   False
    0.85     0.15     0.13        5.67          1.00        180.1                     271.2         19.0      5.14      True   False
    0.85     0.15     0.18        5.67          0.72        172.3                     321.2         19.0      5.37      True   False
    0.85     0.15     0.25        5.67          0.52        161.1                     347.2         19.0      5.68      True   False
    0.85     0.20     0.13        4.25          0.75        186.9                     251.2         17.6      5.14      True   False
    0.85     0.20     0.18        4.25          0.54        179.0                     299.2         17.6      5.37      True   False
    0.85     0.20     0.25        4.25          0.39        168.5                     329.2         17.6      5.68      True   False
    0.85     0.25     0.13        3.40          0.60        181.3                     261.2         19.1      5.14      True   False
    0.85     0.25     0.18        3.40          0.43        173.5                     309.2         19.1      5.37      True   False
    0.85     0.25     0.25        3.40          0.31        163.1                     337.3         19.1      5.68      True   False
    1.00     0.15     0.13        6.67          1.00        186.7                     269.2         19.8      5.48      True   False
    1.00     0.15     0.18        6.67          0.72        178.7                     319.2         19.8      5.72      True   False
    1.00     0.20     0.18        5.00          0.54        184.6                     299.2         18.3      5.72      True   False
    1.00     0.25     0.13        4.00          0.60        187.3                     259.2         19.9      5.48      True   False
    1.00     0.25     0.18        4.00          0.43        179.2                     307.2         19.9      5.72      True   False
```
    1.00     0.25     0.25        4.00          0.31        168.5                     337.2         19.9      6.06     False   False
