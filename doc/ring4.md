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
| `netlist/bias_cell.spice` | the reference, a half-stage replica, the amplifier that holds the reference's drain at the replica's tail node, start-up, compensation and the vbp replica load ([bias_cell.md](bias_cell.md)) | `ictl vbn vbp vdd vss` |
| `netlist/ring4.spice` | four stages, the mirror and the bias cell | `vdd vss ictl hold hold_b outp outn` |

All four are written by `bin/andelay size` and repeat every finger as its own instance. The
control current flows into the reference's drain in the bias cell. Enable and the start-up hold
stay in the bench until the bias cell of step 7 drives `hold` and `hold_b`.

## Sizes

The committed sizes are in `data/size/ring4.csv` and the predictions per corner in
`data/size/prediction.csv`. The sizes come from `make search` and the predictions from `make size`,
both on the committed fits.

| device | type | finger W/L (um) | fingers |
|---|---|---|---|
| pair | nfet_01v8 | 2 / 1 | 8 per side, 2 dummies, in its own p-well on the stage's tail |
| diode and gated loads | pfet_01v8 | 3 / 0.35 | 8 + 8 per side |
| load capacitors | | | none |
| tail, per stage | nfet_01v8 | 2 / 2 | 80 |
| reference | nfet_01v8 | 2 / 2 | 48 |
| vbp replica tail and load | nfet_01v8, pfet_01v8 | 2 / 2, 3 / 0.35 | 40, 8 |
| half-stage replica (divided by 2) | pair in its own p-well on its tail node, loads, tail | as above | 4, 4 + 4, 20 |
| amplifier pair, mirror, tail | pfet_01v8, nfet_01v8, pfet_01v8 | 3 / 2, 2 / 2, 3 / 2 | 1 + 1, 2 + 2, 2 |
| amplifier bias leg and diode | nfet_01v8, pfet_01v8 | 2 / 2, 3 / 2 | 2, 2 |
| start-up follower | nfet_01v8 | 2 / 2 | 1 |
| compensation | cap_mim_m3_1 | 20 x 20 | 1 |

