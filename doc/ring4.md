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
`data/size/prediction.csv`. Both come from `make size` on the committed fits.

| device | type | finger W/L (um) | fingers |
|---|---|---|---|
| pair | nfet_01v8 | 2 / 1 | 4 per side, 2 dummies |
| diode and gated loads | pfet_01v8 | 3 / 0.35 | 4 + 4 per side |
| load capacitors | | | none |
| tail, per stage | nfet_01v8 | 2 / 2 | 96 |
| reference | nfet_01v8 | 2 / 2 | 32 |
| vbp replica tail and load | nfet_01v8, pfet_01v8 | 2 / 2, 3 / 0.35 | 48, 4 |
| half-stage replica (divided by 2) | pair, loads, tail | as above | 2, 2 + 2, 24 |
| amplifier pair, mirror, tail | pfet_01v8, nfet_01v8, pfet_01v8 | 3 / 2, 2 / 2, 3 / 2 | 1 + 1, 2 + 2, 2 |
| amplifier bias leg and diode | nfet_01v8, pfet_01v8 | 2 / 2, 3 / 2 | 2, 2 |
| start-up follower | nfet_01v8 | 2 / 2 | 1 |
| compensation | cap_mim_m3_1 | 20 x 20 | 1 |

The datasheet control range is 9.2 to 21.5 uA. It reaches 5 % below the least control current
for 80 MHz and 5 % above the greatest for 120 MHz over the ten corners, with the 20 fF load on
`outp` and `outn`. The area estimate is 9982 um^2 against 10 000 um^2 (each finger with its
source and drain share and spacing, doubled for wiring and wells, the MIM capacitor beside the
devices, and a 2 um guard ring). These are the figures of `make size` on 2026-12-25.

## Equations

Everything comes from the fit and C-V tables through the hand model (`lib/andelay/equations.tcl`).
The numbers below are at tt 27 °C and 100 MHz.

| quantity | equation | tt 27 °C |
|---|---|---|
| reference | `vbn` where the 32 reference fingers carry `ictl` with their drain at `vref` | 15.14 uA, 0.593 V |
| half-stage replica | `xh` and `th` where its loads (2 + 2 fingers, gated on `vbp`), pair half (2 fingers, gate on drain) and tail (24 fingers on `vbn`) carry one current | 11.36 uA, `xh` 1.088 V, `th` 0.293 V |
| amplifier | pfet pair at half the bias leg's current, gain gm / (gds_p + gds_n), error (`vbn` - `aa`) / gain | 1.98 uA with the leg, gain 112, 0.3 mV |
| reference's drain | `vref` = `th` + the amplifier's error | 0.293 V |
| vbp replica | Vsw where 4 diode-connected load fingers carry the vbp replica tail (48 fingers at `vbn`, drain at `vbp`) | 23.9 uA, Vsw 1.051 V, `vbp` 0.750 V |
| crossing | Vx = VDD - 0.590 Vsw | 1.180 V |
| tail node | where the pair (gate and drain at Vx, source on the tail) carries Iss/2 | 0.369 V |
| Iss | the tail's 96 fingers at `vbn` with their drain on the tail node | 45.8 uA |
| tail Vds,sat | smoothed overdrive over the triode factor | 0.054 V |
| C_L | sum of the parts below, each averaged over the swing as charge over voltage | 81.9 fF |
| t_d, f | t_d = k C_L Vsw / Iss with k = 0.627, f = 1 / (2 (3 t_d + t_d with 20 fF more)) | 1.18 ns, 100.0 MHz |
| core current | 4 Iss + both replicas + the amplifier and its leg + `ictl` | 0.236 mA |
| pushing | `ictl` held, VDD in 0.09 V steps from 1.62 to 1.98 V, largest step per volt over f at 1.8 V | -2.2 %/V |
| bias loop | the step of a tail's current after a step of `ictl` (`doc/bias_cell.md`) | 13.7 % overshoot, peak at 128 ns |
| jitter | below | 18.0 ps |
| phase noise | -L(1 MHz) = -10 log10(f^3 sigma^2 / (1 MHz)^2) | 94.9 dB |
| frequency spread | below | 0.73 % |

