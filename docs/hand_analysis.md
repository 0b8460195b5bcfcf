# Hand analysis behind the specification (milestone 1)

Every limit in `spec/sg13g2_6t.yaml` is confirmed or revised here, once, from first-order analysis with numbers.
Device parameters are read off the kit's models (not assumed), with `python -m ipmarg.hand_analysis`
(sensitivities, σ, η) and `ipmarg.hand_analysis.device_iv` (threshold, slope, α-power fit). The sized cell is
PD 0.70/0.13, PG 0.20/0.13, PU 0.15/0.18 µm (cell ratio β = 3.5, pull-up ratio γ = 0.54; `docs/sizing.md`).

## 1. Device parameters (kit models, `device_iv`)

Constant-current threshold at I = 100 nA·W/L, |VDS| = 0.9 V, subthreshold slope S, and an α-power fit
I = K·(W/L)·(VGS − Vt)^α of the 0.20/0.13 NMOS:

| corner, T | Vt,n [V] | S,n [mV/dec] | Vt,p [V] | S,p [mV/dec] | α | K [µA] |
|---|---|---|---|---|---|---|
| tt 27 °C | 0.399 | 83 | 0.396 | 87 | 2.21 | 106 |
| ss −40 °C | 0.527 | 60 | 0.520 | 65 | 2.09 | 114 |
| ss 125 °C | 0.399 | 101 | 0.391 | 109 | 2.16 | 73 |
| ff 125 °C | 0.232 | 113 | 0.212 | 123 | 2.27 | 81 |
| fs 125 °C | 0.272 | 111 | 0.350 | 112 | 2.25 | 79 |
| sf −40 °C | 0.488 | 63 | 0.401 | 72 | 2.13 | 118 |

α ≈ 2.1–2.3: at the overdrives of a 0.9 V cell (VGS − Vt ≤ 0.5 V) these 130 nm devices are close to square law;
velocity saturation (α → 1) is not reached. DIBL of the 0.70/0.13 pull-down, from Vt at VDS = 0.55 and 1.2 V:
37 mV/V at tt and ff 27 °C, 42 mV/V at ff 125 °C.

