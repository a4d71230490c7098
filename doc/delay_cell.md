# Delay cell

`delay_cell` is one stage of `ring4`. An NMOS pair steers the tail current between two
symmetric loads, and each load is a diode-connected PMOS beside a PMOS gated by `vbp`. When one
side takes the whole tail current, both of its load devices carry half of it at the same
source-gate voltage, so that output sits exactly at `vbp`. The single-ended swing is therefore
Vsw = VDD - Vbp = |VTP| + sqrt(Iss/beta_p), with beta_p of one load device. A bank of NMOS
capacitors on each output sets the stage delay, and a pair of hold devices lets the bias cell
start the ring from an unbalanced state.

## Ports

| port | direction | use |
|---|---|---|
| `inp`, `inn` | in | differential input, from the previous stage |
| `outp`, `outn` | out | differential output, `outp` rises with `inp` |
| `tail` | inout | common source of the pair and its own p-well, to a tail-mirror output |
| `vbp` | in | load bias from the replica in the bias cell |
| `hold` | in | high pulls `outp` to `vss` (stages 1 and 2, tied to `vss` in stages 3 and 4) |
| `hold_b` | in | low pulls `outn` to `vdd` (stages 1 and 2, tied to `vdd` in stages 3 and 4) |
| `vdd`, `vss` | supply | 1.8 V and ground, also the n-well, the deep n-well and the substrate |

## Devices

Every device is a whole unit finger, repeated as separate instances in `netlist/delay_cell.spice`,
which `bin/andelay size` writes from the sizes in `data/size/ring4.csv` (`doc/ring4.md`).

| devices | type | finger W/L (um) | fingers | connection |
|---|---|---|---|---|
| pair | nfet_01v8 | 2 / 1 | 8 + 8 | ABBA units of two fingers, sources and bulk on `tail` |
| diode loads | pfet_01v8 | 3 / 0.35 | 8 + 8 | gate and drain on the output |
| gated loads | pfet_01v8 | 3 / 0.35 | 8 + 8 | gate on `vbp` |
| hold pull-down | nfet_01v8 | 2 / 1 | 1 + 1 | `outp` to `vss` gated by `hold`, twin on `outn` gated by `vss` |
| hold pull-up | pfet_01v8 | 3 / 0.35 | 1 + 1 | `outn` to `vdd` gated by `hold_b`, twin on `outp` gated by `vdd` |
| dummies | nfet_01v8 | 2 / 1 | 2 | ends of the pair row, gate on `vss`, drain, source and bulk on `tail` |

Sizing chose no load capacitors. The hand-sized cell below had sixteen NMOS capacitors on `vss`,
which pushed the frequency as VDD moved, and the sized cell takes its delay from the next pair's
gate and the loads. Each hold device has an idle twin on the other output, so both outputs carry
the same junction and overlap load.

## Hand sizing

This section records the first cell, sized by hand before `make size` existed. Its netlist is
kept as `benches/trial_cell.spice` for the trial benches (`make trials`). The budget is 0.8 mA at tt for four stages, the replica and the reference. With the replica
and the reference each near a quarter of one tail, the total is about 4.5 Iss, so Iss must stay
under 178 uA at 100 MHz. The hand sizing took 140 uA and left the control current to bring the ring to
100 MHz. The kit's numbers come from one `.op` of single devices at tt 27 °C
(`benches/kit_op.sp`, run by `make trials`, output in `build/trials/kit_op.txt`).

| quantity | value | source |
|---|---|---|
| Vsw at Iss/2 in one load device | 1.164 V | kit_op `vsw` |
| |VTP| of a load finger | 0.942 V | kit_op `vth_load` |
| VGS of a pair side at 70 uA | 0.789 V | kit_op `vgs_pair` |
| gm of a pair side at 70 uA | 0.914 mS | kit_op `gm_pair` |
| load capacitor finger at 1.5 V and 0.8 V | 15.2 fF and 13.9 fF | kit_op `cgg_cap_high`, `cgg_cap_low` |
| diode load gate, four fingers | 23.7 fF | kit_op `cgg_load` |
| next pair gate, four fingers | 10.5 fF | kit_op `cgg_pair` |
| junctions of both loads, the pair and the hold device | about 5 fF | kit_op `cdb_load`, `cdb_pair` |

