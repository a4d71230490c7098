# ring4

`ring4` is a four-stage differential ring oscillator for a 100 MHz clock. Each stage is a
`delay_cell`: an NMOS pair whose tail current is steered between two symmetric PMOS loads. One
control current `ictl` sets every tail through the regulated reference of the bias cell and the
tail mirror, and a replica of one load in the bias cell sets `vbp`, which places the low level of
the swing. The closing wires from stage 4 to stage 1 are crossed, and `outp` and `outn` are the
outputs of stage 4. `bin/andelay size` chooses every size from the fit tables, writes the
netlists and predicts frequency, current, pushing, tail margin, the bias loop's step and period
jitter at every corner.

## Blocks and ports

| netlist | contents | ports |
|---|---|---|
| `netlist/delay_cell.spice` | pair with two dummies, diode and gated loads, load capacitors, hold devices with idle twins | `inp inn outp outn tail vbp hold hold_b vdd vss` |
| `netlist/tail_mirror.spice` | one tail per stage, the vbp replica's tail (half a stage) and two dummies, all on `vbn` | `vbn tail1 tail2 tail3 tail4 trep vss` |
| `netlist/bias_cell.spice` | the reference, a half-stage replica, the amplifier that holds the reference's drain at the replica's tail node, start-up, compensation, the vbp replica load and the filter from its node `vrep` to `vbp` ([bias_cell.md](bias_cell.md)) | `ictl vbn vrep vbp vdd vss` |
| `netlist/ring4.spice` | four stages, the mirror and the bias cell, with `hold` and `hold_b` on stages 1 and 2 | `vdd vss ictl hold hold_b outp outn` |

All four are written by `bin/andelay size` and repeat every finger as its own instance. The
control current flows into the reference's drain in the bias cell. Enable and the start-up hold
stay in the bench until the bias cell of step 7 drives `hold` and `hold_b`. The hold must be
released no sooner than 3 us after the supply reaches its value, several of the `vbp` filter's
time constants (about 0.41 us from its 0.39 MHz pole), because a fast supply ramp lifts `vbp`
through the filter capacitor and `vbp` then settles through the resistor. Released earlier after
a fast ramp, the ring fails to reach full swing within 20 cycles.

## Sizes

The committed sizes are in `data/size/ring4.csv` and the predictions per corner in
`data/size/prediction.csv`. The sizes come from `make search` and the predictions from `make size`,
both on the committed fits.

| device | type | finger W/L (um) | fingers |
|---|---|---|---|
| pair | nfet_01v8 | 2 / 1 | 4 per side, 2 dummies, in its own p-well on the stage's tail |
| diode and gated loads | pfet_01v8 | 3 / 0.35 | 4 + 4 per side |
| load capacitors | | | none |
| tail, per stage | nfet_01v8 | 2 / 2 | 80 |
| reference | nfet_01v8 | 2 / 2 | 64 |
| vbp replica tail and load | nfet_01v8, pfet_01v8 | 2 / 2, 3 / 0.35 | 40, 4 |
| half-stage replica (divided by 1) | pair in its own p-well on its tail node, loads, tail | as above | 4, 4 + 4, 40 |
| amplifier pair, mirror, tail | pfet_01v8, nfet_01v8, pfet_01v8 | 3 / 2, 2 / 2, 3 / 2 | 1 + 1, 2 + 2, 2 |
| amplifier bias leg and diode | nfet_01v8, pfet_01v8 | 2 / 2, 3 / 2 | 2, 2 |
| start-up follower | nfet_01v8 | 2 / 2 | 1 |
| compensation | cap_mim_m3_1 | 20 x 20 | 1 |
| vbp filter resistor | res_xhigh_po_0p35 | 0.35 / 7 | 1 (52 kohm) |
| vbp filter capacitor | cap_mim_m3_1 | 60 x 60 | 1 (7.2 pF) |

Every finger carries the source and drain geometry of half a shared gap (ad = as = 0.14 W,
pd = ps = W + 0.28 um), as the C-V tables were measured. The datasheet control range is 22.9 to
51.2 uA. It was worked out with the schematic delay cell, where it reaches 5 % below the least
control current for 80 MHz and 5 % above the greatest for 120 MHz over the ten corners, with the
20 fF load on `outp` and `outn`. With the extracted delay cell the ring misses 120 MHz at the top
of the range at every corner, and at sf 0 °C and ss 0 °C it does not reach 100 MHz inside the
range, while the bottom of the range still reaches 80 MHz. The extraction puts several times the
equations' 3 fF wiring estimate on each output. The area estimate is
9740 um^2 against 10 000 um^2 (the delay cell's outline as `mag/delay_cell.tcl` draws it for each
stage; for the undrawn cells each finger with its source and drain share and spacing, doubled for
wiring and wells, and the deep n-well's ring round the bias cell's pair half; the compensation
capacitor beside the devices and the filter's capacitor over the tail mirror; the filter resistor
as a meander at a 1.15 um pitch with its heads; a 2 um guard ring). These are the figures of
`make search` and `make size` on 2026-12-26.

## The vbp filter and the other levers

Before this resize the shared bias noise made more of the period jitter than the stages' own
devices (review finding 23): `make jitter` of 2026-12-26 gave 7.56 ps at tt 27 °C, 6.57 ps of it
from the bias cell when its sources ran alone. The largest part was the `vbp` replica, whose load
and tail noise moved `vbp` at its own pole near 180 MHz. Two things follow from the equations.
First, `vbp` needs a low-pass far below that pole. Second, once `vbp` is filtered, a common change
of the tails' current moves the frequency only by eps (0.36 at tt 27 °C, with `vbp` held) at
frequencies above the filter's pole, instead of eta (0.82), because the swing no longer follows.
So the same filter also takes most of the reference's, amplifier's and half-stage replica's noise
out of the period.