Every finger carries the source and drain geometry of half a shared gap (ad = as = 0.14 W,
pd = ps = W + 0.28 um), as the C-V tables were measured. The datasheet control range is 30.8 to
72.7 uA. It reaches 5 % below the least control current
for 80 MHz and 5 % above the greatest for 120 MHz over the ten corners, with the 20 fF load on
`outp` and `outn`. The area estimate is 9831 um^2 against 10 000 um^2 (the delay cell's outline
as `mag/delay_cell.tcl` draws it, 430.1 um^2, for each stage; for the undrawn cells each finger
with its source and drain share and spacing, doubled for wiring and wells, and the deep n-well's
ring round the bias cell's pair half; the MIM capacitor beside the devices; a 2 um guard ring).
These are the figures of `make search` on 2026-12-25.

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
picture with `doc/transition_plot.gp`; run of 2026-12-25 on the committed sizes, the pair in its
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

The period jitter adds six parts in power. The figures below are for the committed sizes at
tt 27 °C and 50.49 uA, the control current for 100 MHz (`make size`, 2026-12-25), in ps:

- **Node noise, each stage's own**: 4 kT (gamma_n gm_pair + gamma_n,p (gm_diode + gm_gated)) at
  the balanced crossing, integrated into the output's capacitance at the crossing over one stage
  delay, read at the outputs' differential slope there from the transition, over the 2N
  transitions of a period: 3.40.
- **Tails, each stage's own**: a tail's noise, its mean over a stage delay, moves that stage's
  delay by eps = d ln t_d / d ln Iss with `vbp` held, from a second integration with the tail 2 %
  stronger. Most of a tail's noise is common to both outputs and leaves the crossing, which eps
  carries: 1.96. Against ngspice (`tests/jitter.test`, the written ring with four more fingers in
  each stage's tail): eps 0.360 from the transition, 0.319 from ngspice. A 2 % step of the tail
  moves the frequency by under 1 %, so the fixed point's tolerance of 0.05 % leaves eps uncertain
  by about 0.03.
- **Reference, shared**: the tails' relative current noise from the reference, times
  eta = d ln f / d ln ictl (0.82), through the bias loop's closed-loop transfer from the control
  current to `vbn` (`doc/bias_cell.md`), or one pole at gm_ref over the gates on `vbn` for the
  plain mirror. A slow shared noise moves a whole period, so the part is the period times the root
  of the variance of the noise's mean over one period, the integral of its spectrum times
  sinc^2(pi f T): 3.78.
- **`vbp` replica, shared**: the `vbp` replica's load and tail noise into `vbp`'s own conductance,
  behind `vbp`'s pole (the gated loads' gates over the output's levels), times d ln f / d vbp with
  the tails held (-5.4 /V from a third integration with `vbp` 10 mV up, -5.7 /V from ngspice in
  `tests/jitter.test`): 4.13.
- **Amplifier, shared**: the amplifier's input noise (pfet pair and nfet mirror) sits in series
  with `th`. With `ictl` fixed it reaches `vbn` through -gm_amp (1 + s tau) y22 / D, where
  y22 = g_ref + s (C_ref + Cc) puts a zero near g_ref / 2 pi (C_ref + Cc), 0.8 MHz, tau is the
  half-stage replica's lag and D the loop's characteristic polynomial. Over its DC value |H|^2 is
  2.2 at 1 MHz and 6.1 at 10 MHz, where the control current's transfer gives 1.04 and 0.82. At DC
  the input acts as a control current of -g_ref times it, so the part takes eta as the
  reference's does: 0.96.
- **Half-stage replica, shared**: its tail, loads and pair half make noise at `th` with `vbn` and
  `vbp` held. The tail's moves `th` by k_fixed / gm_ht of its current (37.5 over 331 uS). The
  loads' enters at `xh` over G_load, only 7.1 uS because the gated load carries nearly all of the
  replica's 21 uA and the diode loads sit near threshold, and `th` follows `xh`. In all
  1.96e-13 V^2/Hz at `th`, three quarters of it the tail's, against 1.2e-14 of the amplifier's
  input. It is already behind the replica's own pole, so it takes the amplifier's transfer
  without the (1 + s tau): 3.34.

Total 7.67 ps. Before the review of the transition the equation left out the half-stage replica
and took the amplifier through the control current's transfer (0.38 ps), for 6.85 ps. The
frequency spread adds the reference's mismatch (common to all stages) to the tails' and the
loads' (each stage's own, averaged over four) from A_VT and A_beta.

The bias loop's part of this is checked against ngspice at `vbn` (`tests/jitter.test`,
`jitter-vbn-noise-ngspice`): `.noise` of the bias cell and tail mirror with the tails held at the
predicted tail voltage, each group's thermal terms summed. Predicted over simulated, at 1 and
10 MHz:

| group at `vbn` | 1 MHz | 10 MHz |
|---|---|---|
| reference | x1.12 | x1.26 |
| amplifier | x0.97 | x1.29 |
| half-stage replica | x0.83 | x1.09 |

The half-stage replica puts 18 times the amplifier's noise power on `vbn` at 1 MHz in ngspice,
so its part is about 3.4 ps, not the 1.1 ps that the review of the transition estimated.

Against review finding 17 (`tests/jitter.test`): its ring (the sizes of commit a57e628, the plain
mirror, `tests/cases/finding17_ring4.csv`) at tt 27 °C and 28.97 uA gives, predicted against
measured: node 5.31 against 6.9 ps (x0.77), tails 3.06 against 3.2 (x0.96), reference 5.13
against 3.7 (x1.39), replica 6.62 against 5.6 (x1.18), total 10.38 against 10.4 (x1.00); every
part is within the factor of 1.5. The `vbn` pole comes out at 10.8 MHz against 9.0 MHz and eta
at 0.82 against 0.79. `vbp`'s pole comes out at 147 MHz against the 70 MHz of the finding, a
factor of 2.1, listed as `andelay:jitter_vbp_pole`. That netlist had no source and drain geometry,
while the tables have the shared-gap junctions, so the equations run it at 87.5 MHz where it ran
100 MHz. The amplifier's and half-stage replica's parts are checked at `vbn` above, and the
whole equation by the jitter bench (`doc/jitter.md`, `make jitter` of 2026-12-26): 7.56 ± 0.31 ps
simulated at tt 27 °C at seed 1 and 7.97 ± 0.16 ps over seeds 1 to 4, against the 7.67 ps here,
and 0.969 to 1.165 times the simulation at the ten corners at seed 1. Its part runs at tt 27 °C give
the stage devices 3.31 ps (3.40 here), the tails 1.59 ps (1.96) and the bias cell 6.57 ps (6.59 for
the root sum of its four parts). With the pair halves' sources following their own noise the
stage part falls to 2.64 ps over four seeds, so the equation's node part is 1.29 times that run.
The equation itself lives in `lib/andelay/jitter.tcl` (`::andelay::jitter::predict`), beside the
bench.

