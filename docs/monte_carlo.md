# Mismatch Monte Carlo and yield (`ipmarg mc`)

Method: Mann 2010 §5.3–5.4, Eq. 4–6, Fig. 9–11 (`shared/refs/mann2010_assist_margin_6t_sram.txt:215–258`).
Code: `ipmarg/commands/mc.py`, `ipmarg/mc/` (bench, self-test, stats, tail estimator, plots, validation, speed),
benches `ipmarg/benches/mc_cell.cir.j2` and `mc_pairs.cir.j2`, make targets in `mk/mc.mk`.

```
ipmarg mc --runs 40 --seed 11                     # CI short form: every figure, tt 27 C, 0.9 V (hold at 1.2 V)
ipmarg mc --runs 500 --corner sf --temp -40 --figures wl_write_margin --tail wl_write_margin
ipmarg mc --runs 500 --corner sf --temp -40 --assist negbl=0:0.3:0.05 --tail wl_write_margin
make mc | mc-long | mc-validate | bench-mc
```

Options beyond the issue's (`--runs --seed --corner --temp --vdd --assist --bits --out --jobs`): `--hold-vdd`
(supply of the hold SNM, default the spec's 1.2 V), `--figures` (subset), `--limit FIGURE=VALUE` (failure limit),
`--tail FIGURES` (run the tail estimator), `--is-max`, `--is-rel`, `--no-plots`. `--assist NAME=BIAS` takes one bias
or a range `start:stop:step`; every bias sees the same device draws (per-sample seeds), so σ against bias is a
paired comparison.

Output: the per-figure table on stdout (μ, σ, limit, η, Pf by Eq. 4, failing samples, Shapiro–Wilk W, λ and
yield per figure at `--bits`), `<out>/mc/results.csv` (rows `mc_<figure>_{mean,sigma}_<unit>`, `_eta`, `_pf`,
`_shapiro_w`, `_lambda`, `_yield`, tail rows `_pf_is`, `_pf_is_ci_high`, `_eta_is`, `_yield_is`, `_sims_is`,
`mc_selftest_sigma_dvt_<pd|pg|pu>_mv`, and `drv_mean3sigma_mv` for the spec row `drv_mc`), the per-sample values
`<out>/mc/samples_<condition>.csv`, and PNGs under `<out>/mc/plots/`: `hist_*.png` (histogram + Gaussian fit +
limit), `qq_*.png` (normal-quantile plot with W), and with an assist range `sigma_vs_<assist>.png` (Fig. 9
analogue) and `worst_case_vs_<assist>.png` (Fig. 11 analogue).

## Figures and states

| figure | bench (per sample, one cell instance X0 for all of them) | state 0 / state 1 | fails at |
|---|---|---|---|
| `hold_snm` | hold butterfly at `--hold-vdd`, WL = 0, BL = BLB = VDDc, Seevinck per lobe (`measure/snm.py`) | lobe Q=0 / Q=1 | 0 mV |
| `read_snm` | read butterfly, WL = BL = BLB = VDD, VDDc = VDD (+ `vddc_raise`) | lobe Q=0 / Q=1 | 0 mV |
| `wl_write_margin` | WL sweep, WM = VWL,max − VWL at flip (Mann :175), low BL at 0 (− `negbl`) | write 0 into Q / write 1 into Q | 0 mV |
| `iread` | WL = BL = BLB = VDD, current out of the bitline on the '0' side | Q=0 on BL / Q=1 on BLB | 10 µA |
| `drv` | falling-VDDc continuation in sleep (WL = 0, BL = BLB = 0) | per cell: max of the two states | retention VDDc 550 mV |

Failure limits: margins fail at 0 mV, "the minimum noise margin threshold (in this case 0)" (Mann :251). Iread
fails below the spec's 10 µA (the read current the sense timing is budgeted for). DRV fails above the VDDc the
header clamps to in sleep (`retention_vddc_v` in `cells/bit6t.yaml`). `--limit` overrides any of them.

DRV is fitted per cell, not per state: in each mismatched sample one lobe vanishes first and the other survives
to the bottom of the sweep, so a per-state DRV distribution is a two-mode mixture, while Pf0 + Pf1 of Eq. 5 is
exactly P(cell DRV > limit). The tail estimator still works per state.

## Convention for Eq. 4–6, and Mann's 6.12 σ

ipmarg uses Pf **one-sided** per state (Eq. 4: only the failing tail counts), **both states** summed in Eq. 5,
and **N in binary bits** (1 Mb = 2^20). η = (μ − limit)/σ (for DRV (limit − μ)/σ).

η a 99 % yield needs (λ = −ln 0.99 = 0.01005, Pf0 = Pf1), `ipmarg/mc/stats.py: paper_eta_table()`:

| reading of Eq. 4–6 | N = 10·2^20 | N = 10·10^6 |
|---|---|---|
| both states, one-sided Pf (Eq. 5 as written) | **6.116** | 6.109 |
| one state, one-sided Pf | 6.005 | 5.997 |
| both states, two-sided Pf | 6.226 | 6.218 |

So the paper's 6.12 σ (Mann :251) does follow from Eq. 4–6 with a one-sided Pf, but only with binary megabits
and both states counted: decimal bits give 6.11, and a single state gives 6.00. (The issue expected a mismatch
with the one-sided reading; the numbers above show which reading reproduces it.) For the spec's 1 Mb design array
the same convention needs **η = 5.738**; `docs/hand_analysis.md` uses 5.6, which is the one-state value
(5.62): the lead may want to align it.

## Seeding, batching and the traps found

Every sample has its own ngspice seed, `1 + (seed·100003 + index) mod 999983`, so a sample's draws depend only on
(`--seed`, index), never on chunking or `--jobs` (tested: samples 3 and 17 rerun alone match the short form).
Samples run in chunks inside one ngspice process (a `.control` `while` loop: `setseed`, `mc_source`, analyses);
chunks run in parallel processes. Traps (all in the bench's comments):

- **Seeds must stay below 10^6.** ngspice prints `$&s` of 1234567891 as `1.23457E+09` and `setseed` reads 1: with
  SeedSequence-sized seeds every sample got one of two draws (found by DRV values repeating across samples).
- `mc_source` runs before the first analysis of every sample, including the first (TOOLFLOW "Seeds").
- `alter` (sources, resistors) and `dc` do **not** re-draw: all analyses of a sample see one set of draws. The
  bench reads the 24 instance parameters after the first `op` and again after the last analysis and refuses the
  run if they differ (tested with a planted `mc_source` between two analyses).
- `compose v values 0.01 -0.02` is parsed as `0.01-0.02`: negative values are written in parentheses.
- A one-value `compose` is a scalar and cannot be indexed: a padding value is appended.
- `let` inside the loop creates vectors in the current analysis plot, invisible after the next analysis: loop
  variables and measured scalars are created in the const plot before the loop.

## Mismatch self-test

`ipmarg mc` first runs `mc_pairs.cir.j2`: a matched pair of each cell device, diode-connected at 100 nA·W/L, 300
kit draws; σ(ΔVgs) of a pair must lie within the chi-square 99.9 % interval (widened 8 % for the factuo/W/L terms)
of the Pelgrom expectation A_vt·√2/√(WL), with A_vt read from the kit's `sg13g2_moslv_mismatch.lib`. It also
checks the cell samples' own 24 draws (every parameter varies; pooled σ = 1). Planted faults that must fail and do
(tests): the plain corner library (mismatch off) and `mm_ok=0` on one pull-down.

σ(ΔVt) of the cell's devices, `ipmarg mc --runs 40 --seed 11` (tt, 27 °C, 300 pairs):

| device | W/L (µm) | σ(ΔVgs) measured | σ(Δdelvto) drawn | Pelgrom A·√2/√(WL) | σ(Vt) of one device |
|---|---|---|---|---|---|
| PD nmos | 0.70/0.13 | 16.79 mV | 17.37 mV | 18.28 mV | 12.9 mV |
| PG nmos | 0.20/0.13 | 32.84 mV | 34.26 mV | 34.21 mV | 24.2 mV |
| PU pmos | 0.15/0.18 | 20.04 mV | 19.88 mV | 18.93 mV | 13.4 mV |

(The last column is the kit's A/√(WL) per device; a measured ratio of 0.90–1.06 is within the 300-sample band.)

## Measurement details that matter for the tail

- Write flip and DRV loss point are folds of the held state: a DC sweep resolves them only to its step, and
  interpolating across the jump does not help. A 4 mV WL step quantised the margin so coarsely that the
  design-point search's finite differences saw identical steps on many variables. The bench now sweeps coarse
  (10 mV) to find the fold, then fine (0.5 mV) over 40 mV from just below it, with the state setter re-armed at the
  first fine point (`meas dc ... when v(q)=v(qb)`).
- DRV: the state is set at the top of a falling VDDc sweep and carried by continuation; its DRV is where Q − QB
  changes sign. Checked against `measure/drv.py`'s definition (the zero crossing of the lobe's signed hold SNM,
  BL = 0): within 3 mV (test); four samples by hand gave 61.6/60.1, 98.2/98.1, 91.9/92.0, 70.0/68.4 mV. In an
  exactly symmetric cell (no mismatch) the lobes vanish together in a pitchfork and no sign change occurs: the
  method needs mismatch, which every Monte Carlo sample has.
- Explicit draws (tail estimator, nominal library + `alter` of delvto, factuo, w, l per instance) reproduce the
  kit's own draws to 0.02 mV / 0.02 µA on all five figures (test at ss/125 °C).

## Results

### tt, 27 °C: `ipmarg mc --runs 500 --seed 11`

| figure | state | μ | σ | η to limit | W |
|---|---|---|---|---|---|
| hold SNM, 1.2 V | 0 / 1 | 459.1 / 459.1 mV | 8.68 / 8.95 mV | 52.9 / 51.3 | 0.997 / 0.996 |
| read SNM, 0.9 V | 0 / 1 | 219.4 / 219.4 mV | 12.18 / 11.43 mV | 18.0 / 19.2 | 0.994 / 0.994 |
| WL write margin, 0.9 V | 0 / 1 | 229.8 / 230.1 mV | 21.28 / 20.74 mV | 10.8 / 11.1 | 0.994 / 0.998 |
| Iread, 0.9 V | 0 / 1 | 26.06 / 26.19 µA | 2.34 / 2.24 µA | 6.88 / 7.23 (to 10 µA) | 0.992 / 0.994 |
| DRV | cell | 79.0 mV | 12.23 mV | 38.5 (to 550 mV) | 0.985 |

DRV mean + 3σ = **115.7 mV** (500 samples; 118.4 mV with the CI short form's 40) against the 600 mV limit.

### Each figure at its worst corner: `make mc-long` (500 samples, seed 11)

| figure, corner | μ (state 0 / 1) | σ (state 0 / 1) | tail estimator at the limit |
|---|---|---|---|
| hold SNM 1.2 V, ff 125 °C | 385.7 / 385.9 mV | 9.06 / 9.26 mV | design point β = 42: FORM only |
| read SNM 0.9 V, fs 125 °C | 171.6 / 171.6 mV | 11.38 / 10.82 mV | β = 15.4: FORM only |
| write margin 0.9 V, sf −40 °C | 152.3 / 152.7 mV | 20.84 / 20.32 mV | Pf 4.96e-13 (4.24–5.68e-13) / 4.93e-13 (4.29–5.58e-13), η-equivalent 7.13, 2053 simulations |
| Iread 0.9 V, ss −40 °C | 16.66 / 16.76 µA | 1.96 / 1.88 µA | Pf 1.09e-4 (0.88–1.30e-4) / 1.33e-4 (1.10–1.55e-4) below 10 µA, 1078 simulations |
| DRV, tt 27 °C | 79.0 mV (cell) | 12.23 mV | mean + 3σ 115.7 mV |
| DRV, fs 125 °C | 155.7 mV (cell) | 15.34 mV | mean + 3σ 201.7 mV; β = 23 to 550 mV: FORM only |

Beyond β = 10 (Pf < 7.6e-24 per state) the estimator reports Φ(−β) of the design point and does not sample: a
sampled estimate at 17.6 σ rested on a few enormous weights (95 % interval 0..1.7e-61 around a FORM 8.6e-70), and
at ~30 σ the explicit factuo of the small devices turns negative and the model crashes.

**Iread is the one figure whose mismatch tail matters**: at ss/−40 °C a 1 Mb array holds ~250 cells below 10 µA
(λ = 2^20 · 2.4e-4); the −5.74σ cell reads about 16.7 − 5.74·1.96 = 5.4 µA. Either the read path must work at
~5 µA (sense timing from the replica, see the periphery benches) or the 10 µA failure limit here is too strict.

### Assists (Mann Fig. 9 and Fig. 11 analogues): `make mc-long`

VDDc raise at fs 125 °C, read SNM μ / σ (state 0): 0 mV 171.6 / 11.38, 50 mV 195.1 / 11.28, 100 mV (spec bias)
217.3 / 11.20, 150 mV 238.1 / 11.12, 200 mV 257.8 / 11.06, 300 mV 294.1 / 10.93 mV: the raise adds ~0.45 mV of
mean per mV of bias and trims σ by ~4 % over 300 mV (`sigma_vs_vddc_raise.png`).

Negative BL at sf −40 °C, write margin μ / σ (state 0): 0 mV 152.3 / 20.84, 50 mV 201.4 / 20.99, 100 mV
251.1 / 21.19, 150 mV (spec bias) 301.7 / 21.48, 200 mV 353.4 / 22.00, 250 mV 407.4 / 23.11, 300 mV
464.9 / 24.49 mV: the negative bitline widens the write-margin distribution by 18 % over 300 mV
(`sigma_vs_negbl.png`), the effect Mann Fig. 9a shows; the tail estimator's η-equivalent goes 7.13 (0 mV) →
9.42 (50 mV) → beyond 10 (FORM only) from 100 mV.

With the 0 mV failure limit neither assist is needed for a 99 % yield of a 10 Mb array at its worst corner at
0.9 V (bias for 99 %: 0 mV by the Gaussian fit and by the tail estimator): the sized cell already has η ≥ 7.1
there. Where the bias matters, at 0.7 V (sf −40 °C, `ipmarg mc --runs 200 --corner sf --temp -40 --vdd 0.7
--assist negbl=0:0.2:0.05 --tail wl_write_margin`; `make mc-long` runs it with 500):

| negative BL | μ (state 0) | σ (state 0) | η (fit) | tail estimator Pf, state 0 (95 %) | yield, 10 Mb (fit) |
|---|---|---|---|---|---|
| 0 mV | 57.8 mV | 20.58 mV | 2.81 | 2.1e-3 (1.9–2.3e-3) | 0 |
| 50 mV | 104.4 mV | 20.95 mV | 4.98 | 1.91e-7 (1.55–2.27e-7) | 0.018 |
| 100 mV | 152.3 mV | 21.44 mV | 7.10 | 1.84e-13 (1.57–2.12e-13) | 0.99999 |
| 150 mV | 201.8 mV | 22.10 mV | 9.13 | 1.47e-21 (1.13–1.81e-21) | 1.0 |
| 200 mV | 253.4 mV | 23.13 mV | 10.96 | β = 11.2: FORM only | 1.0 |

**Bias for a 99 % yield at 10 Mb, 0.7 V, sf −40 °C: 72 mV of negative BL** (Gaussian fit and tail estimator
agree; log-linear interpolation of λ between the 50 and 100 mV points), well inside the spec's −150 mV.

## Tail estimator: mean-shift importance sampling

`ipmarg/mc/tail.py`, in the 24 standard-normal mismatch variables (6 devices × delvto, factuo, W, L):

1. Design point by HL-RF iterations with forward differences (h = 1σ, 25 simulations per iteration in one batch)
   and a secant search on the ray; the state-1 point is the mirror image (L ↔ R) of state 0's.
2. Importance samples from the mixture of N(z0*, I) and N(z1*, I), weighted φ(z)/q(z); the FORM hyperplane of
   each state is a control variate (its Pf is Φ(−β) exactly), used once ≥ 10 samples fall between surface and
   plane. 95 % normal interval of the sample mean; stops at the target relative half width (20 %) or 2000 samples.

Validation:
- CI (`tests/test_03_bench_mc_tail.py`, analytic limits, 24 dimensions): a flat limit at 6σ (Pf = 9.87e-10) is
  covered by 34 or more of 40 intervals with unbiased mean; a curved limit (exact Pf by quadrature) likewise;
  an upper limit with the mirror point; dropping the weights (planted) misses by more than 2×.
- Real circuit against brute force, `make mc-validate` (tt 27 °C, 0.9 V, limit μ − 3σ of the brute-force fit):

| figure | limit | brute force (1e4 kit draws) | tail estimator | difference |
|---|---|---|---|---|
| read SNM state 0 | 183.60 mV | 16/10000 = 1.6e-3 (0.99–2.6e-3) | 1.35e-3 (1.15–1.54e-3) | −0.61 combined σ |
| read SNM state 1 | 183.60 mV | 14/10000 = 1.4e-3 (0.83–2.35e-3) | 1.28e-3 (1.09–1.47e-3) | −0.31 combined σ |
| write margin state 0 | 164.43 mV | 12/10000 = 1.2e-3 (0.69–2.1e-3) | 1.16e-3 (1.05–1.26e-3) | −0.13 combined σ |
| write margin state 1 | 164.43 mV | 20/10000 = 2.0e-3 (1.3–3.1e-3) | 1.32e-3 (1.17–1.46e-3) | −1.51 combined σ |

  The tail estimator used 1453 (read) and 1053 (write) simulations against 10000; brute force took 579 s and
  1061 s on 3 workers of a loaded machine, the tail estimator 43 s and 46 s.

## Speed: `make bench-mc`

48 samples × 5 figures, 3 workers, same seeds: batched (16 samples per process, `mc_source` between them)
9.75 samples/s against 6.98 samples/s with one ngspice process per sample (1.40×; identical figures). A sample
costs ~0.27 s of simulation (hold and read butterflies 2 × 201 points each, write coarse + fine, Iread, DRV coarse
+ fine), so process start-up (~0.1 s) is a modest share. Tail estimator, write margin at sf −40 °C: 2053
simulations for Pf 4.96e-13 at a 7.4 % relative standard error, against 3.7e14 plain samples for the same error
(100/Pf = 2.0e14 for 10 %).

## CI

`tests/test_03_bench_mc.py` runs the short form (`--runs 40 --seed 11 --jobs 2`), holds `drv_mean3sigma_mv`
against the spec (and `ipmarg check` passes the `drv_mc` row), reruns two samples alone for reproducibility, runs
the self-test and its planted faults, the explicit-draw mapping, the within-sample guard and the DRV check.
`tests/test_03_bench_mc_tail.py` validates the estimator analytically. The real-circuit brute-force comparison is
`make mc-validate` (about 10–20 minutes), not CI.
