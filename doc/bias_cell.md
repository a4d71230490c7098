# Bias cell

The bias cell sets `vbn`, the gate voltage of every tail, from the control current, and `vbp`, the
gate voltage of the gated loads. A plain diode reference sits at its own Vgs while the tails' drains
follow VDD through the crossing, so with a plain mirror the tail current rose about 11 %/V (review
finding 15). Here the control current flows into the drain of a reference transistor that is not
diode-connected, and an amplifier drives `vbn` until that drain sits at the tail node of a
half-stage replica. The reference then works at the tails' own Vds, and the tail current follows
the control current, not the supply. The same idea of an amplifier that forces a mirror's drain
voltage is the accurate active-feedback cascode mirror of "New High-Performance OTA Structures
Suitable for Continuous-Time OTA-C Filters" (section 3.1.2.1).

`bin/andelay size` writes the cell into `netlist/bias_cell.spice` from the sizes in
`data/size/ring4.csv`. Every device is a kit device (nfet_01v8, pfet_01v8, the MIM capacitor
sky130_fd_pr__cap_mim_m3_1 and the poly resistor sky130_fd_pr__res_xhigh_po_0p35).

| ports | meaning |
|---|---|
| `ictl` | control current in, into the reference's drain |
| `vbn` | tail gate voltage out, to `tail_mirror` |
| `vrep` | the vbp replica load's node, to the replica's tail in `tail_mirror` |
| `vbp` | gated-load gate voltage out, to every delay cell, through the filter |
| `vdd`, `vss` | supply |

| device | instances | terminals (d g s b) | role |
|---|---|---|---|
| `xmr` | reference_fingers, nfet W2 L2 | ictl vbn vss vss | reference |
| `xmhd`, `xmhg` | load_fingers / replica_divisor each, pfet | xh xh vdd vdd, xh vbp vdd vdd | replica's loads, one side |
| `xmha` | pair_fingers / replica_divisor, nfet | xh xh th vss | replica's pair half, gate on its drain |
| `xmht` | tail_fingers / (2 replica_divisor), nfet W2 L2 | th vbn vss vss | replica's tail |
| `xmap`, `xmam` | amp_fingers each, pfet L2, bulk on source | aa ictl as as, vbn th as as | amplifier input pair |
| `xmla`, `xmlb` | amp_load_fingers each, nfet L2 | aa aa vss vss, vbn aa vss vss | amplifier mirror load |
| `xmat` | amp_tail_fingers, pfet L2 | as pb vdd vdd | amplifier tail |
| `xmbn`, `xmbp` | amp_bias_fingers nfet, amp_tail_fingers pfet | pb vbn vss vss, pb pb vdd vdd | amplifier bias from `vbn` |
| `xms` | one nfet W2 L2 | vdd ictl vbn vss | start-up follower |
| `xcc` | MIM, cc_side x cc_side um | vbn ictl | compensation |
| `xmrl` | load_fingers, pfet | vrep vrep vdd vdd | vbp replica load, on the mirror's replica tail |
| `xrp` | one res_xhigh_po_0p35, filter_p_length long | vrep vbp (body vdd) | vbp filter resistor |
| `xcf` | MIM, filter_cap_side x filter_cap_side um | vbp vdd | vbp filter capacitor |

The half-stage replica carries half a tail's current through one side's loads and one pair half
whose gate is tied to its drain, so it sits where a stage sits at balance. Dividing every one of its
finger counts by `replica_divisor` keeps its voltages and saves current and area.

The compared nodes sit a few tenths of a volt above ground (see Measured), too low for an nfet
input pair, so the amplifier has a pfet pair in its own n-well on its common source. It is biased
from `vbn` through a leg that copies the control current into a pfet diode, so its current scales
with the ring's.

## The vbp filter

The replica load sets `vrep`, and `vbp` follows it through the filter's resistor, with the
filter's capacitor from `vbp` to `vdd`. At DC nothing flows in the resistor, so `vbp` equals
`vrep`. Above the filter's pole (0.39 MHz at tt 27 °C on the committed sizes) the replica's noise
and the reference's noise through the replica no longer reach the stages' gated loads, which is
why the filter is there ([ring4.md](ring4.md), The vbp filter and the other levers). Without a
resistor in the sizes, `vrep` and `vbp` are one net in `ring4`.

The half-stage replica's gated loads sit on `vrep`, ahead of the filter. With them on the
filtered `vbp` the loop waited for the filter: `make bias` gave a tail current that overshot its
step by 34 to 56 % at the ten corners against 4 to 7 % predicted, and the ring at sf 0 °C and
1.62 V took 21 periods to start after the release. On `vrep` they see the replica's own noise,
which the jitter equation carries in the half-stage replica's part.

## Start-up

With `vbn` at ground the reference is off, the control current lifts its drain towards VDD, the
amplifier's inputs are both off and its bias leg carries nothing. That state has no current and
is stable without help. The follower `xms` has its gate on the reference's drain and its source on
`vbn`, so in that state it pulls `vbn` up until the reference takes the control current. In
operation its gate sits 0.06 to 0.44 V below its source over the corners at 1.8 V (the predicted
`vbn` and `vref` of `make size`), far under its threshold with the source raised, and it carries
nothing.

## Loop

The loop has two slow nodes. `vbn` carries the gates of every tail (a few pF), and the reference's
drain is a high-impedance node. The compensation capacitor from `vbn` to the reference's drain
splits them, as a Miller capacitor does in a two-stage amplifier, so the reference acts as a diode
at high frequencies and the amplifier takes over below the loop's unity-gain frequency. The
half-stage replica adds a path of positive feedback: a higher `vbn` draws more current through the
replica and lowers its tail node. With `vbp` fixed that path has a gain of about 40, because the
replica's output is a high-impedance node at balance. `vbp` follows `vbn` through its own replica,
which cancels most of it, and the net gain is about 2.