The filter is a kit poly resistor (`sky130_fd_pr__res_xhigh_po_0p35`, 7 um, 52 kohm in ngspice)
from the replica's node `vrep` to `vbp`, and a 60 x 60 um MIM capacitor (7.2 pF) from `vbp` to
`vdd`. Its pole sits at 0.39 MHz at tt 27 °C. The capacitor goes to `vdd`, so `vbp` follows the
supply at once, and the resistor's body is `vdd` too, drawn over an n-well. The capacitor is
stacked over the tail mirror, so the area estimate counts only what it has beyond the mirror's own
estimate. The resistor's own noise (4 kT R behind the pole) is a part of the prediction, and the
jitter bench gives the resistor a source of its own.

A slow filter settles slowly. With its pole near 0.1 MHz (0.74 Mohm and 1.8 pF) the bench's
noiseless run drifted by 18.5 ps of sigma after the ring's start, because `vbp` moves when the ring
starts and then relaxes with the filter's time constant (review row F5). The search may therefore
take only the two shortest resistors (3.5 and 7 um, poles near 0.7 and 0.4 MHz, time constants of
0.2 and 0.4 us), and the bench settles 150 periods after the release. The same time constant sits
in the control path: about half of the frequency's response to the control current goes through
the swing and follows with it (review row F1).

The jitter row takes the sigma of 300 periods, and a noise far below 1 / (300 T) moves every
period of a record alike. Every shared part of the prediction is therefore the variance of 300
periods about their own mean, the integral of its spectrum times sinc^2(pi f T) - sinc^2(pi f N T).
`bin/andelay size` also prints the prediction over 3000 periods.

### Levers

Each lever applied to the sizes before the resize, in the equations at tt 27 °C, ff 85 °C (the
corner of largest predicted jitter), tt 0 °C (the largest core current) and sf 0 °C (the largest
pushing and the least tail margin), and asked of the gate as the search asks.

<!-- lever table: generated by doc/lever_table.tcl -->

Run: tclsh doc/lever_table.tcl on 2026-12-26, the equations of this commit on the committed fits.

| lever | tt 27 °C jitter (ps) | ff 85 °C jitter (ps) | tt 0 °C current (mA) | sf 0 °C pushing (%/V) | sf 0 °C tail margin at 1.62 V (V) | area (um^2) | gate |
|---|---|---|---|---|---|---|---|
| sizes before the resize | 7.64 | 8.17 | 0.487 | -17.4 | 0.096 | 9831 | accepted |
| vbp filter, 26 kohm and 7.2 pF (pole near 0.7 MHz, tests/cases/designs/filter_only.csv) | 4.90 | 5.45 | 0.487 | -17.4 | 0.096 | 9842 | accepted |
| the capacitor alone, no resistor | 6.07 | 6.45 | 0.487 | -17.4 | 0.096 | 9831 | accepted |
| vbp filter with its pole near 0.1 MHz (0.74 Mohm, 1.8 pF) | 4.87 | 5.41 | 0.487 | -17.4 | 0.096 | 9957 | accepted |
| filter, and the reference's overdrive raised (32 fingers) | 5.30 | 5.73 | 0.470 | -17.4 | 0.096 | 9595 | accepted |
| filter, and the loop's capacitor larger (28 um) | 4.90 | 5.45 | 0.487 | -17.4 | 0.096 | 10275 | accepted |
| filter, and the amplifier's pair doubled | 5.07 | 5.55 | 0.487 | -17.5 | 0.096 | 9885 | accepted |
| filter, and tails and reference at L = 1 um | 5.54 | 5.98 | 0.488 | -11.3 | 0.106 | 7868 | refused: gate: nfet L=1 misses in weak, asked at tt_27c: id error -67.3 % at tt_0c, Vgs 0.700 Vds 0.700 Vsb 1.00, limit 50 % |
| filter, and more core current (96 tail fingers) | 4.62 | 5.23 | 0.493 | -15.0 | 0.108 | 11260 | accepted |
| the committed sizes | 5.37 | 6.03 | 0.286 | -8.2 | 0.141 | 9740 | accepted |

<!-- end of lever table -->

The filter was kept. On the sizes before the resize with only the filter added
(`tests/cases/designs/filter_only.csv`, 3.5 um and 60 um), `make jitter-lever` at tt 27 °C (seed 1,
2026-12-26) gave 4.386 ± 0.179 ps against 4.903 ps predicted, down from 7.557 ± 0.309 ps without it.
Its parts were the stage devices 3.324 ps (3.398 predicted), the tails 1.712 ps (1.962), the bias
cell 2.605 ps (2.939), the bias cell's `vbn` path 2.056 ps (2.439) and its `vbp` path 1.768 ps
(1.640). The noiseless floor was 0.121 ps. A MOS capacitor, as the plan first had it, needs about 860 um^2 of
gate for 7.2 pF at 8.4 fF/um^2, about 2900 um^2 in the estimate's measure of undrawn fingers,
against the 169 um^2 that the sizes before the resize left. A filter from the bias loop's `vbn` to
the tails, the first proposal, put a 10 to 40 kHz pole into the control path and let supply steps
reach the tails through their gate-drain capacitance; the review dropped it (rows F1 and F2).
Tails and reference at L = 1 um are refused by the gate, whose nfet L = 1 um misses the weak region
at 0 °C (at a raised source, where the tails never sit), although in ngspice that change with the
amplifier's pair doubled also removes most of the pushing at 0 °C (below).

## Equations