C_L per output at tt 27 °C, in fF: the next pair's gate 35.6, the diode and gated loads' gates
19.9, load junctions 11.1, the Miller-doubled Cgd of both pairs 6.0, pair junctions 3.4, hold
devices 2.9 and wiring 3.0 (an estimate until the ring is extracted). The 20 fF datasheet load
sits on stage 4 only. The C-V tables (`data/fits/cv_*.csv`) hold cgg at Vds = 0 against the gate
and the drain junction against its reverse voltage, per finger and corner, from 0 to 2.0 V. The
junctions and any load capacitor use them, and the gates of working devices use Meyer's fractions
on the fitted model. A capacitor referenced to `vss` sees the output voltage and one referenced
to `vdd` sees VDD minus it, so a capacitance that moves with VDD enters the pushing prediction.

The period jitter adds three parts in power. Each node's white noise, 4 kT (gamma_n gm_pair +
gamma_n,p (gm_diode + gm_gated)) at the crossing, is integrated into C_L over one stage delay and
read at the slope of a sine of amplitude Vsw/2, both outputs against twice the slope, over the
2N transitions of a period (2.4 ps per transition at tt 27 °C). Each tail's own noise moves its
stage's delay as it moves Iss (2.9 ps per transition). The reference, scaled by the mirror
ratio, and the replica, through Vsw, reach every stage at once and are added over a whole period
(14.5 ps and 1.2 ps). The regulated reference's amplifier has no part of its own yet, and the
reference's part is the largest because its 32 fingers carry a third of a tail's current and the
mirror ratio of 3 multiplies its noise. The frequency spread adds the reference's mismatch (common to all stages) to the
tails' and the loads' (each stage's own, averaged over four) from A_VT and A_beta.

## The constants chosen at tt 27 °C

Two constants are chosen once at tt 27 °C, from the first written ring4 (pair 10 fingers per side
at L = 0.5 um, loads 8 + 8, four NMOS load capacitors, tails 64 fingers at L = 2 um) in
`benches/ring4_point.sp` at 140.1 uA. That run is kept as `tests/fixtures/ring4_point_first.txt`,
and `tests/size.test` derives both constants from it.

- k: the run gave 125.2 MHz where k = pi/4 (a linear four-stage ring at 45 degrees per stage)
  predicted 100 MHz, so k = 0.785 x 100 / 125.2 = 0.627.
- The crossing: the run crossed at 1.160 V with Vsw = 1.085 V, so the crossing lies 0.590 Vsw
  below VDD. Mid-swing would have put it 0.1 V higher and overstated the tail margin by as much.
  The static load equation can't place it, because with Vsw close to |VTP| the gated load is a
  current source over most of the swing.

## Sizing

The search starts from the best of four start designs and changes one size at a time through
its list of values (characterised lengths and whole fingers, pair fingers in multiples of four
so that its ABBA units stay common-centroid), three passes over all sizes. Each design is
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
at 17 mV; `make verify-pushing`, 2026-12-25). The design kept here runs at 0.25 mA.

`make size` took 196 s for 105 designs on 2026-12-25 (49.5 s for 79 designs before the bias loop
was part of every design), against a budget of one second. It is listed as `andelay:size_time`.

### Result per corner

Worst figures of `make size` over the ten corners, against the sizing limits: for each figure
the corner with the least margin (`size::worst`), and how many corners miss. The core current
counts at tt only, and the area is one estimate for all corners.

<!-- size table: generated by doc/ring4_size_table.tcl from build/size.txt -->

Run: make size on 2026-12-25, 105 designs tried in 150.4 s.

| figure | limit | worst | corner | corners that miss |
|---|---|---|---|---|
| f at the bottom of the range | at most 80.0 MHz | 76.2 MHz | fs 85 °C | 0 of 10 |
| f at the top of the range | at least 120.0 MHz | 125.6 MHz | sf 0 °C | 0 of 10 |
| tail margin at the top of the range, 1.8 V | at least 0.000 V | 0.208 V | ss 0 °C | 0 of 10 |
| tail margin at 1.62 V | at least 0.100 V | 0.096 V | ss 0 °C | 1 of 10 |
| pushing | at most 5.0 %/V | 6.0 %/V | sf 0 °C | 1 of 10 |
| jitter | at most 4.0 ps | 21.2 ps | fs 85 °C | 10 of 10 |
| bias loop overshoot, control current step | at most 25.0 % | 14.9 % | fs 85 °C | 0 of 10 |
| amplifier tail margin at 1.62 V | at least 0.100 V | 0.255 V | sf 0 °C | 0 of 10 |
| core current at 100 MHz (tt) | at most 0.800 mA | 0.247 mA | tt 0 °C | 0 of 2 |
| area estimate | at most 10000 um^2 | 9982 um^2 | all | 0 of 1 |

