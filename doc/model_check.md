# Hand-model gate

Sizing works from the hand model in `lib/andelay/model.tcl`, so before any device is sized we
compare that model with ngspice at every corner, over a grid that reaches below threshold, into
deep triode and up to 1.0 V of source-bulk bias, and at the delay cell's own bias points. A region
whose error is past its limit is a miss. Sizing may use a device only in a region that passed at
every corner, and every miss is an open row of `signoff/pending`.

## The model

One row of `data/fits/<type>_L<length>.csv` gives the model of one finger. Voltages are
magnitudes for either type.

- The threshold is VT0 + gamma (sqrt(2phiF + Vsb) - sqrt(2phiF)) - eta Vds, with VT0 at Vds = 0.
- The overdrive the channel sees is u = s ln(1 + exp(Vov / s)) with s = 2 n kT/q. This is Vov in
  strong inversion and an exponential of slope n below threshold.
- Id = beta/2 (1 + lambda Vds) (uf^2 - ur^2) / (1 + theta uf). The forward term uf takes Vov, and
  the reverse term ur takes Vov less k Vds. Here k is the fitted triode factor m in strong
  inversion and n below threshold, blended by the weak-inversion weight 1 / (1 + exp(Vov / s)).
  So the weak current saturates as 1 - exp(-Vds / (kT/q)), and pinch-off in strong inversion
  falls at Vds = Vov / m.
- n - 1 and m - 1 scale as 1 / sqrt(2phiF + Vsb), from the fitted values at Vsb = 0.
- gm and gds are central differences of Id with a 10 uV step.
- The gate capacitance follows Meyer. The channel charge is shared between source and drain by
  uf and ur, which gives the whole oxide capacitance cox at Vds = 0 and two thirds of it at
  pinch-off. Below threshold the inversion part fades and the gate sees (n - 1) / n of cox
  through the depletion layer. The overlap cov is added on each side. The fit takes cox from the
  AC cgg in full inversion at Vds = 0 (Vgs = VDD) and cov from the AC cgd at the `.op` bias.
- A device of several fingers multiplies beta, cox, cov and the AC capacitances, and nothing else
  (`::andelay::model::fingers`).