Everything comes from the fit and C-V tables through the hand model (`lib/andelay/equations.tcl`
for the bias, `lib/andelay/transition.tcl` for the stage's transition). The numbers below are at
tt 27 °C and the control current predicted for 100 MHz, 43.98 uA (make size, 2026-12-25), on the
sizes kept before the isolated pair (pair on `vss`, six load fingers a side); they were not
worked out again for the committed sizes.

| quantity | equation | tt 27 °C |
|---|---|---|
| reference | `vbn` where the 48 reference fingers carry `ictl` with their drain at `vref` | 43.98 uA, 0.631 V |
| half-stage replica | `xh` and `th` where its loads (3 + 3 fingers, gated on `vbp`), pair half (4 fingers, gate on drain) and tail (20 fingers on `vbn`) carry one current | 18.3 uA, `xh` 1.062 V, `th` 0.285 V |
| amplifier | pfet pair at half the bias leg's current, gain gm / (gds_p + gds_n), error (`vbn` - `aa`) / gain | 3.8 uA with the leg, gain 126, 0.31 mV |
| reference's drain | `vref` = `th` + the amplifier's error | 0.286 V |
| vbp replica | Vsw where 6 diode-connected load fingers carry the vbp replica tail (40 fingers at `vbn`, drain at `vbp`) | 38.3 uA, Vsw 1.057 V, `vbp` 0.743 V |
| stage delay | the fixed point of one stage's transition, below | 1.205 ns; 1.385 ns for the loaded stage 4, 1.206 ns for stage 1 after it |
| f | 1 / (2 (2 t_d + t_d of stage 4 + t_d of stage 1)) | 100.0 MHz |
| crossing | where the outputs cross in the transition | 1.223 V, between the levels 0.772 and 1.769 V |
| tail node | its lowest in the transition, where the pair's inputs cross | 0.419 V |
| Iss | the tail's current at the tail node, its mean over a half period | 75.9 uA |
| tail Vds,sat | smoothed overdrive over the triode factor | 0.076 V |
| core current | 4 Iss + both replicas + the amplifier and its leg + `ictl` | 0.408 mA |
| pushing | `ictl` held, VDD in 0.09 V steps from 1.62 to 1.98 V, largest step per volt over f at 1.8 V | 11.1 %/V |
| bias loop | the step of a tail's current after a step of `ictl` (`doc/bias_cell.md`) | 9.5 % overshoot, peak at 56 ns |
| jitter | below | 7.0 ps |
| phase noise | -L(1 MHz) = -10 log10(f^3 sigma^2 / (1 MHz)^2) | 103.1 dB |
| frequency spread | below | 0.53 % |

### The stage's transition

One delay cell is integrated in time over half a period, with its inputs driven by its own
outputs one stage delay earlier. In a ring of identical stages each stage's outputs are its
inputs one delay later, so the ring is the fixed point of that map: the waveform and the delay
that reproduce themselves. Each pass integrates the cell's two outputs and its tail node with the
classical fourth-order Runge-Kutta method in 32 steps of the half period (split in two, four or
eight where a fast tail node makes the explicit method unstable, and then for every later pass of
the same point), measures the delay from the inputs' crossing to the outputs', and resamples the
outputs about it into the next pass's inputs. Anderson's mixing of the last three passes finds
the fixed point in 4 to 12 passes, until the delay moves by less than 0.05 % and the outputs by
less than 2 mV. The last stage then runs once with the 20 fF datasheet load on its outputs, and
the first stage once driven by that slower stage.

At every instant:

- the pair's current on each side comes from the fitted model at that side's gate, drain and the
  tail node, in every region, including the triode region the on side enters when its gate is at
  VDD; in its own p-well (`pair_well` 1) the bulk is the tail node and Vsb is zero, and with the
  bulk on `vss` (the ring of review finding 17) the tail node's body effect enters;
- each output's load current is the diode half and the `vbp`-gated half at that output's voltage,
  from a table in 20 mV steps;
- the tail's current is the tail's fingers at `vbn` with their drain on the tail node, from a table;
- each output carries, at its own voltage, the pair's and both loads' drain junctions, the diode
  load's gate, the gated load's gate-drain part, the hold devices, any load capacitor and the
  3 fF wiring estimate; the tail node carries the tail's drain junction and gate-drain part, the
  pair's and the dummies' source and drain junctions;
- the gates of this stage's pair (to its outputs and its tail node) and of the next stage's pair
  (to the next stage's tail node and outputs) come from Meyer's fractions of the fitted model at
  that device's own gate, source and drain voltages, so the next pair's gate is the small
  depletion capacitance while that side is off and most of its oxide once it turns on. The next
  stage's tail node and outputs are this stage's own one delay later, and each capacitance to a
  moving node carries that node's slope.

The crossing, the swing, the tail node's lowest point and the mean tail current come out of the
same integration, so no fraction or constant is chosen. The junctions are those of a finger
whose source and drain are each half of a 0.28 um gap shared with the next finger
(ad = 0.14 W, pd = W + 0.28 um), as Magic extracts an inner finger of the delay cell
(ad = 0.28 um^2, pd = 2.28 um at W = 2 um). `bin/andelay characterise` measures the C-V tables at
that geometry, and `bin/andelay size` writes it on every finger of the netlists. Before this
change the netlists had no geometry, so ngspice gave each finger about a third of the tables'
end-strip junction (0.34 against 1.06 fF for a tail finger at 0.5 V, tt 27 °C). That difference
was most of why the ring ran 11 to 20 % faster than the constant k predicted.

![stage 2 of ring4 at tt 27 °C, ngspice and the transition](transition_tt_27c.png)

Stage 2 of the written ring at tt 27 °C and 50.49 uA in ngspice, with the transition's fixed point
over it (`tclsh doc/transition_plot.tcl` after `make size`, which runs the ring once and draws the
picture with `doc/transition_plot.gp`; run of 2026-12-25 on the sizes before this resize, not drawn again, the pair in its
own p-well). The tail node follows ngspice within about 20 mV over the whole half period. In
ngspice the rising output pauses near 1.12 V before the crossing, where the transition's keeps
rising, so the transition's rising output runs up to about 0.1 V above ngspice's there, and the
falling output agrees within about 50 mV. On the sizes before the isolated pair (pair on `vss`,
43.98 uA) the outputs crossed within about 0.05 ns of ngspice's, and after the crossing the
rising output ran ahead of ngspice by up to 0.2 ns on its way to VDD.

On the design sized just before this one (pair of 4 fingers per side, one nfet load capacitor per
side, `make point` +7.5 %), it was the falling output that lagged, by about 0.15 ns at the
crossing. Driven by ngspice's own inputs and next stage there (a probe of 2026-12-25, not a
committed test), the falling output landed on ngspice's when the next pair's gate-drain part was
left out, and the pair's currents at four points of the fall agreed with the kit within 2 to 7 %.
In deep triode (gate 1.8 V, source 0.70 V, drain 0.77 V) Meyer's fractions give a pair finger
16.2 fF of gate against the kit's 14.4 fF, so the gate charge the outputs move looks overstated
there, but the cause is not settled.

`tests/transition.test` checks the integration against a hand calculation (a constant current
into a linear capacitor crosses after C V / I, within 1 %, and with 20 fF added after C V / I of
the sum), the step split, the table lookup, Anderson's mixing on a linear map, the sign and size
of each capacitance's change with voltage (junctions fall with their reverse voltage, the next
pair's gate grows by at least 0.3 of its oxide as it turns on and its drain part falls into
saturation, the terminals swap when the drain falls below the source), the symmetric load's
current, and that a fixed point given too few passes fails. A point runs in about 0.2 s; a design
at one corner, with pushing and jitter, in about 1.2 to 4.8 s.

