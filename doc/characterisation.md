# Device characterisation

Andelay sizes from a hand model, so it first measures the kit's nfet_01v8 and pfet_01v8 the way a
bench engineer would measure a transistor array, and fits the square-law parameters at each corner.
Every later prediction (the gate, the ring equations, jitter and the mismatch spread) reads the
tables made here.

## Devices and sweeps

Each type is characterised as one unit finger at four lengths, which include the lengths the delay
cell uses (the pair and tail at 0.25 um, the load capacitors at 1 um, the pfet loads at 0.35 um).
Source and drain are each half of the 0.28 um gap that a finger shares with the next one in a row
of `mag/draw.tcl` (ad = as = 0.14 W, pd = ps = W + 0.28 um), as Magic extracts an inner finger of
the delay cell and as `bin/andelay size` writes every finger of the netlists. Until 2026-12-25
they were the 0.29 um end strips of a row, which the netlists did not carry (`doc/ring4.md`).

| type | W per finger (um) | lengths (um) | .op, AC and noise bias |Vgs|, |Vds| (V) |
|---|---|---|---|
| nfet_01v8 | 2 | 0.25, 0.5, 1, 2 | 0.9, 0.9 |
| pfet_01v8 | 3 | 0.35, 0.5, 1, 2 | 1.2, 0.9 |

The bias is near the delay cell's own points (the pair at about 0.8 V, the diode load at about
1.16 V). One deck per corner and type holds all four lengths side by side, each on its own
ammeters, and runs:

| analysis | what it gives |
|---|---|
| `.op` | `@m[vth]`, `@m[gm]`, Id, and `@m[cgg]`, `@m[cgd]` with the overlap terms for the second method |
| AC at 1 MHz, gate driven | cgg per finger |
| AC at 1 MHz, drain driven | cgd and cdb per finger (overlap and junction included) |
| `.noise` at 1 MHz per finger | the thermal `id` term, read through a 1 ohm transresistance |
| `.op` and `.noise` at 1 MHz, Vgs 0.3 V to VDD in 50 mV steps at the bias's Vds | gm and the thermal `id` term against the gate, for the noise factor table |
| AC at 1 MHz, gate driven, Vgs = VDD and Vds = 0 | cgg in full inversion, for the oxide capacitance |
| AC at 1 MHz, Vgs 0 to 2.0 V in 0.1 V steps at Vds = 0 | cgg against the gate (C-V) |
| `.op`, Vds 0 to 2.0 V in 0.1 V steps at Vgs = 0 | the drain junction against its reverse voltage, the model's own `capbd` (C-V); the drain-to-bulk AC current also carries the channel's intrinsic part, which turned negative at Vds = 0 for the shared-gap geometry |
| `.op`, the same steps, nfet decks only | the kit's isolated p-well to deep n-well junction (`sky130_fd_pr__model__parasitic__diode_pw2dn`) per um^2 and per um of perimeter against its reverse voltage, as the model's `cd` |
| DC, Vgs 0 to VDD in 10 mV steps, Vsb 0 to 1.0 V in 0.25 V steps | Id at Vds = 50 mV and at Vds = VDD |
| DC, Vds 0 to VDD in 20 mV steps, Vgs 0.6 to 1.8 V in 0.2 V steps | the output family |

A pfet is driven with every source reversed, so all figures and sweeps are stored as magnitudes.
The corners are the eleven rows of `data/corners.csv`: the ten signed corners and tt at 27 °C.
The decks run in a pool of `nproc` ngspice processes, each in its own folder under
`build/characterise` with `set num_threads=1`. A failed run, a missing or short table, a
garbled number or a missing figure stops the command with a message, and then no table is
written.

## Fits

All fits use tcllib (`math::linearalgebra`, `math::optimize`, `math::statistics`), and every
step that compares with a curve does it through the hand model of `lib/andelay/model.tcl`
(`doc/model_check.md`), so the parameters are the model's own.

