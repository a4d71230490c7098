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
| `tail` | inout | common source of the pair, to a tail-mirror output |
| `vbp` | in | load bias from the replica in the bias cell |
| `hold` | in | high pulls `outp` to `vss` (stage 1 only, tied to `vss` elsewhere) |
| `hold_b` | in | low pulls `outn` to `vdd` (stage 1 only, tied to `vdd` elsewhere) |
| `vdd`, `vss` | supply | 1.8 V and ground, also the n-well and substrate |

## Devices

Every device is a whole unit finger, repeated as separate instances in `netlist/delay_cell.spice`.

| devices | type | finger W/L (um) | fingers | connection |
|---|---|---|---|---|
| pair | nfet_01v8 | 2 / 0.25 | 4 + 4 | AA BB BB AA, sources on `tail` |
| diode loads | pfet_01v8 | 3 / 0.35 | 4 + 4 | gate and drain on the output |
| gated loads | pfet_01v8 | 3 / 0.35 | 4 + 4 | gate on `vbp` |
| load capacitors | nfet_01v8 | 2 / 1 | 8 + 8 | gate on the output, source and drain on `vss` |
| hold pull-down | nfet_01v8 | 2 / 1 | 1 + 1 | `outp` to `vss` gated by `hold`, twin on `outn` gated by `vss` |
| hold pull-up | pfet_01v8 | 3 / 0.35 | 1 + 1 | `outn` to `vdd` gated by `hold_b`, twin on `outp` gated by `vdd` |
| dummies | nfet_01v8 | 2 / 0.25 | 2 | ends of the pair row, all terminals on `tail` and `vss` |

The capacitors stay close to full inversion over most of the swing (13.9 fF per finger at 0.8 V
against 15.2 fF at 1.5 V), because the output never falls below `vbp` (0.64 V at tt 27 °C). They are the same unit
finger the tool characterises, so the hand model already knows their capacitance. Each hold
device has an idle twin on the other output, so both outputs carry the same junction and
overlap load, and the hold fingers stand at the ends of the capacitor and load rows in place of
dummies.

## Hand sizing

The budget is 0.8 mA at tt for four stages, the replica and the reference. With the replica
and the reference each near a quarter of one tail, the total is about 4.5 Iss, so Iss must stay
under 178 uA at 100 MHz. We sized for 140 uA and let the control current bring the ring to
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
is t_d = k C_L Vsw / Iss and the frequency is f = 1 / (2 N t_d) with N = 4. We chose k once at
tt 27 °C from the schematic ring with ideal tails (`benches/ring_trial.sp`), which ran at
107.8 MHz with 140 uA (`make trials`, `tt_27c iss=140u`). That gives t_d = 1.160 ns and
k = 0.90. With this k, 100 MHz needs about 130 uA per stage, and the core current is near
4 x 130 + 65 = 585 uA against the 0.8 mA limit.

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

The `stage` testbench feeds each input from the opposite output through a large inductor, so the
cell settles where input and output levels agree, and then measures the low-frequency
differential gain. At that point the gated load is saturated and the diode load carries only the
few microamps that the gated one does not, so it sits below threshold. The gain is
gm_pair / (gds_pair + gm_diode + gds_diode + gds_gated) per side, about 14.7 at tt 27 °C from
`bin/andelay stage-gain`, against 14.66 from the testbench. The tcltest case `stage-gain-hand`
holds the two within 5 %. A four-stage ring needs more than sqrt(2), and the limit is 1.5.

Note that the balanced point is low. The outputs settle near VDD - |VTP| (0.91 V at tt 27 °C),
so the tail node of the bench sits near 0.09 V with an ideal tail source. In the running ring the
outputs cross higher, but headroom for the tail mirror at ss 0 °C and 1.62 V is still the open
item `andelay:headroom_1v62`, to be settled by the sizing step. Sizing there will re-derive these
sizes from the fitted model, and a redraw of the cell is expected.

## Start-up hold

A noiseless ring started from its DC point has no reason to leave it. The bias cell will hold
stage 1 apart until the tail current has settled and then release it. While `hold` is high and
`hold_b` low, stage 1's `outp` is pulled to `vss` and its `outn` to `vdd`.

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

`mag/delay_cell.tcl` draws the cell layer by layer with the helpers in `mag/draw.tcl`, and
`mag/delay_cell.mag` is its output (CI redraws it and compares the two). The cell is
24.00 x 14.58 um (349.9 um2). From the bottom up it holds the `vss` rail in met1 over a p-tap
strip, the capacitor row with the hold device and its twin at the ends, the met1 tracks for the
outputs and inputs between `vss` shields, the input pair between its dummies, and the load row
in its n-well with the pull-up hold and its twin at the ends, under an n-tap strip and the
`vdd` rail.

| row | order |
|---|---|
| capacitors | outp, hold, caps P N N P P N N P N P P N N P P N, twin, outn |
| pair | dummy A A B B B B A A dummy |
| loads | outp, twin, Dp Gp Gn Dn Dn Gn Gp Dp, hold, outn |

| port | layer | place |
|---|---|---|
| `inp`, `inn` | met2 | left edge, y 5.19 to 5.45 and 5.64 to 5.90 um |
| `outp`, `outn` | met2 | right edge, y 3.84 to 4.10 and 4.29 to 4.55 um |
| `tail` | met2 | vertical at x 12.0 um, down to the bottom edge |
| `vbp` | met2 | vertical at x 12.0 um, up to the top edge |
| `hold` | met2 | vertical at x 1.12 um, down to the bottom edge |
| `hold_b` | met2 | vertical at x 17.36 um, up to the top edge |
| `vss`, `vdd` | met1 | full-width rails along the bottom and top edges |

The rails run the full width at the same height on both sides, and the n-well and taps stay
inside the side edges, so cells can be tiled side by side. The outp and outn trunks are mirrored
about the centre. In the extracted netlist of the signoff run the wiring adds 20.8 fF to `outp`
and 21.3 fF to `outn`, which the sizing step will count in C_L.