### Jitter

The period jitter adds seven parts in power. The figures below are for the committed sizes at
tt 27 °C and 36.49 uA, the control current for 100 MHz (`make size`, 2026-12-26), in ps. Every
shared part is the variance of 300 periods about their own mean, as the jitter row measures it:
the integral of the noise's spectrum at the period times sinc^2(pi f T) - sinc^2(pi f N T), N = 300,
so a noise far below 1 / (N T) moves the whole record and leaves its sigma.

- **Node noise, each stage's own**: 4 kT (gamma_n gm_pair + gamma_n,p (gm_diode + gm_gated)) at
  the balanced crossing, integrated into the output's capacitance at the crossing over one stage
  delay, read at the outputs' differential slope there from the transition, over the 2N
  transitions of a period: 3.82.
- **Tails, each stage's own**: a tail's noise, its mean over a stage delay, moves that stage's
  delay by eps = d ln f / d ln Iss with `vbp` held (0.32), from a second integration with the tail
  2 % stronger. Most of a tail's noise is common to both outputs and leaves the crossing, which eps
  carries: 2.50. Against ngspice (`tests/jitter.test`, the written ring with four more fingers in
  each stage's tail) eps is 0.318 from the transition and 0.238 from ngspice, within the factor
  of 1.5. A 2 % step of the tail moves the frequency
  by under 1 %, so the fixed point's tolerance of 0.05 % leaves eps uncertain by about 0.03.
- **Reference, shared**: the tails' relative current noise from the reference, through the bias
  loop's closed-loop transfer from the control current to `vbn` (`doc/bias_cell.md`), or one pole
  at gm_ref over the gates on `vbn` for the plain mirror. A common change of the tails moves the
  frequency by eta = d ln f / d ln ictl (0.82) below the vbp filter's pole and by eps above it,
  because the swing then no longer follows: |G|^2 = eps^2 + (eta^2 - eps^2) / (1 + (f / f_p)^2).
  1.80.
- **`vbp` replica, shared**: the `vbp` replica's load and tail noise into its own conductance,
  behind `vrep`'s pole and then the filter's, times d ln f / d vbp with the tails held (-5.8 /V
  from a third integration with `vbp` 10 mV up, -6.3 /V from ngspice in `tests/jitter.test`), 0.65, and the same noise through the half-stage
  replica's gated loads, which sit on `vrep`, to `th` and through the amplifier's transfer to
  `vbn`, 1.16: 1.33 in all.
- **`vbp` filter, shared**: the resistor's 4 kT R behind the filter's pole (0.39 MHz, 52 kohm into
  the gated loads' gates and the 7.2 pF capacitor), through d ln f / d vbp: 1.14.
- **Amplifier, shared**: the amplifier's input noise (pfet pair and nfet mirror) sits in series
  with `th`. With `ictl` fixed it reaches `vbn` through -gm_amp (1 + s tau) y22 / D, where
  y22 = g_ref + s (C_ref + Cc) puts a zero near g_ref / 2 pi (C_ref + Cc), tau is the half-stage
  replica's lag and D the loop's characteristic polynomial. At DC the input acts as a control
  current of -g_ref times it, so the part takes |G| as the reference's does: 0.39.
- **Half-stage replica, shared**: its tail, loads and pair half make noise at `th` with `vbn` and
  `vbp` held. The tail's moves `th` by k_fixed / gm_ht of its current (46.9 over 414 uS). The
  loads' enters at `xh` over G_load (6.6 uS), and `th` follows `xh`. In all 2.36e-13 V^2/Hz at
  `th`, 0.78 of it the tail's. It is already behind the replica's own pole, so it takes the
  amplifier's transfer without the (1 + s tau): 1.22.

Total 5.37 ps, and 5.43 ps over 3000 periods, where more of the slow shared noise counts. On the
sizes before the resize, without the filter, the same equation gave 7.64 ps. The frequency spread
adds the reference's mismatch (common to all stages) to the tails' and the loads' (each stage's
own, averaged over four) from A_VT and A_beta.

The bias loop's part of this is checked against ngspice at `vbn` (`tests/jitter.test`,
`jitter-vbn-noise-ngspice`): `.noise` of the bias cell and tail mirror with the tails held at the
predicted tail voltage, each group's thermal terms summed. Predicted over simulated, at 1 and
10 MHz, on the committed sizes (the run of the test on 2026-12-26):

| group at `vbn` | 1 MHz | 10 MHz |
|---|---|---|
| reference | x1.15 | x1.47 |
| amplifier | x1.11 | x1.63 |
| half-stage replica | x0.95 | x1.24 |