## What the transition replaced

Until 2026-12-25 the delay was t_d = k C_L Vsw / Iss with C_L each capacitance averaged over the
swing, and the crossing a fixed 0.590 Vsw below VDD; k = 0.627 and the fraction were chosen once
at tt 27 °C from the first written ring (pair 10 fingers per side at L = 0.5 um, four NMOS load
capacitors). On the next designs k was off by 5 to 28 %, because it held whatever that ring's
netlist and tables disagreed on, above all the junctions (see the transition's geometry above).
Both constants and the averaged C_L are gone, and so is the recorded first run that set them.

## Sizing

The search starts from the best of five start designs (the last of them the sizes kept before
the isolated pair) and changes one size at a time through its list of values (characterised
lengths and whole fingers, pair fingers in multiples of four so that its ABBA units stay
common-centroid), two passes over all sizes. Every design has its pair in its own p-well. Each design is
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
at 17 mV; `make verify-pushing`, 2026-12-25). The design kept here runs at 0.41 mA at tt 27 °C.

The search is `make search`. It took 592.3 s for 64 designs on 2026-12-25 with the isolated pair
and the repaired jitter equation, and chose the committed sizes again (1273.6 s in the run before
the repair, 925 s for 94 designs with three passes and the pair on `vss`, 196 s for 105 designs with
the constant k), against a budget of one second, listed as `andelay:size_time`. That is too long
for CI next to the simulations, so CI runs `make size`, which evaluates the committed sizes at the
ten corners and writes the same predictions, netlists and benches in about two minutes, and
`make search` runs outside CI (`andelay:size_search`) and fails when it chooses other sizes than
`data/size/ring4.csv` holds.

### Result per corner

Worst figures of `make search` over the ten corners, against the sizing limits: for each figure
the corner with the least margin (`size::worst`), and how many corners miss. The core current
counts at tt only, and the area is one estimate for all corners.

<!-- size table: generated by doc/ring4_size_table.tcl from build/search.txt -->

Run: make search on 2026-12-25, 64 designs tried in 592.3 s.

| figure | limit | worst | corner | corners that miss |
|---|---|---|---|---|
| f at the bottom of the range | at most 80.0 MHz | 76.7 MHz | fs 85 °C | 0 of 10 |
| f at the top of the range | at least 120.0 MHz | 125.1 MHz | sf 0 °C | 0 of 10 |
| tail margin at the top of the range, 1.8 V | at least 0.000 V | 0.229 V | sf 0 °C | 0 of 10 |
| tail margin at 1.62 V | at least 0.100 V | 0.113 V | sf 0 °C | 0 of 10 |
| pushing | at most 5.0 %/V | 17.4 %/V | sf 0 °C | 4 of 10 |
| jitter | at most 4.0 ps | 8.6 ps | fs 85 °C | 10 of 10 |
| bias loop overshoot, control current step | at most 25.0 % | 9.1 % | fs 85 °C | 0 of 10 |
| amplifier tail margin at 1.62 V | at least 0.100 V | 0.136 V | sf 0 °C | 0 of 10 |
| core current at 100 MHz (tt) | at most 0.800 mA | 0.487 mA | tt 0 °C | 0 of 2 |
| area estimate | at most 10000 um^2 | 9831 um^2 | all | 0 of 1 |

<!-- end of size table -->

### Why jitter and pushing miss