<!-- end of size table -->

### Why jitter misses

With the plain mirror of the first sizing, the tail current rose with VDD through the tails'
output conductance, and more current bought less jitter only at the cost of pushing and headroom
at ss 0 °C. The regulated reference removes the first of those (`doc/bias_cell.md`): the
predicted pushing is now 6.0 %/V at worst (sf 0 °C), against 19.1 %/V before. What remains binds
is the tail's margin at 1.62 V. The crossing hangs from VDD, and with |VTP| near 1 V the swing
can't fall much below 1 V, so at 1.62 V the pair's gate-source voltage takes most of what is left
above the tail. More current needs more of it. Under the hand model the search finds no design
with more current inside the 0.1 V margin at ss 0 °C, and the jitter equation, whose parts are
known to be off (review finding 17), puts the kept design at 16.7 to 21.2 ps. The predicted
misses, the headroom shortfall and the sizing time are listed in `signoff/pending` with their
figures.

## Faults of the hand-sized cell

- **Pushing from load capacitors on `vss`.** The hand-sized cell hung its NMOS capacitors from
  the outputs to `vss`, and they left strong inversion as VDD fell (-11 %/V at tt 27 °C). The
  equations now take every capacitor at its own voltage, and the search chose no load capacitor
  at all: the pair's gate (L = 1 um) and the loads carry the delay. The pushing that remains
  comes from the tail, as above.
- **Headroom.** The equations work at the crossing of the running ring, not at the static
  balanced point. At 1.62 V the tail keeps 0.097 V above Vds,sat at ss 0 °C and at least 0.1 V
  elsewhere. The margin is tight, as expected, and 3 mV short at ss 0 °C.

## One point against simulation

`make point` runs `netlist/ring4.spice` with 20 fF on `outp` and `outn` at tt 27 °C and the
control current predicted for 100 MHz (`benches/ring4_point.sp`, 240 ns, frequency over rising
crossings 10 to 20 of `outp - outn`, supply current averaged over the same periods).

| figure | predicted | ngspice | error | limit |
|---|---|---|---|---|
| frequency | 100.0 MHz | 105.5 MHz | +5.5 % | 15 % |
| core current | 0.556 mA | 0.566 mA | +1.8 % | 15 % |
| crossing | 1.179 V | 1.149 V | -2.5 % | shown |
| tail node at the crossing | 0.366 V | 0.331 V (least over the periods) | -9.7 % | shown |

The run (2026-12-25) took 144.9 s on one core while other runs shared the machine. This design
runs 5.5 % fast at tt 27 °C. The ring sized before the regulated reference ran 18.6 % fast with the same k
(commit 9cb6c85), so k still depends on the design, which the delay equation of the next step
removes.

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
printed beside the branch sum of the four tails, both replicas and the amplifier, 0.1854 mA
against 0.1854 mA.

The run of 2026-12-25 on the committed sizes (40 ngspice runs, 310 s of wall time on 8 workers
shared with other runs) gave these errors, simulated over predicted less one, across the ten
corners:

| figure | error over the corners | limit | corners that miss |
|---|---|---|---|
| frequency at the predicted current for 100 MHz | +10.8 to +19.8 % | 15 % | 5 |
| frequency at the bottom of the range | +14.3 to +25.9 % | 15 % | 9 |
| frequency at the top of the range | +5.1 to +16.6 % | 15 % | 3 |
| control current found for 100 MHz | -20.0 to -12.5 % | 15 % | 5 |
| core current at 100 MHz | -17.6 to -10.7 % | 15 % | 5 |
| final search error | within 0.5 % | 0.5 % | 0 |

The ring runs faster than predicted at every corner, most at 0 °C, so the current for 100 MHz
and the core current come out low by as much; the core current at a given control current is
right within 3 % (`make point`). Held as schematic figures against the specification, `f_high`
and `core_current` pass at every corner where they apply (at least 144.4 MHz at the top of the
range, at most 0.206 mA), and `f_low` misses at five corners (80.6 to 88.3 MHz at the bottom of
the range), because the range was placed from the low predictions. Every miss is a row of
`signoff/pending` (`andelay:verify_<figure>_<corner>`).