The expression is smooth everywhere, so there are no joins to stitch. `tests/model.test` shows
that current, gm and cgg are continuous where the region label changes, and checks the limits
by hand (saturation, deep triode, the weak slope and its Vds dependence, Meyer's fractions).

The region names label where a grid point lies. A point is weak when Vov < 2 n kT/q, triode when
Vds < Vov / m, and saturation otherwise.

## The grid and the points

For each corner and type, one ngspice deck holds a finger of every characterised length side by
side. It sweeps Vgs from 0 to VDD in 50 mV steps, at Vds of 0, 25 mV and 50 mV and from 0.1 V to
VDD in 0.1 V steps, with Vsb at 0, 0.5 and 1.0 V. `@m[gm]` is saved with Id. The comparison takes
every point from VT(Vsb) - 0.15 V up and leaves out Vds = 0, where both currents are zero.

The delay cell's points come from `benches/gate_points.sp`, run at the same corner before the
grid. A cell with its inputs fed back from its outputs gives the balanced point. Two cells in a
non-inverting loop latch at the levels of a switched stage. From these levels
`::andelay::gate::cell_points` gives:

| point | device | bias |
|---|---|---|
| pair_balance | nfet, the pair's length | Vgs = Vds = Vbal - Vtail, Vsb = Vtail |
| pair_switch | nfet, the pair's length | the on device at full switch, in deep triode |
| diode_balance, diode_full | pfet, the load's length | the diode load at Vbal and at the low level |
| gated_balance, gated_low, gated_high | pfet, the load's length | the gated load at Vbp, drain at Vbal, the low level and 25 mV |
| cap_swing0 to cap_swing6 | nfet, the capacitor's length | an NMOS load capacitor's cgg at Vds = 0, seven gate voltages across the swing |
| pcap_swing0 to pcap_swing6 | pfet, the capacitor's length | the same for a PMOS load capacitor, its channel on `vdd` |

The lengths and which capacitors exist come from `data/size/ring4.csv`, and `benches/gate_points.sp`
is written by `bin/andelay size` with the sized replica and the tail current for 100 MHz at tt
27 °C. For the sized cell (pair at L = 1 um, loads at 0.35 um, no load capacitors) the levels at
tt 27 °C are Vbal 0.986 V, Vtail 0.199 V, Vbp 0.774 V, high 1.801 V, low 0.774 V and the switched
tail 0.691 V. The points are a list of `{name type length vgs vds vsb quantity}`, and
`::andelay::gate::deck` takes any such list. Each point is set with `alter` and read from `.op`
(Id and `@m[gm]`) or from AC at 1 MHz (cgg).

## Limits

The limits are written once in `lib/andelay/check.tcl` and were set before the first run. The
error is the larger of model/ngspice and ngspice/model, less one, and carries a minus sign when
the model is low. A factor of 2 either way is therefore an error of 100 %, past every limit.

| region | Id | gm | what the limit protects |
|---|---|---|---|
| saturation | 15 % | 25 % | the tail, the pair and the loads carry the core current here, which must come within 15 %, and gm within 25 % keeps the noise within 12 % |
| triode | 25 % | 50 % | the gated load and the switched pair set the swing here, and Vsw enters the frequency once |
| weak | 50 % | 50 % | the diode load sits near threshold at balance, and a factor of 1.5 is the bound on jitter |
| cgg | 15 % |  | the load capacitance sets the frequency, which must come within 15 % |

A cell point is judged by the limit of the region the model puts it in, and cgg by the cgg limit.

## Results

The run below is `make check-model` on the committed fit tables, with the points of the sized
delay cell (`doc/ring4.md`). Seven regions miss. Each is a row of `signoff/pending` with the
worst figure over the eleven corners.

| device | region | worst error | corner | Vgs, Vds, Vsb (V) | limit |
|---|---|---|---|---|---|
| nfet 0.25 | triode gm | -179.2 % | ff 85 °C | 1.80, 0.025, 0 | 50 % |
| nfet 0.25 | weak Id | -102.6 % | ff 0 °C | 0.75, 0.50, 1.0 | 50 % |
| nfet 1 | weak Id | -80.3 % | ff 0 °C | 0.65, 0.70, 1.0 | 50 % |
| nfet 0.5 | weak Id | -69.7 % | tt 0 °C | 0.70, 0.60, 1.0 | 50 % |
| nfet 0.5 | triode gm | -62.5 % | ff 85 °C | 1.70, 0.025, 0 | 50 % |
| pfet 1 | saturation Id | +22.5 % | ff 0 °C | 1.30, 0.20, 1.0 | 15 % |
| nfet 0.25 | saturation Id | -18.3 % | sf 0 °C | 0.95, 0.60, 1.0 | 15 % |

Every pfet 0.35 region passes at every corner, and so does every point of the sized cell. The
hand-sized cell before it had two more misses: the on device of its L = 0.25 um pair at full
switch (gm 1.74 times low at sf 0 °C, in deep triode) and its NMOS load capacitors at the low
level (cgg 34 % low at ss 0 °C, just above threshold). The sized cell has neither. The worst
error per corner, region and quantity is in [gate_tables.md](gate_tables.md), which
`doc/gate_tables.tcl` writes from the run's `build/gate/verdicts.csv`.

Sizing asks the gate about each device and region it uses. Because the nfet weak regions of
L = 0.25 to 1 um miss at 0 °C (at Vsb = 1.0 V), sizing may not use those lengths below
threshold at any Vsb, and the sized pair and tail avoid them.

The misses fall into three groups.

- **theta in deep triode.** theta is fitted on the saturation curve, where it also carries
  velocity saturation in the short nfet (2.06 /V at L = 0.25 um). In deep triode the lateral field
  is small, yet the model still divides by 1 + theta Vov. Its triode Id stays within 25 % because
  m is fitted at Vds = 50 mV, but gm falls as 1/(1 + theta Vov)^2 and ends up 2.8 times low at
  Vgs = 1.8 V.
- **the weak region with the source raised.** At Vsb = 1.0 V the measured gm/Id below threshold
  matches the model's n(Vsb), but the current lies about 20 mV of threshold lower than the
  saturation fits put it, so the model is low by a factor of 1.7 to 2. At Vsb = 0 and 0.5 V the
  weak region passes.
- **near threshold with the source raised.** The pfet L = 1 um and nfet L = 0.25 um saturation
  misses are at Vsb = 1.0 V in moderate inversion, where 15 % of current is about 5 to 8 mV of
  threshold.

## Pictures

Id against Vgs (linear and log, at Vds = 50 mV and VDD) and Id against Vds, ngspice as points and
the model as lines, for the delay cell's lengths at tt 27 °C and ss 0 °C. `tclsh doc/model_plots.tcl`
runs the grid decks for those corners and draws them with `doc/model_plots.gp` (gnuplot-nox).

| | nfet, L = 0.25 um | pfet, L = 0.35 um |
|---|---|---|
| Id-Vgs, tt 27 °C | ![](model_nfet_tt_27c_idvgs.png) | ![](model_pfet_tt_27c_idvgs.png) |
| log Id-Vgs, tt 27 °C | ![](model_nfet_tt_27c_idvgs_log.png) | ![](model_pfet_tt_27c_idvgs_log.png) |
| Id-Vds, tt 27 °C | ![](model_nfet_tt_27c_idvds.png) | ![](model_pfet_tt_27c_idvds.png) |
| Id-Vgs, ss 0 °C | ![](model_nfet_ss_0c_idvgs.png) | ![](model_pfet_ss_0c_idvgs.png) |
| log Id-Vgs, ss 0 °C | ![](model_nfet_ss_0c_idvgs_log.png) | ![](model_pfet_ss_0c_idvgs_log.png) |
| Id-Vds, ss 0 °C | ![](model_nfet_ss_0c_idvds.png) | ![](model_pfet_ss_0c_idvds.png) |

The log plots part below about 10 pA. ngspice flattens at about 2 pA at Vds = VDD (junction
leakage), which the model has no term for. The grid starts at VT - 0.15 V, far above that.

## Second method

At tt 27 °C, `tests/gate.test` works out Id and gm of one finger in strong saturation by hand
from the table (Id = beta (1 + lambda Vds) Vov^2 / (2 (1 + theta Vov)) and its derivative) and
compares them with `model.tcl` and with ngspice's own `@m[id]` and `@m[gm]` from a one-point
`.op` run. It also checks that the drain ammeter carries the current in the right sense.

| device | bias Vgs, Vds (V) | Id hand, model, ngspice (uA) | gm hand, model, ngspice (uS) |
|---|---|---|---|
| nfet 2/0.25 | 1.2, 1.2 | 222.3, 222.4, 222.2 | 670.9, 669.8, 687.2 |
| pfet 3/0.35 | 1.6, 1.2 | 118.3, 118.4, 117.1 | 311.0, 310.6, 317.0 |

The test requires hand and model within 1 % and the model within the saturation limits of
ngspice, so a factor of 2 or a swapped sign fails it.

## The refusal

`::andelay::check::gate_query path type length corner region` reads the verdict table and
returns `ok` only when that device passed that region at that corner. Otherwise it raises an
error naming the device, corner and region (for example `gate: nfet L=0.25 at tt_27c misses in
saturation: id error +112.2 % at Vgs 1.000 Vds 0.300 Vsb 0.00, limit 15 %`). A table with no verdict for the device also fails.
`tests/gate.test` shows it with a fit table whose tt 27 °C beta is doubled
(`tests/cases/gate_fit_patched.csv`) against a recorded gate run in `tests/fixtures/gate`.

## Run

    make check-model        # bin/andelay check-model -listed signoff/pending, into build/gate

On this machine (8 cores) `make check-model` took 57.6 s of wall time: 29.4 s for the delay
cell's levels and the 22 grid decks (4.2 to 6.3 s each) and 28.2 s for the comparison, which runs
in one Tcl process. Pinned to two cores with `taskset -c 0,1` it took 130.0 s (100.3 s of
simulation). The budget is 3 minutes on 2 cores. Those runs had the hand-sized cell. With the
sized cell and the faster model of the sizing step, the last run took 37.5 s of simulation and
7.5 s of comparison on 8 cores.

`bin/andelay check-model` exits 0 with no miss, 1 when every miss is listed in the file given
with `-listed`, 3 when a miss is not listed and 2 when a fit table or a run can't be read. `make
check-model` passes on 0 and 1, so CI fails on an unlisted miss or a gate that can't run, and not
on a listed miss.