The load per output is C_L = 8 x 14.5 + 23.7 + 10.5 + 5 = 155 fF before wiring. The stage delay
is t_d = k C_L Vsw / Iss and the frequency is f = 1 / (2 N t_d) with N = 4. For this hand sizing k
was chosen once at tt 27 °C from the schematic ring with ideal tails (`benches/ring_trial.sp`), which ran at
107.8 MHz with 140 uA (`make trials`, `tt_27c iss=140u`). That gives t_d = 1.160 ns and
k = 0.90. With this k, 100 MHz needs about 130 uA per stage, and the core current is near
4 x 130 + 65 = 585 uA against the 0.8 mA limit. The tool's equations no longer use k: they
integrate the stage's transition (`doc/ring4.md`).

| trial (`make trials`) | Iss | frequency | differential swing |
|---|---|---|---|
| tt 27 °C | 80 uA | 64.6 MHz | 1.10 V |
| tt 27 °C | 140 uA | 107.8 MHz | 1.16 V |
| tt 27 °C | 250 uA | 181.9 MHz | 1.25 V |
| ss 0 °C | 170 uA | 122.4 MHz | 1.26 V |

The range from 80 to 120 MHz therefore sits well inside what the tail current can reach. The
differential swing in the table is the peak of `outp - outn`, which equals Vsw. The trial
measures the frequency from the rising zero crossings of `outp - outn` and again from one
single-ended output of stage 2, and the tcltest case `trial-frequency` holds the two within
0.5 %.

## Gain at the balanced point

The `stage` testbench (written by `bin/andelay size` with the tail current for 100 MHz at tt
27 °C and the replica of the sized load) feeds each input from the opposite output through a
large inductor, so the cell settles where input and output levels agree, and then measures the
low-frequency differential gain. At that point the gated load is saturated and the diode load
carries only the few microamps that the gated one does not, so it sits below threshold. The
gain is gm_pair / (gds_pair + gm_diode + gds_diode + gds_gated) per side, 14.3 at tt 27 °C from
`bin/andelay stage-gain` on the sizes of 2026-12-26. The tcltest case `stage-gain-hand` holds it within 5 % of the
testbench. A four-stage ring needs more than sqrt(2), and the limit is 1.5.

Note that the balanced point is low. The outputs settle near VDD - |VTP|, well below the
crossing of the running ring, which the sizing equations use (`doc/ring4.md`).

## The pair's own p-well

The pair and its two dummies sit in a p-well of their own over a deep n-well, and that p-well is
tapped to `tail`. The pair's source and bulk are then one node, so its threshold no longer rises
with the tail node, which follows VDD. With the bulk on `vss` the body effect alone pushed the
ring by about 12 %/V (review finding 14). Every stage has its own well, because every stage has
its own tail.

The deep n-well is held at `vdd` through an n-well ring. The load row's n-well covers the deep
n-well's top edge, and a strip under the pair row and a column on each side close the ring, with
n-taps along the strip and the columns. The ring overlaps the deep n-well's edge by 1.03 um inside
and 0.4 um outside (nwell.5a). Every n-diffusion in the isolated well must lie within 15 um of a
tap (LU.2.1), so a pair row longer than about 27 um gets butted p-taps in its source gaps, in
mirrored pairs so that both sides keep their centroid. The committed row needs none.

![delay cell layout](delay_cell_layout.png)

The picture is drawn by `$PYTHON_EXE doc/delay_cell_layout.py` from `build/gds/delay_cell.gds`
(after `make layout gds`), with the deep n-well in blue and the n-well outlined in green.

| item | at the committed sizes (pair of 4 + 4 fingers, L = 1 um, loads 4 + 4 a side) |
|---|---|
| isolated p-well | 15.06 x 2.69 um, 40.5 um^2, perimeter 35.5 um |
| cell | 19.2 x 14.58 um, 279.9 um^2 |

`bin/andelay size` draws the same outline in its area estimate (`cell_area` in
`lib/andelay/size.tcl`), so the ring's estimate counts the well as drawn: 9740 um^2 against the
10000 um^2 limit (`make search`, 2026-12-26). On the sizes before the resize (pair of 8 + 8, loads
8 + 8) the cell was 29.5 x 14.58 um, 430.1 um^2.

The p-well's junction to the deep n-well sits between `tail` and `vdd`. The kit's junction model
gives 0.26 fF/um^2 at 1.3 V and 0.37 fF/um of perimeter (`data/fits/cv_well.csv`, from `make
fits`), and the equations carry it on the tail node at the node's own voltage (38.5 fF for the
well of the sizes before the resize at tt 27 °C and 1.3 V of reverse bias). Magic extracts only
the area part, at 120 aF/um^2 (8.66 fF from `tail` to `vdd` for that well in `signoff run
signoff/delay_cell.toml`). The predicted frequency barely depends on it: a fifth of the
model's value moves it by under 0.5 % (`tests/well.test`, `well-tail-insensitive`). The schematic
netlists carry no well junction, because the kit's diode stopped the ring's transients (review
row E2).