Before this design, a search that traded the tail's margin against jitter had chosen a 0.58 mA
design with one nfet capacitor per side, which ran within 15 % of the prediction at nine corners
(make verify, 2026-12-25) but stopped at 1.62 V. The error of k follows the design, which is why
the delay equation is reworked next.

### Pushing

Pushing by the specification holds the control current for 100 MHz at 1.8 V and steps VDD from
1.62 to 1.98 V in 0.09 V steps of 50 periods each, in one transient per corner, with each step's
frequency from its last 40 periods. That is about 250 s of ngspice per corner, so it runs outside
CI with `make verify-pushing`. With the regulated reference (run of 2026-12-25, 50 ngspice runs,
399 s of wall time on 8 workers) the ring pushed:

| corner | tt 0 | tt 85 | ss 0 | ss 85 | ff 0 | ff 85 | fs 0 | fs 85 | sf 0 | sf 85 |
|---|---|---|---|---|---|---|---|---|---|---|
| %/V | 6.41 | 8.05 | 6.20 | 7.90 | 6.66 | 8.18 | 8.22 | 8.89 | 5.61 | 6.83 |

Six corners meet the 8 %/V row and four miss by up to 0.9 %/V, each a row
`andelay:verify_pushing_<corner>`. The plain mirror of the first sizing pushed 14.9 to 20.6 %/V
(commit 9cb6c85). What is left is mostly the pair's body effect, which review finding 14 puts at
about 12 %/V with ideal tails, and which the isolated pair of the next step removes. The
equations predict -6.0 to +2.1 %/V, because the delay equation carries neither the body effect
nor the pair's overdrive; that miss is listed as `andelay:verify_pushing_prediction`.

### The crossings

`tclsh benches/crossings.tcl` (after `make verify`, outside CI) runs the shortest bench at the
control current found for 100 MHz at 1.8 V, at the supply of each crossing:

| corner | VDD (V) | control current (uA) | f (MHz) | swing of 2 Vsw (V) | tail node (V) | Vds,sat (V) | margin (V) |
|---|---|---|---|---|---|---|---|
| ss 0 °C | 1.62 | 13.15 | 98.84 | 2.206 of 2.213 | 0.246 | 0.066 | 0.180 |
| ff 85 °C | 1.62 | 11.35 | 98.48 | 1.785 of 1.804 | 0.399 | 0.077 | 0.322 |
| ff 0 °C | 1.98 | 12.49 | 101.24 | 2.100 of 2.118 | 0.592 | 0.062 | 0.530 |
| sf 0 °C | 1.62 | 13.65 | 99.67 | 2.279 of 2.298 | 0.220 | 0.066 | 0.154 |
| sf 85 °C | 1.62 | 12.64 | 98.85 | 1.976 of 1.991 | 0.330 | 0.081 | 0.249 |
| fs 0 °C | 1.62 | 12.02 | 98.22 | 2.028 of 2.040 | 0.309 | 0.063 | 0.246 |
| fs 85 °C | 1.62 | 10.84 | 98.09 | 1.704 of 1.732 | 0.418 | 0.077 | 0.341 |

Every block keeps oscillating at full swing, and the tail keeps at least 0.15 V over the kit's own
`vdsat` at every crossing (run of 2026-12-25 on the committed sizes with the regulated reference,
7 runs, 26 s). The equations predicted 0.096 V at ss 0 °C and 1.62 V, so the margin is larger in
simulation than predicted; the row `andelay:headroom_1v62` stays open on the prediction, because
sizing is judged on its own figures.

### What the design costs in simulation

`make size` runs no simulation: it judged 105 designs from the equations in 196 s of one Tcl
process on 2026-12-25, after the characterisation (22 corner runs and 2 mismatch runs) and the
gate (11 level runs and 22 grid runs) that it stands on. `make verify` then ran 40 ngspice
processes of the whole ring, so the sized ring cost 40 ring simulations to check at ten corners.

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
a design in a few minutes, but, as the verification shows, their frequency is 11 to 20 % low on
this design, which the brute force does not suffer from.

## Layout

`mag/delay_cell.tcl` reads `data/size/ring4.csv` and draws every row from it, so `make layout`
redraws the cell after `make size`. The sized cell is 18.7 x 14.58 um. `signoff run
signoff/delay_cell.toml` checks DRC, LVS, extraction, the rebuilt files and the stage gain.