- **VT, beta and theta at VDD.** On the saturation sweep at Vsb = 0, the tangent of sqrt(Id) at
  its steepest point gives a first threshold. Above it plus 0.15 V, for a trial VT the weighted
  linear least squares of Id = a u^2 - theta u Id (u the model's smoothed overdrive, rows
  divided by Id) gives a and theta, and `min_bound_1d` picks the VT with the smallest relative
  RMS error. `err_sat` is the worst relative error in the window.
- **n.** A straight line through ln Id from VT - 0.3 V to VT - 0.1 V gives a first n. Then n is
  the value whose model curve fits ln Id in that window best, and VT, a and theta are fitted
  again with it, four times over.
- **gamma and 2phiF.** VT is fitted as above at each Vsb. For a trial 2phiF, gamma is the
  least-squares slope through the origin of VT(Vsb) - VT(0) against sqrt(2phiF + Vsb) -
  sqrt(2phiF), and `min_bound_1d` picks 2phiF between 0.3 and 1.5 V. Both are fitted, none is
  fixed. The VT at each Vsb is then fitted again with the slope factor n(Vsb) that the last
  gamma and 2phiF give, five passes in all. `err_body` is the worst VT residual.
- **eta, m and lambda.** eta (the drain-induced lowering) is the value that fits ln Id below
  threshold at Vds = 50 mV best. m (the triode factor) fits Id at 50 mV from VT + 0.15 V up.
  lambda fits the output family from Vov + 0.3 V up, for overdrives of 0.15 to 1.0 V. Each
  depends a little on the others, so the three are fitted in rounds until lambda moves by less
  than 1e-4 /V, at most fifteen. VT0 is the threshold at Vds = 0, the fitted VT plus eta VDD, and
  beta is 2a / (1 + lambda VDD).
- **cox and cov.** The oxide and overlap capacitance of Meyer's model come from the AC cgg in
  full inversion at Vds = 0 (Vgs = VDD) and the AC cgd at the bias.
- **VT_lin** comes from the point of greatest gm at Vds = 50 mV, less Vds/2. It is kept for
  comparison and is not used by the model.
- **gamma_n** is S_id / (4 kT gm) with the `.noise` term and `@m[gm]` at the bias. The same
  ratio at every step of the gate sweep goes into `data/fits/noise_<type>_L<length>.csv`, one row
  per corner, from which the noise sources of `andelay noise-check` take gamma_n at each device's
  own Vgs (`doc/noise.md`).

## Mismatch

