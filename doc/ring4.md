# ring4

`ring4` is a four-stage differential ring oscillator for a 100 MHz clock. Each stage is a
`delay_cell`: an NMOS pair whose tail current is steered between two symmetric PMOS loads. One
control current `ictl` sets every tail through the tail mirror, and a replica of one load in
the bias cell sets `vbp`, which places the low level of the swing. The closing wires from stage 4
to stage 1 are crossed, and `outp` and `outn` are the outputs of stage 4. `bin/andelay size`
chooses every size from the fit tables, writes the netlists and predicts frequency, current,
pushing, tail margin and period jitter at every corner.

## Blocks and ports

| netlist | contents | ports |
|---|---|---|
| `netlist/delay_cell.spice` | pair with two dummies, diode and gated loads, hold devices with idle twins | `inp inn outp outn tail vbp hold hold_b vdd vss` |
| `netlist/tail_mirror.spice` | the reference diode, one tail per stage, the replica's tail (half a stage) and two dummies, all on `vbn` | `vbn tail1 tail2 tail3 tail4 trep vss` |
| `netlist/bias_cell.spice` | the replica load (one side's fingers, all diode-connected) | `vbp vdd` |
| `netlist/ring4.spice` | four stages, the mirror and the replica | `vdd vss ictl hold hold_b outp outn` |

All four are written by `bin/andelay size` and repeat every finger as its own instance. The
control current flows into `vbn`, the drain and gate of the reference diode. Enable and the
start-up hold stay in the bench until the bias cell of step 7 drives `hold` and `hold_b`.

## Sizes

The committed sizes are in `data/size/ring4.csv` and the predictions per corner in
`data/size/prediction.csv`. Both come from `make size` on the committed fits.

| device | type | finger W/L (um) | fingers |
|---|---|---|---|
| pair | nfet_01v8 | 2 / 1 | 4 per side, 2 dummies |
| diode and gated loads | pfet_01v8 | 3 / 0.35 | 6 + 6 per side |
| load capacitors | | | none |
| tail, per stage | nfet_01v8 | 2 / 2 | 96 |
| reference diode | nfet_01v8 | 2 / 2 | 64 |
| replica tail and load | nfet_01v8, pfet_01v8 | 2 / 2, 3 / 0.35 | 48, 6 |

The datasheet control range is 21.2 to 52.3 uA. It reaches 5 % below the least control current
for 80 MHz and 5 % above the greatest for 120 MHz over the ten corners, with the 20 fF load on
`outp` and `outn`. The area estimate is 9646 um^2 against 10 000 um^2 (each finger with its
source and drain share and spacing, doubled for wiring and wells, and a 2 um guard ring).

## Equations

Everything comes from the fit and C-V tables through the hand model (`lib/andelay/equations.tcl`).
The numbers below are at tt 27 °C and 100 MHz.

| quantity | equation | tt 27 °C |
|---|---|---|
| reference | `vgs_ref` where the 64 reference fingers carry `ictl` | 36.0 uA, 0.601 V |
| replica | Vsw where 6 diode-connected load fingers carry the replica tail (48 fingers at `vgs_ref`, drain at `vbp`) | 27.5 uA, Vsw 1.028 V, `vbp` 0.772 V |
| crossing | Vx = VDD - 0.590 Vsw | 1.194 V |
| tail node | where the pair (gate and drain at Vx, source on the tail) carries Iss/2 | 0.370 V |
| Iss | the tail's 96 fingers at `vgs_ref` with their drain on the tail node | 52.8 uA |
| tail Vds,sat | smoothed overdrive over the triode factor | 0.058 V |
| C_L | sum of the parts below, each averaged over the swing as charge over voltage | 97.4 fF |
| t_d, f | t_d = k C_L Vsw / Iss with k = 0.627, f = 1 / (2 (3 t_d + t_d with 20 fF more)) | 1.19 ns, 100.0 MHz |
| core current | 4 Iss + replica + `ictl` | 0.275 mA |
| pushing | `ictl` held, VDD in 0.09 V steps from 1.62 to 1.98 V, largest step per volt over f at 1.8 V | 10.9 %/V |
| jitter | below | 13.7 ps |
| phase noise | -L(1 MHz) = -10 log10(f^3 sigma^2 / (1 MHz)^2) | 97.3 dB |
| frequency spread | below | 0.52 % |

C_L per output at tt 27 °C, in fF: the next pair's gate 36.0, the diode and gated loads' gates
29.4, load junctions 16.8, the Miller-doubled Cgd of both pairs 6.0, pair junctions 3.4, hold
devices 2.9 and wiring 3.0 (an estimate until the ring is extracted). The 20 fF datasheet load
sits on stage 4 only. The C-V tables (`data/fits/cv_*.csv`) hold cgg at Vds = 0 against the gate
and the drain junction against its reverse voltage, per finger and corner, from 0 to 2.0 V. The
junctions and any load capacitor use them, and the gates of working devices use Meyer's fractions
on the fitted model. A capacitor referenced to `vss` sees the output voltage and one referenced
to `vdd` sees VDD minus it, so a capacitance that moves with VDD enters the pushing prediction.

The period jitter adds three parts in power. Each node's white noise, 4 kT (gamma_n gm_pair +
gamma_n,p (gm_diode + gm_gated)) at the crossing, is integrated into C_L over one stage delay and
read at the slope of a sine of amplitude Vsw/2, both outputs against twice the slope, over the
2N transitions of a period (2.2 ps per transition). Each tail's own noise moves its stage's
delay as it moves Iss (2.7 ps per transition). The reference, scaled by the mirror ratio, and
the replica, through Vsw, reach every stage at once and are added over a whole period (9.6 ps
and 1.0 ps). The frequency spread adds the reference's mismatch (common to all stages) to the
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
mean, and the current at tt and the area are hard bounds. Before a design is kept, the gate is
asked about every device and region it uses at all ten corners (the pair at the crossing, the
diode and gated loads, the replica load, the tail and the reference), and a refusal drops it.
If the chosen design is refused, nothing is written. The winner is then worked out at all ten
corners, and the control range follows.