`lib/andelay/equations.tcl` (proc `loop`) writes both nodes' equations with the fitted gm and
output conductances, the Meyer gate capacitances on `vbn`, the junctions on the reference's drain,
the MIM capacitance and the replica's net gain behind one pole. The closed loop from the control
current to a tail current is a third-order transfer function. Its step response is integrated
numerically, and its overshoot, time to peak and 1 % settling time are written to
`data/size/prediction.csv`. The sizing search holds the overshoot under 25 % at every corner and
the amplifier's tail 0.1 V above Vds,sat at 1.62 V.

## Measured

The step and power-up figures below are from one `make bias` run of 2026-12-27 on the committed
sizes and netlists, with stages 1 and 2 held, on 1 worker. The power-up figures are for a 1 us
supply ramp unless a row names the 20 us ramp. It took 33 ngspice runs, 2835.7 s of
ngspice and 2852.9 s of wall time.

`make bias` (`bin/andelay bias`, in CI) runs two benches. `benches/bias_step.sp` holds the
bias cell and the tail mirror with the tails' drains at the predicted tail voltage and steps the
control current by 5 %. `benches/powerup.sp` ramps VDD and the control current from zero with the
whole ring, the control current coming through a kit pfet mirror of 8 fingers a side, and
releases the hold. The power-up runs at every corner at 1.62 and 1.98 V with a 1 us ramp and the
release at 2 us. At sf 0 °C it also runs a 20 us ramp, released 2 us after its end, at 1.62 V
with the predicted control current for 100 MHz (39.08 uA) and at 1.71 V with the top of the
control range (51.2 uA). These two record 600 ns past the release and must still run at the end,
with the last period swinging at least 80 % of 2 Vsw peak to peak. They let ngspice's step grow to
10 ns while the ring is held, so a 20 us ramp costs a tenth of the steps.

| figure | ngspice over the corners | predicted | limit |
|---|---|---|---|
| overshoot of a tail's current after the step | 6.8 to 9.1 % | 4.2 to 6.7 % | at most 25 % (sizing) |
| settling to 1 % of the step | 342 to 389 ns | 217 to 335 ns | printed |
| at tt 27 °C, overshoot and time to peak | 8.4 %, 84 ns | 5.6 %, 72.1 ns | within 5 points and a factor of 1.4 |
| `vbn` within 1 % of its `.op` value, 1 us ramp | 0.94 to 1.41 us from the start of the ramp | | before the release at 2 us |
| periods after the release to full swing, 1 us ramp | 1 to 17 | | at most 20 |
| periods after the release to full swing, 20 us ramp at sf 0 °C | 1 at 1.62 and at 1.71 V | | at most 20 |

After the 1 us ramp the ring starts within one period of the release at 85 °C and takes 4 to 17
periods at 0 °C (17 at sf 0 °C and 1.62 V, 13 at sf 0 °C and 1.98 V, 11 at tt 0 °C and ff 0 °C
and 1.62 V). The release comes 1 us after the ramp's end, where `vbp` is still settling through
the filter (`doc/ring4.md`, Blocks and ports, gives the least wait). The compared nodes sit a few tenths of a volt above
ground.

`make starts` (outside CI) runs the same bench over the start matrix: the ten corners, 1.62,
1.71, 1.8 and 1.98 V, the ends of the datasheet range (22.9 and 51.2 uA) and the predicted
current for 100 MHz, each after a 1 us and a 20 us ramp released 3 us after the ramp's end and
from the `.op` released after 5 ns, 360 runs judged and stepped as the slow power-up above. At
tt 0 °C the 30 cases that ran at both steps (10 ns and the bench's own 1 ns) started in the same
period and were running at the end (a comparison of 2026-12-27, outside the repository).

The run of 2026-12-27 (360 ngspice runs, 28089.7 s of ngspice, 4465.0 s of wall time on 7
workers) passed every case. 358 started within one period of the release and two within two
(sf 0 °C, 1.71 V, 22.9 uA, from the `.op` and after the 20 us ramp), and every one was still
running at the end of its record.

Without the follower, in a copy of the netlist, the loop keeps a state with too little current.
The fixture of `bias-powerup-no-follower` in `tests/bias.test` is such a copy at ff 85 °C and
1.62 V, recorded by `tests/fixtures/record_bias.tcl` on 2026-12-25. Its `.op` put `vbn` at
0.105 V against 0.574 V predicted, and in its power-up `vbn` stopped at 0.28 V and the ring never
started. The test also expects that `.op` under 0.05 V, as the earlier sizes gave (-0.089 V from
ngspice's transient `.op`, where this record's gmin stepping converged). On this record that part
misses, and it is listed as `andelay:bias_no_follower_op`.

The tail current follows the control current over the supply. In the running ring at tt 27 °C,
stage 4's tail current changed by -2.17 %/V from 1.62 to 1.98 V in ngspice against -1.43 %/V
predicted (`verify-tail-current-supply` in `tests/verify.test`, the run of 2026-12-26 on the
resized ring).
The plain mirror gave about +11 %/V (review finding 15).

The cell's own figures on the committed sizes (the half-stage replica at full size, the filter)
are in `data/size/prediction.csv` (`half_current`, `amp_current`) from `make size` of 2026-12-26;
the core current at tt 27 °C is 0.275 mA there.