With the pair on `vss` the transition carried the pair's body effect, and predicted pushing was
10.7 to 12.9 %/V at nine corners. In its own p-well the pair's threshold no longer follows the
tail node, and the frequency from 1.71 to 1.98 V barely moves in the equations or in ngspice
(pushing above). What is left in the prediction is a fall from 1.62 to 1.71 V at the 0 °C
corners, 8.2 to 17.4 %/V at four of them against the search's 5 %/V, about half again as steep as
ngspice shows where the ring runs there. The jitter equation puts the committed design at 7.0 to
8.6 ps (`make size`, 2026-12-25, with the half-stage replica and the amplifier's own transfer),
every part of the plain mirror within 1.5 of review finding 17 on its ring. The node noise is 3.0
to 4.2 ps, and the four shared parts of the bias (reference, `vbp` replica, half-stage replica and
amplifier) add up to more than it at every corner, so the 4 ps limit needs both more current into
the nodes and a quieter bias. The 20 pF on `vbp` that review finding 17 tried
would take about 10 000 um^2 as the kit's MIM capacitor (2 fF/um^2) or about 2600 um^2 of gate
oxide (7.6 fF/um^2, the fitted cox of a pfet at L = 2 um), against the 169 um^2 that the area estimate leaves under 10 000 um^2, so the
search does not offer it. The predicted misses and the sizing time are listed in
`signoff/pending` with their figures.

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
  search chose no load capacitor: the pair's gate (L = 1 um, 8 fingers per side) and the loads
  carry the delay.
- **Headroom.** The equations work at the crossing of the running ring, which the transition
  now finds, not at the static balanced point. At 1.62 V the tail keeps at least 0.128 V above
  Vds,sat (sf 0 °C).

## One point against simulation

`make point` runs `netlist/ring4.spice` with 20 fF on `outp` and `outn` at tt 27 °C and the
control current predicted for 100 MHz (`benches/ring4_point.sp`, 240 ns, frequency over rising
crossings 10 to 20 of `outp - outn`, supply current averaged over the same periods).

| figure | predicted | ngspice | error | limit |
|---|---|---|---|---|
| frequency | 100.0 MHz | 103.1 MHz | +3.1 % | 15 % |
| core current | 0.4080 mA | 0.4092 mA | +0.3 % | 15 % |
| crossing | 1.223 V | 1.159 V | -5.2 % | shown |
| tail node at the crossing | 0.418 V | 0.372 V (least over the periods) | -11.1 % | shown |

The run (make point, 2026-12-25) took 122.3 s on one core while other runs shared the machine.
With the constant k, the ring sized before the regulated reference ran 18.6 % fast (commit
9cb6c85) and the one after it 16.8 % fast.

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

The run of 2026-12-25 on the committed sizes, with the pair in its own p-well (make verify,
39 ngspice runs, 343 s of wall time on 8 workers shared with other runs), gave these errors,
simulated over predicted less one, across the ten corners:

| figure | error over the corners | limit | corners that miss |
|---|---|---|---|
| frequency at the predicted current for 100 MHz | -1.9 to +4.5 % | 15 % | 0 |
| frequency at the bottom of the range | -2.1 to +5.3 % | 15 % | 0 |
| frequency at the top of the range | -1.9 to +3.8 % | 15 % | 0 |
| control current found for 100 MHz | -5.3 to +2.5 % | 15 % | 0 |
| core current at 100 MHz | -5.0 to +3.0 % | 15 % | 0 |
| final search error | within 0.5 % | 0.5 % | 0 |

The ring runs faster than predicted at 0 °C (+3.8 to +4.5 % at the predicted current for
100 MHz) and within -1.9 to -0.4 % at 85 °C. Held as schematic figures against the
specification, every corner reaches 80 MHz at the bottom of the range (at most 75.1 MHz there)
and 120 MHz at the top (at least 129.5 MHz), and the core current at tt is at most 0.464 mA. The
tail keeps at least 0.221 V over the kit's `vdsat` at the crossing.

On the sizes before the isolated pair (pair on `vss`, six load fingers) the same run gave -3.4
to +7.3 % in frequency and -8.3 to +4.6 % in the control current (make verify, 2026-12-25), and
with the constant k the design before that ran +10.8 to +19.8 % at the predicted current for
100 MHz and missed at 32 rows.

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
1.62 to 1.98 V in 0.09 V steps of 50 periods each, in one transient per corner, with each step's
frequency from its last 40 periods. That is about 250 s of ngspice per corner, so it runs outside
CI with `make verify-pushing`. On the committed sizes, with the pair in its own p-well (run of
2026-12-25, 49 ngspice runs, 1142.8 s of wall time on 8 workers shared with other runs), the ring
pushed, as the largest step per volt with its sign:

| corner | tt 0 | tt 85 | ss 0 | ss 85 | ff 0 | ff 85 | fs 0 | fs 85 | sf 0 | sf 85 |
|---|---|---|---|---|---|---|---|---|---|---|
| ngspice, %/V | no start at 1.62 V | -2.60 | -4.98 | -2.65 | no start at 1.62 V | -2.53 | -3.36 | -2.21 | -12.93 | -4.79 |
| predicted, %/V | -8.69 | -1.47 | -8.23 | -1.17 | -13.30 | -1.29 | -4.77 | +1.70 | -17.42 | -4.32 |

With the pair on `vss` the same runs gave +8.4 to +11.2 %/V at eight corners and -13.25 %/V at
sf 0 °C. The frequency now stays within 99.3 and 100.5 MHz from 1.71 to 1.98 V at every corner,
and seven corners meet the 8 %/V row. At sf 0 °C the ring runs 101.64 MHz at 1.62 V and
100.48 MHz at 1.71 V, -12.93 %/V in that first step and -7.0, -2.6 and -1.1 %/V after it
(`andelay:verify_pushing_sf_0c`). The equations put the largest fall in the same step at the
0 °C corners, about half again as steep as ngspice, and they miss the -2 to -3 %/V that ngspice
shows at 85 °C (`andelay:verify_pushing_prediction`). Why the first step falls is not analysed
yet.

At tt 0 °C and ff 0 °C the ring did not start in the first step at 1.62 V. The deck's operating
point there is balanced with stage 4's tail node at 0.03 and 0.05 V, deep in triode, and the ring
stays in that state after the hold's release; from 1.71 V on it runs (review row E4). Power-up
from zero (`make bias`) starts at 1.62 V at every corner, so the state is one that the bias cell's
start-up and hold of step 7 must avoid. The reader of the pushing run gives such a step no
frequency and the pushing no figure, with its own key (`andelay:verify_dead_pushing_tt_0c`,
`andelay:verify_dead_pushing_ff_0c`). A pushing that falls with VDD is not a dead ring: the key of
sf 0 °C came out as a dead one until only the exact zero of a dead step counted (review row E5).

### The crossings

`tclsh benches/crossings.tcl` (after `make verify`, outside CI) runs the shortest bench at the
control current found for 100 MHz at 1.8 V, at the supply of each crossing:

| corner | VDD (V) | control current (uA) | f (MHz) | swing of 2 Vsw (V) | tail node (V) | Vds,sat (V) | margin (V) |
|---|---|---|---|---|---|---|---|
| ss 0 °C | 1.62 | 51.04 | 100.52 | 2.255 of 2.224 | 0.189 | 0.092 | 0.097 |
| ff 85 °C | 1.62 | 45.48 | 100.15 | 1.835 of 1.827 | 0.356 | 0.107 | 0.249 |
| ff 0 °C | 1.98 | 48.55 | 99.78 | 2.154 of 2.128 | 0.560 | 0.086 | 0.474 |
| sf 0 °C | 1.62 | 52.85 | 101.49 | 2.340 of 2.300 | 0.172 | 0.092 | 0.079 |
| sf 85 °C | 1.62 | 50.03 | 100.01 | 2.029 of 2.006 | 0.288 | 0.112 | 0.175 |
| fs 0 °C | 1.62 | 47.42 | 100.25 | 2.070 of 2.055 | 0.244 | 0.088 | 0.156 |
| fs 85 °C | 1.62 | 44.11 | 100.12 | 1.742 of 1.752 | 0.380 | 0.107 | 0.273 |

Every block at these seven crossings oscillates at full swing (run of 2026-12-25 on the committed
sizes, 7 runs, 52.3 s), and the frequency stays within 99.8 and 101.5 MHz. The tail keeps 0.079 V
over the kit's own `vdsat` at sf 0 °C and 1.62 V and 0.097 V at ss 0 °C, under the 0.1 V that
sizing holds from its own prediction (0.113 and 0.133 V there), and at least 0.156 V elsewhere
(`andelay:headroom_1v62_sf_0c`, `andelay:headroom_1v62_ss_0c`). tt 0 °C is not one of the
crossings, and its rest at 1.62 V is above.

### What the design costs in simulation

`make search` runs no simulation: it judged 64 designs from the equations in 592.3 s of one Tcl
process on 2026-12-25, after the characterisation (22 corner runs and 2 mismatch runs) and the
gate (11 level runs and 22 grid runs) that it stands on. `make verify` then ran 39 ngspice
processes of the whole ring, so the sized ring cost 39 ring simulations to check at ten corners.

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
29.5 x 14.58 um (2026-12-25, `doc/delay_cell.md`). `signoff run signoff/delay_cell.toml` checks
DRC, LVS, extraction, the rebuilt files and the stage gain (13.0 to 15.5 at the ten corners on the
extracted cell, against at least 1.5).