`make size` on this machine took 49.5 s for 79 designs in the run of the sizing commit and
31.7 s in the run of 2026-12-25 named under the table below, against a budget of one second. It
is listed as `andelay:size_time`.

### Result per corner

Worst figures of `make size` over the ten corners, against the sizing limits: for each figure
the corner with the least margin (`size::worst`), and how many corners miss. The core current
counts at tt only, and the area is one estimate for all corners.

<!-- size table: generated by doc/ring4_size_table.tcl from build/size.txt -->

Run: make size on 2026-12-25, 79 designs tried in 31.7 s.

| figure | limit | worst | corner | corners that miss |
|---|---|---|---|---|
| f at the bottom of the range | at most 80.0 MHz | 76.4 MHz | fs 85 °C | 0 of 10 |
| f at the top of the range | at least 120.0 MHz | 125.3 MHz | sf 0 °C | 0 of 10 |
| tail margin at the top of the range, 1.8 V | at least 0.000 V | 0.204 V | ss 0 °C | 0 of 10 |
| tail margin at 1.62 V | at least 0.100 V | 0.097 V | ss 0 °C | 1 of 10 |
| pushing | at most 5.0 %/V | 19.1 %/V | ss 0 °C | 10 of 10 |
| jitter | at most 4.0 ps | 16.2 ps | fs 85 °C | 10 of 10 |
| core current at 100 MHz (tt) | at most 0.800 mA | 0.289 mA | tt 0 °C | 0 of 2 |
| area estimate | at most 10000 um^2 | 9646 um^2 | all | 0 of 1 |

<!-- end of size table -->

### Why pushing and jitter miss together

The tail node follows the crossing, which hangs from VDD, so at 1.62 V the tail sits close to
its knee. The kit's nfet has a large output conductance there (ngspice gives about 5 % more
current per 0.1 V of Vds for L = 1 um at Vgs = 0.75 V, which the fitted eta and lambda follow),
so Iss rises with VDD. More current lowers the jitter but pushes the tail further into its knee
at ss 0 °C: a design with a 0.8 mA core (pair 16 fingers per side, tails of 128 fingers)
predicts 6.9 to 8.6 ps, but 25 %/V at ss 0 °C, a tail margin of 0.074 V and 14 110 um^2. With |VTP| near 1 V
the swing can't fall much below 1 V, the crossing stays near 1.0 V at 1.62 V, and the pair's
gate-source voltage takes most of it. The gate also forbids the nfet of L = 0.25 to 1 um in the
weak region at 0 °C, which rules out a wide pair near threshold. Under the hand model, no design
in the search space meets the pushing row of 8 %/V and the jitter row of 6 ps at every corner.
Both predicted misses, the headroom shortfall and the sizing time are listed in
`signoff/pending` with their figures.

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
| frequency | 100.0 MHz | 118.6 MHz | +18.6 % | 15 %, miss |
| core current | 0.275 mA | 0.280 mA | +2.0 % | 15 % |
| crossing | 1.194 V | 1.194 V | +0.0 % | shown |
| tail node at the crossing | 0.370 V | 0.416 V (least over the periods) | +12.2 % | shown |

The run took 122.9 s on one core. The frequency misses because k came from a ring whose load
was mostly NMOS capacitors, while this one is loaded by device gates and junctions, whose
averaged Meyer and C-V values overstate the charge the running ring moves. It is listed as
`andelay:point_frequency`. The whole check at every corner follows.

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
compared with the branch sum of 4 tails and the replica tail, 0.1968 mA against 0.1968 mA.

The last run (40 ngspice runs, 226 s of wall time on 8 workers) gave these errors, simulated
over predicted less one, across the ten corners:

| figure | error over the corners | limit | corners that miss |
|---|---|---|---|
| frequency at the predicted current for 100 MHz | +13.0 to +21.9 % | 15 % | 7 |
| frequency at the bottom of the range | +17.6 to +28.4 % | 15 % | 10 |
| frequency at the top of the range | +6.2 to +18.2 % | 15 % | 5 |
| control current found for 100 MHz | -22.1 to -14.8 % | 15 % | 9 |
| core current at 100 MHz | -19.7 to -13.2 % | 15 % | 7 |
| final search error | 0.0 to 0.2 % | 0.5 % | 0 |
| tail margin at 1.8 V | 0.29 to 0.48 V simulated | at least 0 V | 0 |

The ring runs 13 to 22 % faster than predicted at every corner, which is the one-point miss at
tt 27 °C seen at the other corners too, so the current for 100 MHz and the core current come out
low by as much. Held as schematic figures against the specification, `f_high` and `core_current`
pass at every corner where they apply, and `f_low` misses at five corners (80.1 to 91.0 MHz at
the bottom of the range), because the range was placed from the low predictions. Every miss is
a row of `signoff/pending` (`andelay:verify_<figure>_<corner>`). The run costs about 27
core-minutes against the 12 of the plan, listed as `andelay:verify_time`.

### Pushing

Pushing by the specification holds the control current for 100 MHz at 1.8 V and steps VDD from
1.62 to 1.98 V in 0.09 V steps of 50 periods each, in one transient per corner, with each step's
frequency from its last 40 periods. That is about 250 s of ngspice per corner, so it runs outside
CI with `make verify-pushing`. Its run at the ten corners (474 s of wall time on 8 workers) gave
14.9 to 20.6 %/V, worst at fs 0 °C, against 8 %/V. The prediction had 7.2 to 19.1 %/V, low at
the 85 °C corners. Each corner is a row `andelay:verify_pushing_<corner>`.

### The crossings

`tclsh benches/crossings.tcl` (after `make verify`, outside CI) runs the shortest bench at the
control current found for 100 MHz at 1.8 V, at the supply of each crossing:

| corner | VDD (V) | f (MHz) | swing of 2 Vsw (V) | tail node (V) | Vds,sat (V) | margin (V) |
|---|---|---|---|---|---|---|
| ss 0 °C | 1.62 | 96.95 | 2.165 of 2.169 | 0.241 | 0.068 | 0.174 |
| ff 85 °C | 1.62 | 97.08 | 1.731 of 1.755 | 0.398 | 0.079 | 0.319 |
| ff 0 °C | 1.98 | 103.28 | 2.065 of 2.077 | 0.581 | 0.065 | 0.516 |
| sf 0 °C | 1.62 | 97.71 | 2.248 of 2.249 | 0.221 | 0.068 | 0.153 |
| sf 85 °C | 1.62 | 97.41 | 1.926 of 1.935 | 0.332 | 0.083 | 0.249 |
| fs 0 °C | 1.62 | 96.56 | 1.982 of 1.998 | 0.301 | 0.065 | 0.236 |
| fs 85 °C | 1.62 | 96.96 | 1.649 of 1.675 | 0.412 | 0.079 | 0.334 |

Every block keeps oscillating at full swing, and the tail keeps at least 0.15 V over the kit's own
`vdsat` at every crossing (7 runs, 32 s). The equations predicted 0.097 V at ss 0 °C and 1.62 V,
so the margin is larger in simulation than predicted; the row `andelay:headroom_1v62` stays open
on the prediction, because sizing is judged on its own figures.

### What the design costs in simulation

`make size` runs no simulation: it judged 79 designs from the equations in 49.5 s of one Tcl
process, after the characterisation (22 corner runs and 2 mismatch runs) and the gate (11 level
runs and 22 grid runs) that it stands on. `make verify` then ran 40 ngspice processes of the
whole ring in 226 s on 8 workers, so the sized ring cost 40 ring simulations to check at ten
corners.

For comparison, `tclsh benches/brute_size.tcl` sizes by simulation alone at tt 27 °C: it keeps
the pair, tail and mirror of the sized ring, tries 4, 6 and 8 load fingers, bisects the control
current for 100 MHz in nine halvings of its logarithm with ngspice in the loop and then checks
the tail margin at 1.62 V. It ran right after, on the same machine:

| load fingers | control current (uA) | f of the last step (MHz) | core current (mA) | tail margin at 1.62 V (V) |
|---|---|---|---|---|
| 4 | 25.92 | 100.25 | 0.203 | 0.232 |
| 6 | 29.04 | 100.25 | 0.227 | 0.224 |
| 8 | 32.28 | 100.21 | 0.252 | 0.214 |

That took 30 ngspice runs of the ring and 345.9 s of wall time on 8 workers, for two variables
at one corner, without pushing or jitter. Sweeping the eight sizes of the search at ten corners
the same way would take thousands of ring runs, each about 40 s on one core. The equations find
a design in under a minute, but, as the verification shows, their frequency is 13 to 22 % low,
which the brute force does not suffer from.

## Layout

`mag/delay_cell.tcl` reads `data/size/ring4.csv` and draws every row from it, so `make layout`
redraws the cell after `make size`. The sized cell is 18.7 x 14.58 um. `signoff run
signoff/delay_cell.toml` checks DRC, LVS, extraction, the rebuilt files and the stage gain.