A fixed-seed sample (`.option seed=1`, the kit's `tt_mm` section) of 100 fingers of each length
is swept in Vgs at Vds = VDD and tt 27 °C. Per sample, dI/I = dbeta/beta - (gm/I) dVT is fitted
by least squares above the mean curve's VT plus 0.15 V. The Pelgrom coefficients are the
least-squares slopes through the origin of the pair sigma (sqrt 2 times the single sigma)
against 1/sqrt(WL). The kit varies vth0, voff and toxe per instance, so A_beta is small but not
zero. With 100 samples the sigma itself is known to about 7 %.

| type | A_VT (mV um) | A_beta (% um) | the kit's vth0 slope times sqrt 2 (mV um) |
|---|---|---|---|
| nfet | 5.87 | 0.20 | 4.75 |
| pfet | 7.57 | 0.23 | 8.28 |

## Checks at one point

At tt 27 °C the fit is compared with ngspice's own operating point at the bias above
(`tests/fit.test`, from the committed tables and the recorded runs in `tests/fixtures`).

| figure | nfet L = 0.25 | pfet L = 0.35 | test limit |
|---|---|---|---|
| model VT at the bias Vds against `@m[vth]` (V) | 0.709 against 0.682 | 0.961 against 0.943 | 60 mV |
| model gm against `@m[gm]` (uS) | 401.0 against 408.6 | 147.5 against 148.3 | 10 % |
| AC cgg against `@m[cgg]` with overlap (fF) | 3.72 against 3.75 | 6.39 against 6.46 | 5 % |
| AC cgd against `@m[cgd]` with overlap (fF) | 0.480 against 0.506 | 0.207 against 0.237 | 20 % |

The same test fails the gm of half the fitted beta. The committed A_VT lies within 0.7 to 1.4
times sqrt 2 times the kit's own vth0 mismatch slope, and gamma_n equals S_id / (4 kT gm)
computed by hand from a recorded log.

## Results

The tables are `data/fits/<type>_L<length>.csv` with one row per corner, and
`data/fits/mismatch.csv`, the C-V tables `data/fits/cv_<type>_L<length>.csv` with a cgg row
and a junction row per corner, and `data/fits/cv_well.csv` with an area row and a perimeter row
of the well junction per corner. At tt 27 °C and 1.3 V the area row gives 0.257 fF/um^2, the
model's cj over (1 + V/pb)^mj by hand (`tests/well.test`, `well-area-hand`). The perimeter row
does not move with voltage in ngspice, 0.37 fF/um at every step, which we take as the kit gives it. They are written with six significant digits, so a rebuild on the same
inputs gives the same files, and the `[[rebuilt]]` entry of `signoff/delay_cell.toml` compares
the tables that `make fits` writes into `build/fits` with the committed ones. All parameters per
corner, type and length are listed in [fit_tables.md](fit_tables.md), which `doc/fit_tables.tcl`
generates from the committed tables.

At tt 27 °C:

| type | L | VT0 (V) | beta (uA/V^2) | lambda (1/V) | theta (1/V) | n | gamma | 2phiF (V) | eta (mV/V) | m | cgg (fF) | cox (fF) | gamma_n |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet | 0.25 | 0.724 | 3541 | 0.029 | 2.06 | 1.50 | 0.35 | 0.58 | 15.7 | 1.14 | 3.72 | 3.64 | 1.79 |
| nfet | 1 | 0.614 | 665 | 0.021 | 0.72 | 1.43 | 0.42 | 0.83 | 5.6 | 1.06 | 12.07 | 15.31 | 2.14 |
| pfet | 0.35 | 0.972 | 803 | 0.032 | 0.71 | 1.94 | 0.43 | 0.82 | 11.5 | 0.93 | 6.39 | 8.15 | 1.02 |
| pfet | 1 | 1.008 | 249 | 0.023 | 0.39 | 1.82 | 0.46 | 0.94 | -0.2 | 1.02 | 16.39 | 22.76 | 0.99 |

The short nfet carries a large theta, because the square law takes up velocity saturation
there. The nfet's gamma_n is 1.7 to 2.2 at every length, against 0.95 to 1.14 for the pfet. This
is the kit's thermal noise model as ngspice evaluates it, and the jitter prediction uses it as
measured.

The kit's noise model (`tnoimod = 1`) gives gamma_n that moves strongly with the gate voltage.
At tt 0 °C the pfet of L = 0.35 um has 0.46 at 0.8 V, 0.98 at 1.1 V and 1.02 at 1.2 V, and it falls
towards zero in deep weak inversion (0.03 at 0.4 V). The diode load of the delay cell sits near
0.79 V at the static balanced point, so the single value at the bias would put its source 3.4 dB
over its own `id` term. The gate sweep's table is what the noise sources use.

## Run

    bin/andelay characterise            # or make fits, which writes build/fits

The committed tables came from `make fits` on this machine (8 cores), which took 122.4 s of wall
time: 26.3 s of simulation and 96.0 s of fitting. Each corner and type took 4.7 to 7.5 s, and each
mismatch sample 8.2 to 13.1 s. Pinned to two cores with `taskset -c 0,1`, the same command took
177.9 s (72.1 s of simulation and 105.7 s of fitting) and wrote the same tables. The budget is
3 minutes on 8 cores. The fits run in one Tcl process, so they take the same time on both.

## Known limits

- theta is fitted in saturation and holds velocity saturation as well as mobility loss, so the
  short nfet's model gm in deep triode is far too low (`doc/model_check.md`).
- lambda is one value over the family. Curves at low overdrive have a larger slope.
- The capacitances come from AC at one bias and at Vds = 0. Meyer's fractions carry them to
  other biases, and they are least accurate just above threshold.
- The mismatch sample is at tt 27 °C only, and 100 samples know sigma to about 7 %.
- The fits run in one Tcl process after the simulations, and take most of the command's time.
