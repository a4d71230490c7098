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
`data/size/ring4.csv`. Every device is a kit device (nfet_01v8, pfet_01v8 and the MIM capacitor
sky130_fd_pr__cap_mim_m3_1).

| ports | meaning |
|---|---|
| `ictl` | control current in, into the reference's drain |
| `vbn` | tail gate voltage out, to `tail_mirror` |
| `vbp` | gated-load gate voltage out, to every delay cell |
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
| `xmrl` | load_fingers, pfet | vbp vbp vdd vdd | vbp replica load, on the mirror's replica tail |

The half-stage replica carries half a tail's current through one side's loads and one pair half
whose gate is tied to its drain, so it sits where a stage sits at balance. Dividing every one of its
finger counts by `replica_divisor` keeps its voltages and saves current and area.

The compared nodes sit a few tenths of a volt above ground (see Measured), too low for an nfet
input pair, so the amplifier has a pfet pair in its own n-well on its common source. It is biased
from `vbn` through a leg that copies the control current into a pfet diode, so its current scales
with the ring's.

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

The step and power-up figures below are from one `make bias` run of 2026-12-25 on the committed
sizes and netlists, on 8 workers that other runs shared. It took 31 ngspice runs, 614 s of ngspice
and 97 s of wall time.

`make bias` (`bin/andelay bias`, in CI) runs two benches. `benches/bias_step.sp` holds the
bias cell and the tail mirror with the tails' drains at the predicted tail voltage and steps the
control current by 5 %. `benches/powerup.sp` ramps VDD and the control current from zero over
1 us with the whole ring, the control current coming through a kit pfet mirror of 8 fingers a
side, and releases the hold at 2 us.

| figure | ngspice over the corners | predicted | limit |
|---|---|---|---|
| overshoot of a tail's current after the step | 4.8 to 9.0 % | 4.9 to 9.1 % | at most 25 % (sizing) |
| settling to 1 % of the step | 144 to 226 ns | 156 to 241 ns | printed |
| at tt 27 °C, overshoot and time to peak | 7.4 %, 60 ns | 7.9 %, 53.3 ns | within 5 points and a factor of 1.4 |
| `vbn` within 1 % of its `.op` value | 0.93 to 1.36 us from the start of the ramp | | before the release at 2 us |
| periods after the release to full swing | 1 at every corner and supply | | at most 20 |

`vbn` settles at most 0.36 us after the supply ramp ends (fs 0 °C at 1.62 V). The ring starts in
its first period, because the hold leaves stage 1 fully apart. The compared nodes sat at 0.25 to
0.51 V over the corners at 1.8 V (the reference's drain in the step bench's `.op`).

Without the follower, in a copy of the netlist, the loop keeps a state with too little current.
The fixture of `bias-powerup-no-follower` in `tests/bias.test` is such a copy at ff 85 °C and
1.62 V, recorded by `tests/fixtures/record_bias.tcl` on 2026-12-25. Its `.op` put `vbn` at
0.105 V against 0.574 V predicted, and in its power-up `vbn` stopped at 0.28 V and the ring never
started. The test also expects that `.op` under 0.05 V, as the earlier sizes gave (-0.089 V from
ngspice's transient `.op`, where this record's gmin stepping converged). On this record that part
misses, and it is listed as `andelay:bias_no_follower_op`.

The tail current follows the control current over the supply. In the running ring at tt 27 °C,
stage 4's tail current changed by -2.71 %/V from 1.62 to 1.98 V in ngspice against -2.22 %/V
predicted (`verify-tail-current-supply` in `tests/verify.test`, run on its own on 2026-12-25).
The plain mirror gave about +11 %/V (review finding 15).

The cell costs 25.4 uA of the 0.468 mA core at tt 27 °C (the half-stage replica 21.0 uA, the
amplifier with its bias leg 4.3 uA), as predicted by `make size` of 2026-12-25. Of that run's area
estimate of 9831 um^2 the cell takes 1984 um^2 by the same estimate (1500 um^2 of devices with
wiring and wells, 484 um^2 for the MIM capacitor with its margin).