Two cells placed edge to edge would put their deep n-wells 2.14 um apart, where dnwell.3 asks for
6.3 um, so the ring tiler will have to merge the deep n-wells and their ring across the joint or
space the cells apart.

## Start-up hold

A noiseless ring started from its DC point has no reason to leave it. The bias cell will hold
stages 1 and 2 apart until the tail current has settled and then release them. While `hold` is
high and `hold_b` low, each held stage's `outp` is pulled to `vss` and its `outn` to `vdd`.
Stage 2 takes stage 1's outputs uncrossed, so the two held stages agree with the pattern the
running ring passes along.

Two stages are held because the common mode goes round four inverting stages, a loop with
positive gain, and at a low supply it has a second DC state. The symmetric loads put a stage's
low output near VDD - |VTP|, which at sf 0 °C and 1.62 V lies under what the next pair needs to
carry its tail current, so stages 1 and 3 can conduct with both outputs near 0.65 V while stages
2 and 4 starve with both outputs at VDD. A hold on stage 1 alone cannot leave that state, because
a starved stage 4 drives both of stage 1's gates to VDD and the pair ties stage 1's outputs
together through the tail. With stage 2 held too, stage 3's inputs sit at `vss` and VDD, so its
pair conducts and steers its whole tail current, and stage 4 follows.

The first drawing pulled only `outp` down. With the tails running, the loop steers stage 1's
tail current into `outn` at the same time, so both outputs sit low and the hold makes a
common-mode step rather than a differential one. The trial with mirror tails
(`benches/hold_trial.sp`, enable at 20 ns, release at 60 ns, 170 uA) shows it at every corner.

| hold (`make trials`) | stage 1 held at | start after release |
|---|---|---|
| `outp` down only (`pull_up=0`) | -0.03 to -0.08 V | 5.2 to 28.4 ns, and never at sf 0 °C |
| `outp` down and `outn` up (`pull_up=1`) | -0.81 to -1.03 V | 2.2 to 2.5 ns at all ten corners |

With no hold at all (`ring_trial`, `hold_high=0`) ngspice left the balanced point through its
own residue and reached 0.9 Vsw after 11.2 ns, which no design should rest on. The tcltest file
`tests/hold.test` keeps both cases, the dead one-sided hold at sf 0 °C among them.

## Layout

`mag/delay_cell.tcl` reads `data/size/ring4.csv` and draws the cell layer by layer with the
helpers in `mag/draw.tcl`. `mag/delay_cell.mag` is its output, and CI redraws it and compares the
two. The sized cell of 2026-12-26 (`make search` with the vbp filter) is 19.2 x 14.58 um,
279.9 um^2 (the outline of `cell_area`; `signoff run signoff/delay_cell.toml` prints the drawn
area). From the bottom up it holds the
`vss` rail in met1 over a p-tap strip, the capacitor row (now only the hold device and its twin),
the met1 tracks for the outputs and inputs between `vss` shields, the input pair in ABBA units
between its dummies in its own p-well with p-tap blocks on `tail` at the row's ends, and the load
row in its n-well in blocks of four with the pull-up hold and its twin at the ends, under an
n-tap strip and the `vdd` rail. A met1 strap at the left edge ties the three `vss` shields to
the rail. The script stops with a message on a missing or garbled
sizes table, on an odd pair or load count, and on PMOS load capacitors, which would need a row
of their own.

| port | layer | place |
|---|---|---|
| `inp`, `inn` | met2 | left edge |
| `outp`, `outn` | met2 | right edge |
| `tail`, `vbp` | met2 | vertical at the centre, to the bottom and top edges |
| `hold`, `hold_b` | met2 | vertical, to the bottom and top edges, where the rows put them |
| `vss`, `vdd` | met1 | full-width rails along the bottom and top edges |

The rails run the full width at the same height on both sides, and the wells and taps stay
inside the side edges, but the deep n-wells of two cells side by side would be too close (see the
pair's own p-well above). The pin positions move with the
sizes, so the ring tiler will have to read them from the layout. The wiring on `outp` and
`outn` differs by a few fF, because the output track next to the pair faces a `vss` shield on
one side and its own gate track on the other. A fourth shield would balance them and has not
been drawn.
