# Mismatch Monte Carlo and yield (`ipmarg mc`)

Method: Mann 2010 §5.3–5.4, Eq. 4–6, Fig. 9–11 (`shared/refs/mann2010_assist_margin_6t_sram.txt:215–258`).
Code: `ipmarg/commands/mc.py`, `ipmarg/mc/` (fast benches `fast.py` on the shared-library simulator `ngshared.py`,
jobs `tasks.py`, workers `cluster.py`, the reference batch bench `bench.py`, self-test, stats, tail estimator,
plots, validation, speed), benches `ipmarg/benches/mc_cell.cir.j2` (reference) and `mc_pairs.cir.j2`, make targets
in `mk/mc.mk`.

```
ipmarg mc --runs 40 --seed 11                     # CI short form: every figure, tt 27 C, 0.9 V (hold at 1.2 V)
ipmarg mc --runs 500 --corner sf --temp -40 --figures wl_write_margin --tail wl_write_margin
ipmarg mc --runs 500 --corner sf --temp -40 --assist negbl=0:0.3:0.05 --tail wl_write_margin
make mc | mc-long | mc-validate | bench-mc
```

Options beyond the issue's (`--runs --seed --corner --temp --vdd --assist --bits --out --jobs`): `--hold-vdd`
(supply of the hold SNM, default the spec's 1.2 V), `--figures` (subset), `--limit FIGURE=VALUE` (failure limit),
`--tail FIGURES` (run the tail estimator), `--is-max`, `--is-rel`, `--no-plots`, `--method fast|reference` (the
fast benches, default, or the fine-grid batch bench on the same draws), `--scheduler ADDRESS` (a Dask scheduler;
default `$IPMARG_SCHEDULER`, else a Dask `LocalCluster` of `--jobs` workers). `--assist NAME=BIAS` takes one bias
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

Sample *i* of `--seed s` draws its 24 standard-normal mismatch variables from numpy's PCG64 seeded with
`SeedSequence(entropy=s, spawn_key=(i,))` (`ipmarg/mc/tasks.py: draws`): one independent stream per (seed,
sample), so a sample's draws depend only on (`--seed`, index), never on chunking, worker count or order, and two
seeds share no sample (`tests/test_03_mc_seeds.py`: 3000 samples of seeds 11 and 21 share no vector and not even
one coordinate). The former per-sample ngspice seed `1 + (seed·100003 + index) mod 999983` made `--seed 21`
sample *k* the `--seed 11` sample *k*+47 (issue 9 item 7). The draws are applied per instance by `alter` of
delvto, factuo, w and l on the nominal library, scaled by the kit's own coefficients (read from
`sg13g2_moslv_mismatch.lib`; they reproduce the kit's agauss draws to 0.02 mV / 0.02 µA, test at ss/125 °C), and
every job checks once that ngspice holds exactly the drawn values (a planted wrong parameter is refused).

The kit's own draws (`setseed` + `mc_source`) are still used where the kit itself is under test: the mismatch
self-test and the explicit-equals-kit test. Their ngspice seeds (20 bits, below 10^6) now come from the
SeedSequence of `--seed` too, drawn without repetition: distinct within a run and unrelated between seeds, though
20 bits cannot promise that two runs share none. Traps of the reference batch bench (all in its comments):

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

The tables below were made before issue 13, with the kit's own draws (`mc_source`, one ngspice seed per sample).
`ipmarg mc` now draws per-sample numpy streams (see Seeding), so the same commands give other samples and numbers
that differ within their sampling error. `make mc-long` after the change (500 samples, seed 11, fast benches):
hold SNM ff 125 °C 386.6 / 385.7 mV, σ 9.44 / 9.38 mV (β = 42, FORM only); read SNM fs 125 °C 172.0 / 171.5 mV,
σ 11.15 / 10.29 mV (β = 15.4); write margin sf −40 °C 152.9 / 151.5 mV, σ 20.50 / 21.47 mV, tail estimator Pf
4.07e-13 (3.51–4.62e-13) / 4.42e-13 (3.72–5.12e-13), η-equivalent 7.16 / 7.15, 2290 simulations (effective sample
size 97–99 at `--is-max 2000`: warned); Iread ss −40 °C 16.72 / 16.59 µA, σ 1.92 / 1.86 µA, Pf below 10 µA 1.02e-4
/ 1.19e-4; DRV tt 27 °C 78.9 mV, σ 12.02 mV, mean + 3σ **114.9 mV**; DRV fs 125 °C 155.1 mV, σ 15.78 mV, mean + 3σ
202.4 mV (β = 23.3). Every restarted design-point search found one failure region.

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
   and a secant search on the ray; the state-1 point is the mirror image (L ↔ R) of state 0's. The search is
   restarted from 3 more directions (random, orthogonal to the first point, at its distance): a converged point on
   the limit more than 30° away, with β within 1.5 of the first, is a **second failure region**; it is reported
   (`mc_<figure>_regions_is`, and a line under the table) and joins the sampling mixture.
2. Importance samples from the mixture of N(z*, I) over the design points (both states, every region), weighted
   φ(z)/q(z); the FORM hyperplane of each state is a control variate (its Pf is Φ(−β) exactly), used once ≥ 10
   samples fall between surface and plane. 95 % normal interval of the sample mean; stops when the relative half
   width is below the target (20 %) **and** the effective sample size of every state's failing weights,
   (Σw)²/Σw², is at least 200, or at `--is-max` samples, with a warning line (and in the row's detail) when the
   effective sample size stayed below 200 (`mc_<figure>_ess_is`).

Validation:
- CI (`tests/test_03_bench_mc_tail.py`, analytic limits, 24 dimensions): a flat limit at 6σ (Pf = 9.87e-10) is
  covered by 34 or more of 40 intervals with unbiased mean; a curved limit (exact Pf by quadrature) likewise;
  an upper limit with the mirror point; dropping the weights (planted) misses by more than 2×.
- Real circuit against plain Monte Carlo, `make mc-validate` (`python -m ipmarg.mc.validate --runs 100000
  --seed 11 --k-sigma 3,4`): 10⁵ plain samples of read SNM and write margin (fast benches, per-sample draws) at
  tt 27 °C, 0.9 V; limits at μ − 3σ and μ − 4σ of the plain samples' Gaussian fit (both states pooled); the tail
  estimator at each limit with the same benches:

| figure | state | k | limit | plain MC failures (95 % Wilson) | tail estimator Pf (95 %) | Phi(-k) | ESS | failure regions | IS simulations | difference (combined sigma) |
|---|---|---|---|---|---|---|---|---|---|---|
| read_snm | 0 | 3 | 183.75 | 131/100000 = 0.00131 (0.0011..0.00155) | 0.00137 (0.00119..0.00154) | 0.00135 | 201 | 1 region | 2015 | +0.38 agree |
| read_snm | 1 | 3 | 183.75 | 144/100000 = 0.00144 (0.00122..0.00169) | 0.00135 (0.00117..0.00152) | 0.00135 | 201 | 1 region | 2015 | -0.62 agree |
| read_snm | 0 | 4 | 171.89 | 4/100000 = 4e-05 (1.56e-05..0.000103) | 3.18e-05 (2.78e-05..3.59e-05) | 3.17e-05 | 215 | 1 region | 2615 | -0.37 agree |
| read_snm | 1 | 4 | 171.89 | 5/100000 = 5e-05 (2.14e-05..0.000117) | 3.16e-05 (2.75e-05..3.56e-05) | 3.17e-05 | 213 | 1 region | 2615 | -0.75 agree |
| wl_write_margin | 0 | 3 | 164.49 | 148/100000 = 0.00148 (0.00126..0.00174) | 0.00128 (0.0012..0.00136) | 0.00135 | 207 | 1 region | 2015 | -1.55 agree |
| wl_write_margin | 1 | 3 | 164.49 | 127/100000 = 0.00127 (0.00107..0.00151) | 0.00131 (0.00124..0.00138) | 0.00135 | 222 | 1 region | 2015 | +0.36 agree |
| wl_write_margin | 0 | 4 | 142.68 | 5/100000 = 5e-05 (2.14e-05..0.000117) | 2.87e-05 (2.67e-05..3.07e-05) | 3.17e-05 | 207 | 1 region | 2640 | -0.87 agree |
| wl_write_margin | 1 | 4 | 142.68 | 1/100000 = 1e-05 (1.77e-06..5.66e-05) | 2.99e-05 (2.74e-05..3.23e-05) | 3.17e-05 | 213 | 1 region | 2640 | +1.41 agree |

  Agreement: |Pf_IS − Pf_MC| within the combined 95 % interval (σ_MC from the Wilson interval, sound down to a
  handful of failures). Every restarted design-point search came back to the first region (one failure region per
  state). At 3σ plain MC has 127–148 failures per state; at 4σ only 1–5 (3.2 expected per state at 10⁵ samples):
  the ≥ 30 failures the issue hoped for at 4σ need ~10⁶ samples per figure, ~8 h on 3 workers of this machine at
  its load, not run. The 4σ rows therefore check the estimator only as far as 10⁵ samples can (Wilson intervals
  of ±80–100 %), the 3σ rows to ±15–17 %. 10⁵ samples (both figures in one pass) took 2830 s on 3 workers of the loaded machine (35 samples/s; load average 20–37 on 8 cores); the tail estimator 2015–2640 simulations per limit.

## Speed (issue 13): where a sample's time goes, and the fast benches

### Profile of one sample (`make bench-mc`, first table)

CPU time of one sample in one process (mean of 40, tt 27 °C, all five figures), the fine-grid reference analyses
against the fast ones, with the DC points and `dc` commands each needs (`python -m ipmarg.mc.speed --profile 40`;
CPU seconds because the machine was shared, load average 25–37 on 8 cores, and wall time there says more about the
neighbours than about the bench):

| analysis | reference: CPU | points | `dc` | fast: CPU | points | `dc` |
|---|---|---|---|---|---|---|
| draws (24 `alter`) + start point | 1.7 ms | – | – | 1.7 ms | – | – |
| hold butterfly (1.2 V) | 65.9 ms | 402 | 2 | 10.5 ms | 23 | 5.5 |
| read butterfly | 63.6 ms | 402 | 2 | 10.4 ms | 23 | 5.4 |
| Iread (both states) | 18.1 ms | 112 | 2 | 3.0 ms | 4 | 2 |
| write margin (both states) | 86.6 ms | 464 | 4 | 18.7 ms | 21 | 3.7 |
| DRV (both states) | 37.7 ms | 225 | 3 | 14.9 ms | 37 | 3.7 |
| **sample** | **273.6 ms** | 1605 | 13 | **59.2 ms** | 108 | 20 |

(The reference column is the batch bench's own analyses run on the shared-library simulator; the batch deck itself
costs more per sample: ngspice start-up and model load per chunk, `wrdata` files, two operating points per sample
for the parameter read-back, and two OpenMP threads per ngspice process by ngspice's default.) What is left is
Newton iterations, not points: a `dc` command costs ~11 iterations for its first point (a fresh operating point) and
0.3 ms of set-up; a held point 3–5; the jump of a fold's first flipped point 30–250 (and dynamic gmin stepping).

### What the fast benches do (`ipmarg/mc/fast.py`), and why the numbers do not move

Every worker process keeps one ngspice as a shared library (`ipmarg/mc/ngshared.py`, ctypes on libngspice), loads
the kit's models and the bench circuit once, and drives it command by command, so each analysis can depend on the
last. Each sample: `alter` of the 24 draws, one operating point with the state setter closed (it makes the sample's
numbers independent of what the simulator solved before: without it, butterfly SNMs moved in their 11th digit with
the order of the samples), then:

- **Butterflies**: the reference SNM is the largest diagonal separation of two piecewise-linear curves on 201
  nodes, and it is attained between two nodes of each curve. Only windows of 5 nodes around each of the four
  corners (2 lobes × 2 curves) are simulated, on the reference's node grid; a window grows while the maximum sits on
  its edge. With the maximum inside, the value is the reference's (the same nodes, the same interpolation).
  Lobes below 20 mV fall back to the full curves.
- **Write margin and DRV** are folds of the held state. A sweep that crosses a fold pays for the jump (above), so
  the fold is approached in 0.5 mV steps that stop short of it, and the fold's square-root law
  d = a + c₁√(p_f − p) + c₂(p_f − p) is fitted to the last four held points; accepted when the last held point is
  within 0.6 mV of the fitted fold and the law really holds there (c₁ > 0, |c₂|·√span ≤ c₁/2). On 89 folds (write
  and DRV, tt/sf/fs) the accepted fits were within 0.07 mV of the fold found in 0.02 mV steps; the reference, a
  crossing interpolated in 0.5 mV steps, sits within −0.3…+0.2 mV of it. When the law does not hold (or the
  prediction was off) the sweep crosses and the crossing is the answer, as in the reference.
- **Iread**: the held point at WL = VDD (state set 20 mV below, released there), the point the reference's WL
  sweep ends on.
- **DRV** keeps the reference's meaning; a "loss" below 30 mV VDDc (the sign of a ≤ 1 mV differential, seen in
  the reference as 14 mV on a surviving state) counts as not lost, in both methods.

Where to look comes from a calibration per condition (`Bench.calibrate`, spread over the workers: the nominal
cell the reference way, then one-sigma forward differences of the 8 corner positions and 2 write folds, and a DRV
model about an asymmetric point along the hold-lobe-asymmetry gradient, in the orientation that loses state 0, its
mirror image for state 1): 49 evaluations, 1–2 s of CPU. Predictions only decide how much is simulated: the values
are the same whatever they say (tested: samples rerun alone, in another order or chunk, are bit-identical).

Accuracy on the same draws (`tests/test_03_mc_fast.py`, 16 samples at tt 27 °C plus sf −40 °C and fs 125 °C;
`make bench-mc` on 96): hold and read SNM within 0.03 mV, write margin within 0.45 mV, Iread within 0.02 %, DRV
within 0.45 mV of the reference. A planted coarse butterfly grid (11 nodes) misses by more than 1 mV and fails.

### Side by side, whole process (issue 13 goal: ≥ 5× samples/s)

`ipmarg mc --runs 500 --seed 11 --jobs 3` (all five figures, tt 27 °C, self-test, plots) against the same command
with `--method reference` (the fine-grid batch bench, same draws, same workers), timed as whole processes in turn
(A B A B …, one warm-up each, three counted runs each, medians; ratios pair by pair), 2026-12-16 10:43–11:18 UTC on
the shared 8-core machine at load average 25–45 (other agents' DRC, ngspice and Python jobs):

| `ipmarg mc --runs 500 --jobs 3` | wall (median, min–max) | CPU (user + sys, median) | samples/s |
|---|---|---|---|
| reference (fine grid, batch decks) | 305.7 s (297.7–350.8) | 418.8 s | 1.64 |
| fast (default) | 51.4 s (32.9–84.2) | 47.3 s | 9.73 |
| **ratio** | **6.83×** (3.54–9.30 pair by pair) | **7.45×** | |

The fast run includes its calibration (49 evaluations, ~2 s of CPU) and Dask start-up (~1 s); both runs include
Python start-up, the mismatch self-test (300 kit draws with `mc_source`, ~5 s of CPU, now run as jobs on the
workers) and the plots.

### `make mc-long`

`make mc-long MC_JOBS=3` (nine commands: 6 × 500 samples of one figure, 19 assisted conditions × 500 samples,
23 tail estimates, self-tests, plots): **11.7 min wall, 930 CPU-s** (user 899 s + sys 32 s) on 3 workers of the
shared 8-core machine at load average 25–27 (2026-12-16 12:40–12:52 UTC); before issue 13 it took about 30 minutes
on 3 workers. The 8-core figure the issue asks for (under 6 minutes) was not measured: the coordination rules allow
3 workers per helper and the machine was saturated all day. From the CPU seconds, 8 free cores would need about
930/8 ≈ 2 min of simulation plus ~1 min of per-command Python start-up, tables and plots (9 × ~7 s): about 3–4
minutes, an estimate.

### Tail estimator cost

Write margin at sf −40 °C (limit 0 mV): ~2000 simulations for Pf ≈ 5e-13 at a 7 % relative standard error,
against 3.7e14 plain samples for the same error (100/Pf = 2e14 for 10 %).

## Dask

`ipmarg mc`, `ipmarg sweep` and `ipmarg cell` run their simulation jobs on `dask.distributed`
(`ipmarg/mc/cluster.py`): by default a `LocalCluster` of `--jobs` worker processes (one thread each, forked: 0.7 s
to start three), or an existing cluster with `--scheduler ADDRESS` (or `IPMARG_SCHEDULER`); the workers need
ipmarg, the PDK and libngspice. Long runs show Dask's own progress bar (its TextProgressBar, on stderr). Jobs carry
their own draws (`SeedSequence(seed, spawn_key=(sample,))`) and every sample starts its simulator from a fixed
operating point, so tables do not depend on the number of workers or the order: `tests/test_03_mc_dask.py` runs the
same fixed-seed Monte Carlo on 1 local worker, on 3 workers of a scheduler given by address and on the plain process
pool and asserts identical tables and bit-identical samples. A worker that dies mid-run (killed, out of memory) is
replaced by its nanny and its job runs again (Dask allows 3 dead workers per job, `IPMARG_ALLOWED_FAILURES`); past
that the run stops with one line (`ipmarg mc: error: Dask workers died 2 times running one job of mc samples
(killed or out of memory?): no results were written`) and, since results are only written at the end and atomically, nothing is half-written (tests: a
planted SIGKILL of the first sample job's worker gives the undisturbed table; one on every attempt gives the one
line and an empty output folder). The plain process pool (`concurrent.futures`, spawn) is used only when
`dask.distributed` is not installed (or `IPMARG_NO_DASK=1`), and says so on stderr; a dead worker there is one
error line, no retry. The self-test runs as jobs too, queued behind the calibration.

## CI

`tests/test_03_bench_mc.py` runs the short form (`--runs 40 --seed 11 --jobs 2`), holds `drv_mean3sigma_mv`
against the spec (and `ipmarg check` passes the `drv_mc` row), reruns two samples alone (bit-identical), runs the
self-test and its planted faults, the explicit-equals-kit draws, the within-sample guard and the DRV check;
`tests/test_03_mc_fast.py` the fast-against-reference comparison; `tests/test_03_mc_seeds.py` the seeds;
`tests/test_03_mc_dask.py` worker count, scheduler address, process pool and dead workers;
`tests/test_03_bench_mc_tail.py` validates the estimator analytically. The brute-force comparison on the real
circuit is `make mc-validate`, not CI. All Monte Carlo and sweep tests (`tests/test_03_bench_mc*.py`,
`test_03_mc_*.py`, `test_03_bench_sweep*.py`, `test_03_sweep_fast.py`: 90 tests) took 164 s wall, 177 CPU-s,
pinned to 2 CPUs of the loaded machine (load average 25).