The amplifier at 10 MHz lies past the factor of 1.5 and is listed
(`andelay:vbn_noise_amplifier_10mhz`); its part of the jitter is 0.39 ps.

Against review finding 17 (`tests/jitter.test`): its ring (the sizes of commit a57e628, the plain
mirror, `tests/cases/finding17_ring4.csv`) at tt 27 °C and 28.97 uA gives, predicted against
measured: node 5.31 against 6.9 ps (x0.77), tails 3.06 against 3.2 (x0.96), reference 5.13
against 3.7 (x1.39), replica 6.62 against 5.6 (x1.18), total 10.38 against 10.4 (x1.00); every
part is within the factor of 1.5. The `vbn` pole comes out at 10.8 MHz against 9.0 MHz and eta
at 0.82 against 0.79. `vbp`'s pole comes out at 147 MHz against the 70 MHz of the finding, a
factor of 2.1, listed as `andelay:jitter_vbp_pole`. That netlist had no source and drain geometry,
while the tables have the shared-gap junctions, so the equations run it at 87.5 MHz where it ran
100 MHz. The amplifier's and half-stage replica's parts are checked at `vbn` above, and the
whole equation by the jitter bench (`doc/jitter.md`, `make jitter` of 2026-12-26 on the committed
sizes): 5.11 ± 0.21 ps simulated at tt 27 °C at seed 1 and 5.22 ± 0.11 ps over seeds 1 to 4,
against the 5.37 ps here, and 0.933 to 1.050 times the simulation at the ten corners at seed 1.
Its part runs at tt 27 °C give the stage devices 4.22 ps (3.82 here), the tails 1.77 ps (2.50) and
the bias cell 2.59 ps (2.83 for the root sum of its five parts), the bias cell's `vbn` path
1.73 ps (2.22) and its `vbp` path 2.11 ps (1.75). With the pair halves' sources following their
own noise the stage part falls to 3.54 ps over four seeds, so the equation's node part is 1.08
times that run. The equation lives in `lib/andelay/jitter_predict.tcl`
(`::andelay::jitter::predict`).

## What the transition replaced