Pelgrom (delvto term of the kit's mismatch libraries, σ(Vt) = A/√(WL), A = 3.9 mV·µm NMOS, 2.2 mV·µm PMOS):
σ(Vt) = 12.9 mV (PD), 24.2 mV (PG), 13.4 mV (PU).

## 2. Mismatch room: η·σ

A nominal limit must leave room for the mismatch tail of the array. With Mann's Eq. 4–6
(`shared/refs/mann2010_assist_margin_6t_sram.txt:239-249`), one-sided Pf per stored state and two states per cell,
Yield = exp(−2N·Pf) ⇒ Pf = −ln(Y)/(2N), η = √2·erfc⁻¹(2Pf):

| array | η for 99 % yield |
|---|---|
| 256 bits (one 16×16 tile) | 4.11 |
| 16 kb | 4.99 |
| **1 Mb (2²⁰, the design size of the spec)** | **5.74** |
| 10 Mb (10·2²⁰) | 6.12 |

First-order σ of each figure: dF/dVt of every device by ±20 mV gate-series shifts at the corner that limits the row,
σ_F = √Σ(dF/dVt_i·σ_i)² (`python -m ipmarg.hand_analysis`). The Monte Carlo of `ipmarg mc` (all mismatch terms:
delvto, factuo, dW, dL; `ipmarg mc --runs 500 --seed 11`, `make mc-long`) is the check of this estimate; its σ
is in the last column. The linear estimate is within 10 % of the Monte Carlo for every margin; the limits below use
the Monte Carlo σ. The kit's device-pair self-test (`ipmarg mc`) measured σ(ΔVt) of 16.8 / 32.8 / 20.0 mV for
PD / PG / PU pairs against 18.3 / 34.2 / 18.9 mV from Pelgrom: mismatch is on and of the expected size.

| figure (condition) | nominal | dF/dVt [mV/mV or µA/mV]: PUL PDL PGL PUR PDR PGR | σ linear | σ Monte Carlo |
|---|---|---|---|---|
| hold SNM 1.2 V (tt 27 °C), lobe Q0 | 459.1 mV | 0.11 −0.09 0.00 −0.18 0.61 0.00 | 8.5 mV | 8.7 / 9.0 mV (state 0 / 1) |
| hold SNM 1.2 V (ff 125 °C) | 385.9 mV | 0.10 −0.09 0.00 −0.16 0.65 0.00 | 8.8 mV | |
| read SNM 0.9 V (fs 125 °C), lobe Q0 | 171.7 mV | 0.00 −0.35 0.30 −0.16 0.49 0.00 | 10.8 mV | 11.4 mV at fs 125 °C; 12.2 / 11.4 mV at tt 27 °C |
| WL write margin 0.9 V, BL −150 mV (sf −40 °C) | 301.2 mV | 0.35 0.00 −0.85 0.00 0.15 −0.15 | 21.5 mV | 21.5 mV (sf −40 °C); 21.3 / 20.7 mV at tt, BL 0 V |
| Iread 0.9 V (ss −40 °C) | 16.7 µA | 0 −0.018 −0.079 0 0 0 | 1.92 µA | 1.96 µA (ss −40 °C); 2.3 µA at tt |
| DRV, lobe Q0 (tt 27 °C) | 50 mV | −1.01 1.01 0.75 1.26 −1.04 −0.75 | 38 mV | cell DRV (larger of the lobes): μ 79 mV, σ 12.2 mV |

## 3. Row by row

### 3.1 Hold SNM at 1.2 V: TT ≥ 300 mV, worst corner ≥ 200 mV — confirmed
An ideal inverter pair holds VDD/2 = 600 mV; a real VTC with gain g loses the transition width ≈ VDD/g on each side.
Measured 459 mV (tt), 386 mV worst (ff 125 °C). Room needed for 1 Mb: 5.74 × 8.8 mV = 51 mV. Both brief limits
(300, 200 mV) sit far above the room (Monte Carlo σ 9.0 mV: 52 mV): the brief's figures leave room for the tail.
**Confirmed.**

### 3.2 Read SNM at 0.9 V, no assist, worst corner: brief ≥ 80 mV — **revised to ≥ 155 mV**
Read level (square law, PG saturated, PD linear, same K): (VDD − V_R − Vt)²/2 = β·((VDD − Vt)·V_R − V_R²/2).
For β = 3.5 at 0.9 V: V_R = 59 mV (tt), 74 mV (fs 125 °C: low Vt,n); for β = 1: V_R = 147 mV and 184 mV. The read
SNM is the largest square between the read VTC (low level lifted to V_R, trip point pulled down by the PG) and its
mirror; it falls with V_R roughly one to one near the trip point, and at 0.9 V the PU/PD trip point (weak PMOS at fs)
also limits it. Measured worst: 171.7 mV (fs 125 °C) for the sized cell, 129 mV for a cell-ratio-1 pull-down
(`ipmarg size`), so the ratio costs only ~43 mV at this supply: at 0.9 V the PG runs at VGS − Vt ≈ 0.4 V with its
source lifted, a weak device whatever the PD width.

Two findings make 80 mV unusable:
1. **It leaves no floor for the tail.** Room for 1 Mb at the limiting corner: η·σ = 5.74 × 11.4 mV (Monte Carlo,
   fs 125 °C; first-order 10.8 mV) = 65 mV; the −5.74σ cell of an 80 mV nominal keeps 15 mV, less than the static
   noise a read sees (supply droop on VDDc, word-line and bitline coupling: about 0.1·VDD = 90 mV).
   Floor + room = 90 + 65 = 155 mV.
2. **It cannot tell a cell-ratio-1 pull-down from the sized cell** (the brief's first planted fault): both pass
   80 mV (129 vs 172 mV).

155 mV (floor 90 mV + η·σ 65 mV) does both: the sized cell passes with 17 mV (16 mV post-layout), the ratio-1
cell fails by 26 mV, and the kit's own SRAM-rule bitcell sizes (ratio 1, `docs/peer_comparison.md`) also fall
below it (130 mV).

### 3.3 Read SNM at 0.9 V with VDDc raise: brief ≥ 120 mV — **revised to ≥ 195 mV**
The brief sets the assisted row 40 mV above the unassisted one (120 vs 80). With the unassisted row at 155 mV,
the assisted row keeps the same 40 mV step: 195 mV, at the spec's bias VDDc = VDD + 100 mV. Hand estimate of the
gain: raising VDDc strengthens PU and PD gate drive by ΔV; the sweep's fitted sensitivity is 0.50 mV/mV (tt),
so +100 mV gives ≈ +50 mV: 172 + ~45 = 217 mV expected at the worst corner; measured 216 mV (ff 125 °C,
`docs/assist_study.md`). The σ under the assist is the same to first order (same devices): Monte Carlo 11.2 mV
at the spec bias, so the room stays 64 mV.

### 3.4 Write margin at 0.9 V with negative BL, worst corner ≥ 250 mV — confirmed
The WL-sweep write margin WM = VDD − VWL,flip. The flip happens when the PG (saturated, VGS = VWL − V_BL) pulls the
'1' node below the PU/PD trip point against the PU (linear): K_n(W/L)_PG(VWL − V_BL − Vt,n)^α ≈
K_p(W/L)_PU·(VDD − |Vt,p|)·ΔV. A negative bitline raises the PG's VGS one for one (and lowers its source): dWM/dV_BL
≈ 1 (sweep: 1.08 mV/mV). Unassisted worst WM 153 mV (sf −40 °C: slow PG, fast PU); at −150 mV BL: 301 mV.
Room: 5.74 × 21.5 mV (Monte Carlo at sf −40 °C with the −150 mV bitline) = 123 mV; floor for word-line and
bitline noise 0.1·VDD = 90 mV: 213 mV ≤ 250 mV. The negative bitline widens σ slightly (20.8 → 24.5 mV from
0 to 300 mV of boost, Mann Fig. 9 analogue in `docs/monte_carlo.md`).
The brief's 250 mV leaves the room. **Confirmed.**

### 3.5 Negative-BL level between −100 and −250 mV — confirmed
Lower end: with WM ≈ 153 mV + 1.0 × |V_BL| at sf −40 °C, |V_BL| ≥ 100 mV gives ≥ 253 mV (the 250 mV row).
Upper end: the unselected cells of the written column see their PG at VGS = |V_BL| with WL = 0; at 250 mV that is
Vt − 0.15 V at ff 125 °C (Vt,n = 0.23 V → already above threshold): their '1' nodes leak into the bitline and the
n+/p-sub junction of the BL nodes approaches forward bias. The boost capacitor is sized from
ΔV = −V·C_b/(C_b + C_BL) to land inside the window at every corner (`docs/periphery.md`).

### 3.6 Iread at 0.9 V, SS ≥ 10 µA — confirmed
α-power with the ss −40 °C fit: I = K(W/L)(VDD − V_R − Vt)^α = 114 µA × 1.54 × (0.9 − 0.044 − 0.527)^2.09 =
16.5 µA; simulated 16.7 µA. σ(Iread) = 1.96 µA (Monte Carlo, ss −40 °C): Pf(Iread < 10 µA) ≈ 1.1e-4 per state
(tail estimator), so a 1 Mb array holds ~250 cells below 10 µA and its −5.74σ cell reads ~5.4 µA. The brief's
10 µA is therefore a **nominal** floor, not a per-cell guarantee: what must hold per cell is that the weakest cell's
swing at sense enable beats the sense amplifier's offset tail. With the replica timing tuned to the nominal cell,
the weak cell develops swing × 5.4/16.7 ≈ 0.32 of it: at the 100 mV lower bound of the swing row that is 32 mV,
which the sense amplifier's offset (σ in `docs/periphery.md`) must clear at its own η. The row is **confirmed**
as the brief's nominal figure; the weak-cell sensing is carried by the BL-swing and sense-amplifier rows.

### 3.7 DRV, mean + 3σ ≤ 0.6 V — confirmed
A cross-coupled pair holds two states while the loop gain at the metastable point exceeds one. In subthreshold the
inverter gain is ≈ (1 + n)/n·(1 − e^{−VDD/VT})... falling to 1 at a few kT/q: DRV₀ ≈ 2–3·(n·kT/q)·ln(...), i.e.
≈ 50–80 mV nominal (measured 50 mV tt 27 °C, 130 mV worst at fs 125 °C). Mismatch moves it about 1 mV per mV of
ΔVt of any device (table in §2): σ(DRV of one lobe) ≈ 38 mV; the cell's DRV is the larger of two such lobes.
Estimate: mean + 3σ ≈ 50 + 0.56 × 38 + 3 × 0.83 × 38 ≈ 166 mV at tt 27 °C; ≈ 250 mV at fs 125 °C. Monte Carlo:
μ 79 mV, σ 12.2 mV, mean + 3σ = 116 mV at tt 27 °C (500 samples), 202 mV at fs 125 °C: the linear estimate
overstates the lobe sensitivity (DRV is not linear in ΔVt near the fold). The brief's 0.6 V has ample room.
**Confirmed**, measured by Monte Carlo (`ipmarg mc`).

### 3.8 Retention leakage against 1.2 V leakage ≤ 1/2 — confirmed (at 27 °C)
The off-current of the leaking devices falls with VDS through DIBL only (VDS ≫ kT/q):
I(Vret)/I(1.2 V) ≈ 10^(−λ_DIBL·(1.2 − Vret)/S) = 10^(−37 mV/V × 0.65 V / 86 mV/dec) = 0.56 per device at
Vret = 0.55 V, ff 27 °C; gate and junction leakage fall faster, so the cell ratio is lower: measured 0.47 (ff 27 °C).
At 125 °C S rises to 110–120 mV/dec and the ratio to ~0.6: a retention VDDc saves little at hot temperature on
this process (weak DIBL). The brief's table is at 27 °C unless noted; the row holds there over the five corners.
**Confirmed**, with the 125 °C figure printed in the datasheet as information. Lowering Vret to 0.40 V
(0.8 V × 37 mV/V = 30 mV less Vt: ratio ≈ 0.44 per device) buys margin if the DRV tail allows it.

### 3.9 Wake from retention to a correct first read (16×16) ≤ 20 ns — confirmed
The header must recharge the VDDc of 256 cells plus the rail from Vret to VDD: C ≈ 256 × ~1.5 fF (PU drains, PD
gates, wiring) ≈ 0.4 pF; a PMOS header of ~20 µm delivers > 1 mA at 0.65 V of overdrive: t ≈ C·ΔV/I =
0.4 pF × 0.65 V / 1 mA ≈ 0.3 ns, plus the first read cycle (WL rise ≈ 0.1 ns, bitline development 0.2–0.5 ns at
SS). A few ns in all: 20 ns is comfortable. **Confirmed.**

### 3.10 BL swing at sense enable, 100 to 300 mV — confirmed
The lower bound must exceed the sense amplifier's offset tail: a latch SA with input pairs of a few µm² has
σ_off ≈ 5–8 mV; 6σ ≈ 30–50 mV plus the bitline-pair mismatch, so 100 mV leaves room. The upper bound limits the
precharge energy (P ∝ C_BL·ΔV·VDD, Mann Eq. 8) and the read-disturb time. The replica bitline tracks the cell
current over corners to first order, so a ratio of 3 between the bounds is achievable. **Confirmed.**

### 3.11 Cell area ≤ 6 µm² — confirmed
Pitch budget under logic rules (TOOLFLOW.md): width ≈ 2 × (NMOS stack + contact + Activ space) + PMOS pair +
NWell spacing ≈ 3.8–4.3 µm, height ≈ 2 poly pitches + contacted Activ ≈ 1.1–1.2 µm: 4.2–5.2 µm². Drawn: 4.21 ×
1.19 µm = 5.01 µm², with taps inside the cell. **Confirmed.**

### 3.12 Assist periphery, share of a 16×16 tile ≤ 15 % — confirmed
"Assist periphery" is read as the circuits that exist only because of the assists: the negative-BL write drivers
with their boost capacitors (counted whole: capacitor, kick and clamp dominate them) and the VDDc header with its
retention clamp. WL drivers, precharge, sense amplifiers and the replica timing are the base periphery every SRAM
has; they count in the tile (the denominator: array + all drawn periphery) but not in the numerator. Budget: the
boost capacitor must give |ΔV| = 0.9 V·C_b/(C_b + C_rest) ≥ 150 mV with C_rest ≈ 30–40 fF ⇒ C_b ≈ 11 fF ≈ 7 µm²
of MIM (1.5 fF/µm²) per column; beside the driver's devices it would cost ~15 µm² per column with its Metal5
enclosure, over them it costs no footprint. With the capacitor over the devices (write driver 4.21 × 4.72 µm =
19.9 µm²) the assist periphery is 16 × 19.9 + 17.5 = 335 µm² of a 2540 µm² tile: 13.2 %. The brief's 15 % holds
only with the capacitor stacked over the devices. **Confirmed.** (All drawn periphery is ~50 % of a 16×16 tile:
small tiles are periphery-dominated whatever the assists.)

## 4. The cell-ratio-1 finding, in numbers

| cell | PD | read SNM 0.9 V worst (fs 125 °C) | brief 80 mV | revised 155 mV |
|---|---|---|---|---|
| sized cell (β = 3.5) | 0.70/0.13 | 171.7 mV | pass | pass (+16.7 mV) |
| cell ratio 1 (planted fault) | 0.20/0.13 | 129.0 mV | pass | **fail** (−26 mV) |
| kit SRAM bitcell sizes (peer, β = 1) | 0.30/0.13 | 130.3 mV | pass | fail (−25 mV) |

## Appendix A. SNM of a symmetric piecewise-linear inverter (used by the unit tests)
VTC: VDD for x ≤ a, falling linearly to 0 at x = VDD − a. The lobe is symmetric about x + y = VDD, so the largest
square is centred on it: x₀ + y₀ + s = VDD with its lower-left corner on the mirrored curve (x₀ = f(y₀)) ⇒
s(y₀) = VDD − y₀ − f(y₀), largest at y₀ = VDD − a where f = 0: **SNM = a** (a = VDD/2 gives the ideal VDD/2).