Until 2026-12-25 the delay was t_d = k C_L Vsw / Iss with C_L each capacitance averaged over the
swing, and the crossing a fixed 0.590 Vsw below VDD; k = 0.627 and the fraction were chosen once
at tt 27 °C from the first written ring (pair 10 fingers per side at L = 0.5 um, four NMOS load
capacitors). On the next designs k was off by 5 to 28 %, because it held whatever that ring's
netlist and tables disagreed on, above all the junctions (see the transition's geometry above).
Both constants and the averaged C_L are gone, and so is the recorded first run that set them.

## Sizing

The search starts from the best of four start designs (the last of them the sizes kept before
the vbp filter) and changes one size at a time through its list of values (characterised
lengths and whole fingers, pair fingers in multiples of four so that its ABBA units stay
common-centroid, the filter's resistor at 0, 3.5 or 7 um and its capacitor at 0, 30, 45 or
60 um a side), two passes over all sizes. Every design has its pair in its own p-well. Each design is
judged at ss 0 °C, tt 0 °C and ff 85 °C. Its score is the worst over those corners of pushing
over 5 %/V, jitter over 4 ps and 0.1 V over the tail margin at 1.62 V, plus a twentieth of their
mean. The current at tt, the area, the tail's margin at 1.62 V, the amplifier tail's margin at
1.62 V and the bias loop's overshoot (at most 25 %) are hard bounds that add their excess. The
search also chooses the half-stage replica's divisor, the amplifier's pair and bias leg, and the
MIM capacitor's side; the amplifier's other devices are fixed long devices. Before a design is
kept, the gate is asked about every device and region it uses at all ten corners (the pair at
the crossing, the diode and gated loads, the replica loads, the tail, the reference at the
replica's tail node, the half-stage replica's devices and the amplifier's), and a refusal drops
it. If the chosen design is refused, nothing is written. The winner is then worked out at all ten
corners, and the control range follows.

The tail margin became a hard bound once the regulated reference freed pushing from it: a
search that only traded it against jitter chose a 0.58 mA design with 0.052 V of margin at
ss 0 °C, and that ring stopped oscillating at 1.62 V at ss 0 °C and sf 0 °C (its tail node sat
at 17 mV; `make verify-pushing`, 2026-12-25). The design kept here runs at 0.275 mA at tt 27 °C.

The search is `make search`. It took 829.2 s for 75 designs on 2026-12-26 with the vbp filter and
the margin at 1.62 V from the schematic's stage, and chose the committed sizes (592.3 s for 64
designs on 2026-12-25 before the filter, 1273.6 s in the run before the jitter repair, 196 s for
105 designs with the constant k), against a budget of one second, listed as `andelay:size_time`.
That is too long for CI next to the simulations, so CI runs `make size`, which evaluates the
committed sizes at the ten corners and writes the same predictions, netlists and benches in about
two minutes, and `make search` runs outside CI (`andelay:size_search`) and fails when it chooses other sizes than
`data/size/ring4.csv` holds.

### Result per corner

Worst figures of `make search` over the ten corners, against the sizing limits: for each figure
the corner with the least margin (`size::worst`), and how many corners miss. The core current
counts at tt only, and the area is one estimate for all corners.

<!-- size table: generated by doc/ring4_size_table.tcl from build/search.txt -->

Run: make search on 2026-12-26, 75 designs tried in 829.2 s.

| figure | limit | worst | corner | corners that miss |
|---|---|---|---|---|
| f at the bottom of the range | at most 80.0 MHz | 76.6 MHz | fs 85 °C | 0 of 10 |
| f at the top of the range | at least 120.0 MHz | 125.1 MHz | sf 0 °C | 0 of 10 |
| tail margin at the top of the range, 1.8 V | at least 0.000 V | 0.278 V | sf 0 °C | 0 of 10 |
| tail margin at 1.62 V | at least 0.100 V | 0.141 V | sf 0 °C | 0 of 10 |
| pushing | at most 5.0 %/V | 8.2 %/V | sf 0 °C | 2 of 10 |
| jitter | at most 4.0 ps | 6.0 ps | ff 85 °C | 10 of 10 |
| bias loop overshoot, control current step | at most 25.0 % | 6.7 % | fs 85 °C | 0 of 10 |
| amplifier tail margin at 1.62 V | at least 0.100 V | 0.231 V | sf 0 °C | 0 of 10 |
| core current at 100 MHz (tt) | at most 0.800 mA | 0.286 mA | tt 0 °C | 0 of 2 |
| area estimate | at most 10000 um^2 | 9740 um^2 | all | 0 of 1 |

<!-- end of size table -->

### Why jitter and pushing still miss the sizing limits

Jitter and pushing cannot both meet the search's own limits (4 ps and 5 %/V), which are stricter
than the specification's 6 ps and 8 %/V, so the search trades them. Predicted pushing at 0 °C is
a fall from 1.62 to 1.71 V, and it comes from the bias cell (see Pushing below): the reference
enters its knee as the half-stage replica's tail node falls with VDD, and the loop then raises
`vbn`. A tail that runs with more margin at 1.62 V pushes less, so the search moved to a smaller
pair and loads (4 fingers a side each) and a full-size half-stage replica, at 0.275 mA in place of
0.468 mA at tt 27 °C. That took predicted pushing at sf 0 °C from 17.4 to 8.2 %/V and the tail
margin there from 0.096 to 0.141 V, and the lower current raised the node noise from 3.40 to
3.82 ps at tt 27 °C. With the vbp filter the committed sizes predict 4.92 to 6.03 ps over the ten
corners (`make size`, 2026-12-26), over the 5.4 ps that the resize aimed for at tt 85 °C, ff 85 °C,
fs 85 °C and sf 85 °C; the sizes before the resize with the filter alone predict 4.90 ps at
tt 27 °C and 5.45 ps at ff 85 °C but 17.4 %/V of pushing at sf 0 °C (the lever table above).
Every predicted miss is listed in `signoff/pending` with its figure.

The search may not give the delay cell pfet load capacitors, because `mag/delay_cell.tcl` has no
row for them: a run that offered them chose two per side, and the layout refused those sizes.

### Misses and refused sizes

Every row of the corner table that misses a sizing limit must be an open item of
`signoff/pending`, keyed by figure and corner (`andelay:size_jitter_fs_85c`). The area row holds
for all corners and is keyed `andelay:size_area`. With `-listed signoff/pending`, `bin/andelay size`
exits 1 when every miss is listed and 3 when one is not, so `make size` fails on a new miss. Without
`-listed` any miss exits 1, which `make verify-designs` accepts for the further designs, because
their misses are not the ring's. A sizes table that can't be evaluated exits 2 and nothing is written.

Before any equation runs, we check that the kit can draw the sizes. The search applies the same
check to every design it tries.

| rows | rule |
|---|---|
| `pair_fingers`, `load_fingers`, `tail_fingers`, `reference_fingers` and the amplifier's finger counts | whole, at least 1 |
| `cap_n_fingers`, `cap_p_fingers` | whole, at least 0 |
| `pair_well` | 0 or 1 |
| `cc_side` | at least the least MIM width of rule capm.1 (1 um), read from the kit's Magic DRC deck |
| `pair_length`, `tail_length`, `cap_length`, `amp_load_length` | a characterised nfet length |
| `load_length`, `amp_length`, `amp_tail_length`, and `cap_length` where pfet capacitors are drawn | a characterised pfet length |
| `tail_fingers` | even, because the vbp replica's tail is half of them |
| `replica_divisor` | divides the pair and load fingers and half the tail fingers |

A refusal names the row and its rule, for example `cc_side 0 um is under the least MIM width of
1.0 um (capm.1)`, and exits 2.

## Faults of the hand-sized cell

- **Pushing from load capacitors on `vss`.** The hand-sized cell hung its NMOS capacitors from
  the outputs to `vss`, and they left strong inversion as VDD fell (-11 %/V at tt 27 °C). The
  equations take every capacitor at its own voltage at every instant of the transition, and the
  search chose no load capacitor: the pair's gate (L = 1 um, 4 fingers per side) and the loads
  carry the delay.
- **Headroom.** The equations work at the crossing of the running ring, which the transition
  now finds, not at the static balanced point. At 1.62 V the tail keeps at least 0.141 V above
  Vds,sat by the equations (sf 0 °C) and 0.161 V in ngspice (the crossings below).

## One point against simulation

`make point` runs `netlist/ring4.spice` with 20 fF on `outp` and `outn` at tt 27 °C and the
control current predicted for 100 MHz (`benches/ring4_point.sp`, 240 ns, frequency over rising
crossings 10 to 20 of `outp - outn`, supply current averaged over the same periods).

| figure | predicted | ngspice | error | limit |
|---|---|---|---|---|
| frequency | 100.0 MHz | 103.8 MHz | +3.8 % | 15 % |
| core current | 0.2749 mA | 0.2753 mA | +0.2 % | 15 % |
| crossing | 1.212 V | 1.135 V | -6.4 % | shown |
| tail node at the crossing | 0.503 V | 0.497 V (least over the periods) | -1.0 % | shown |

The run (make point in the clean-clone CI of commit 6ea1b40, 2026-12-27, at 36.49 uA, stages 1
and 2 held) took 120.6 s of ngspice on one core. With the constant k, the ring sized before the regulated reference ran 18.6 %
fast (commit 9cb6c85) and the one after it 16.8 % fast.

## Verification at every corner

`make verify` (`bin/andelay verify`) runs `netlist/ring4.spice` with 20 fF on `outp` and `outn`
at the ten corners, one ngspice process per corner and run, in a pool
(`benches/ring4_verify.sp`, 100 ps largest step, the record linearised at 20 ps). Each corner
runs both ends of the datasheet control range and the search for 100 MHz: the first run at the
predicted current, then the log-log line through the two runs nearest 100 MHz, at most four
runs, stopping within 0.5 %. A run oscillates when `outp - outn` over its last 10 periods swings
at least 80 % of 2 Vsw (Vsw from `vbp` at the end of the record) and its last 5 periods keep
98 % of the swing of the 5 before. Otherwise it prints 0 MHz and the record length. The core
current is the supply current over the measured periods plus the control current from its own
source, once. The tail margin is the lowest tail node of stage 4 over those periods (where its
inputs cross) less the tail's `vdsat` from the `.op`. At tt 0 °C the `.op` supply current is
printed beside the branch sum of the four tails, both replicas and the amplifier, 0.4004 mA
against 0.4004 mA.

The run of 2026-12-27 on the committed sizes, with stages 1 and 2 held (make verify, 38 ngspice
runs, 1791.4 s of wall time on 2 workers), gave these errors, simulated over predicted less one,
across the ten corners:

| figure | error over the corners | limit | corners that miss |
|---|---|---|---|
| frequency at the predicted current for 100 MHz | -0.7 to +6.3 % | 15 % | 0 |
| frequency at the bottom of the range | -0.8 to +7.4 % | 15 % | 0 |
| frequency at the top of the range | -0.6 to +5.5 % | 15 % | 0 |
| control current found for 100 MHz | -7.3 to +0.9 % | 15 % | 0 |
| core current at 100 MHz | -7.3 to +1.4 % | 15 % | 0 |
| final search error | within 0.5 % | 0.5 % | 0 |

The ring runs faster than predicted at 0 °C (+5.1 to +6.3 % at the predicted current for
100 MHz) and within -0.7 to +1.2 % at 85 °C. Held as schematic figures against the
specification, every corner reaches 80 MHz at the bottom of the range (at most 75.9 MHz there)
and 120 MHz at the top (at least 131.9 MHz), and the core current at tt is at most 0.267 mA. The
tail keeps at least 0.325 V over the kit's `vdsat` at the crossing at 1.8 V.

On the sizes before this resize (pair 8 a side, loads 8 + 8, no filter) the same run gave -1.9 to
+4.5 % in frequency and -5.3 to +2.5 % in the control current (make verify, 2026-12-25).

### Further designs

`make verify-designs` (outside CI: about seven minutes on two cores, `andelay:verify_designs`) checks the equations on two designs of the search space that they
were not tuned on (`tests/cases/designs`), each sized from its table by `bin/andelay size
-design` and run at ss 0 °C, tt 0 °C and ff 85 °C at both ends of its own control range and for
100 MHz, against its own predictions (`bin/andelay verify -from -tag`; the specification's rows
are the sized ring's and are not judged there). Run of 2026-12-25 with both pairs in their own
p-wells, 12 ngspice runs each:

| design | pair | loads | tail, reference | load capacitors | ictl range (uA) | frequency error | control current error | core current error |
|---|---|---|---|---|---|---|---|---|
| wide | 8 per side, L = 1 um | 6 + 6 | 128, 64 | 1 nfet per side | 27.7 to 61.9 | -2.8 to +3.5 % | -3.2 to +3.4 % | -2.8 to +4.1 % |
| long | 8 per side, L = 2 um | 8 + 8 | 64, 32 | none | 50.4 to 115.9 | -14.6 to -10.1 % | +18.5 to +24.3 % | +18.0 to +24.9 % |

The long design runs slower than predicted, the opposite sense of the sized ring, and its control
current for 100 MHz and core current miss by 18 to 25 % at all three corners. At ss 0 °C its tail
sits 0.011 V under `vdsat` at the crossing in ngspice against 0.086 V over it predicted, so the
long pair needs more gate-source voltage than the model gives it, and near the tail's triode
region the frequency follows the control current weakly. With the pair on `vss` the same design
missed only at ff 85 °C (+20.5 and +21.2 %). Every miss is listed
(`andelay:verify_long_*`).

### Pushing

Pushing by the specification holds the control current for 100 MHz at 1.8 V and steps VDD from
1.62 to 1.98 V in 0.09 V steps of 50 periods each, in one transient per corner that starts from
the `.op` at 1.62 V and the hold's release, with each step's frequency from its last 40 periods.
`hold_b` follows the staircase, so the hold's pfets stay off at every step. That is about 250 s of
ngspice per corner, so it runs outside CI with `make verify-pushing`. On the committed sizes (run
of 2026-12-27, 48 ngspice runs, 1055.5 s of wall time on 7 workers), the ring pushed, as the
largest step per volt with its sign:

| corner | tt 0 | tt 85 | ss 0 | ss 85 | ff 0 | ff 85 | fs 0 | fs 85 | sf 0 | sf 85 |
|---|---|---|---|---|---|---|---|---|---|---|
| ngspice, %/V | -3.07 | -1.77 | -3.40 | -1.79 | -2.78 | -1.94 | -2.61 | -1.74 | -4.13 | -1.71 |
| predicted, %/V | -4.62 | +1.09 | -5.29 | +1.25 | -3.32 | +1.27 | +1.60 | +2.23 | -8.19 | -1.07 |

Every corner meets the 8 %/V row. The frequency stays within 99.39 and 100.53 MHz over the five
supplies and falls with VDD at every corner but ss 0 °C, where it rises by 0.04 % from 1.62 to
1.71 V. The largest step at 0 °C is the one from 1.71 to 1.8 V (100.33 to 99.96 MHz at sf 0 °C).
Note that each step is 50 periods (0.5 us) against the filter's time constant of about 0.4 us, so
a step's frequency includes some of `vbp`'s settling; the specification's `op100` bench has the
same steps.

Before the resize the ring pushed -12.93 %/V at sf 0 °C, from a fall between 1.62 and 1.71 V.
The probe of review row G1 found its cause in the bias cell: the amplifier holds the reference's
drain at the half-stage replica's tail node `th`, which falls with VDD, so at 1.62 V the reference
enters its knee (its margin over vdsat fell from 0.098 to 0.052 V at sf 0 °C and its gds/id rose
from 0.29 to 0.64 /V), the loop raises `vbn`, and the tails, at a much higher mean Vds, gain 0.94 %
of current. With `vbn` held at its 1.71 V value the step was +4.9 %/V. The resized ring runs its
tails at about half the current a finger (47 uA over 80 fingers at tt 27 °C against 91 uA), so at
a lower Vds,sat (0.072 against 0.092 V at sf 0 °C and 1.62 V), and the step is now -1.5 %/V
(100.47 to 100.33 MHz). Wider pairs made the step worse and more half-stage replica loads cut the amplifier's tail off; tails and reference at L = 1 um with the amplifier's
pair doubled gave -4.9 %/V on the sizes before the resize but are refused by the gate (row G1).
The equations put the largest step in the first one at the 0 °C corners (-3.3 to -8.2 %/V),
where ngspice falls by less, and a rise at most 85 °C corners, where ngspice falls
(`andelay:verify_pushing_prediction`).

### The crossings

`tclsh benches/crossings.tcl` (after `make verify`, outside CI) runs the shortest bench at the
control current found for 100 MHz at 1.8 V, at the supply of each crossing, from the `.op` and
the release of the hold on stages 1 and 2. Run of 2026-12-27 on the committed sizes, 7 ngspice
runs, 418.6 s on one core:

| corner | VDD (V) | control current (uA) | f (MHz) | swing of 2 Vsw (V) | tail node (V) | Vds,sat (V) | margin (V) | predicted margin (V) |
|---|---|---|---|---|---|---|---|---|
| ss 0 °C | 1.62 | 36.31 | 100.27 | 2.216 of 2.237 | 0.272 | 0.073 | 0.199 | 0.161 |
| ff 85 °C | 1.62 | 32.31 | 99.98 | 1.807 of 1.838 | 0.443 | 0.086 | 0.356 | 0.366 |
| ff 0 °C | 1.98 | 34.14 | 99.73 | 2.111 of 2.135 | 0.666 | 0.069 | 0.597 | |
| sf 0 °C | 1.62 | 36.24 | 100.50 | 2.277 of 2.308 | 0.235 | 0.072 | 0.162 | 0.141 |
| sf 85 °C | 1.62 | 34.93 | 100.20 | 1.987 of 2.016 | 0.359 | 0.089 | 0.270 | 0.287 |
| fs 0 °C | 1.62 | 34.34 | 100.24 | 2.047 of 2.068 | 0.347 | 0.071 | 0.276 | 0.229 |
| fs 85 °C | 1.62 | 32.25 | 100.18 | 1.733 of 1.770 | 0.473 | 0.087 | 0.386 | 0.384 |

Every block oscillates at full swing at the seven crossings, within 99.73 and 100.50 MHz, and the
tail keeps at least 0.162 V over the kit's `vdsat` at 1.62 V. The predicted margin at 1.62 V
(`make size`, the margin from the stage without the well's junction and Vds,sat with 2 kT/q, review
row G2) lies 0.021 V under ngspice at sf 0 °C and 0.038 V under at ss 0 °C, so it errs on the
safe side but by more than the 0.02 V that was aimed for at both corners
(`andelay:margin_prediction_ss_0c`, `andelay:margin_prediction_sf_0c`). On the sizes before the
resize the same change took the errors from +0.034 and +0.036 V to +0.017 and +0.004 V (a probe of
2026-12-26 outside the repository, at the control currents of `make size`).

### What the design costs in simulation

`make search` runs no simulation: it judged 75 designs from the equations in 829.2 s of one Tcl
process on 2026-12-26, after the characterisation (22 corner runs and 2 mismatch runs) and the
gate (11 level runs and 22 grid runs) that it stands on. `make verify` then ran 38 ngspice
processes of the whole ring, so the sized ring cost 38 ring simulations to check at ten corners.

For comparison, `tclsh benches/brute_size.tcl` sizes by simulation alone at tt 27 °C: it keeps
the pair, tail and mirror of the sized ring, tries 4, 6 and 8 load fingers, bisects the control
current for 100 MHz in nine halvings of its logarithm with ngspice in the loop and then checks
the tail margin at 1.62 V. It ran on the plain-mirror ring of commit 9cb6c85 and was not
repeated with the regulated reference:

| load fingers | control current (uA) | f of the last step (MHz) | core current (mA) | tail margin at 1.62 V (V) |
|---|---|---|---|---|
| 4 | 25.92 | 100.25 | 0.203 | 0.232 |
| 6 | 29.04 | 100.25 | 0.227 | 0.224 |
| 8 | 32.28 | 100.21 | 0.252 | 0.214 |

That took 30 ngspice runs of the ring and 345.9 s of wall time on 8 workers, for two variables
at one corner, without pushing or jitter. Sweeping the eight sizes of the search at ten corners
the same way would take thousands of ring runs, each about 40 s on one core. The equations find
a design in about ten minutes; with the constant k their frequency was 11 to 20 % low on the
design before, and with the transition it is 2.7 to 10.5 % low on this one.

## Layout

`mag/delay_cell.tcl` reads `data/size/ring4.csv` and draws every row from it, so `make layout`
redraws the cell from the committed sizes. The sized cell, with its pair in its own p-well, is
19.2 x 14.58 um (2026-12-26, `doc/delay_cell.md`). `signoff run signoff/delay_cell.toml` checks
DRC, LVS, extraction, the rebuilt files and the stage gain (12.7 to 15.2 at the ten corners on the
extracted cell, against at least 1.5), and passed on the resized cell (2026-12-26, SIGNOFF PASS,
drawn area 279.94 um^2).
