* ring_trial: four delay_cell stages with ideal tails, for hand sizing only
.param iss=140u
.param cload=1a
.param hold_end=2n
.param hold_high=1
.param maxstep=20p
.csparam maxstep={maxstep}
vdd vdd 0 {vdd}

* vbp from a diode copy of one gated load at half the tail current
xmr1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
ir vbp 0 {iss/2}

* stage 4 closes the loop with its outputs crossed
x1 a4n a4p a1p a1n t1 vbp hold hold_b vdd 0 delay_cell
x2 a1p a1n a2p a2n t2 vbp 0 vdd vdd 0 delay_cell
x3 a2p a2n a3p a3n t3 vbp 0 vdd vdd 0 delay_cell
x4 a3p a3n a4p a4n t4 vbp 0 vdd vdd 0 delay_cell
i1 t1 0 {iss}
i2 t2 0 {iss}
i3 t3 0 {iss}
i4 t4 0 {iss}
cl1 a4p 0 {cload}
cl2 a4n 0 {cload}

* hold_high=0 leaves the ring with no hold at all
vhold hold 0 pwl(0 {hold_high*vdd} {hold_end} {hold_high*vdd} {hold_end + 0.1n} 0)
vhold_b hold_b 0 pwl(0 {vdd - hold_high*vdd} {hold_end} {vdd - hold_high*vdd} {hold_end + 0.1n} {vdd})

.control
set num_threads=1
tran 20p 400n 0 $&maxstep
let d = v(a1p) - v(a1n)
let vsw = v(vdd)[0] - v(vbp)[0]
let threshold = 0.9 * vsw
meas tran start when d=$&threshold rise=1
meas tran edge10 when d=0 rise=10
meas tran edge20 when d=0 rise=20
let f_mhz = 10 / (edge20 - edge10) / 1e6
meas tran swing max d from=300n to=400n

* second method: one single-ended output of stage 2 through its own mid level
let mid = v(vdd)[0] - vsw / 2
meas tran single10 when v(a2p)=$&mid rise=10
meas tran single20 when v(a2p)=$&mid rise=20
let f_single_mhz = 10 / (single20 - single10) / 1e6
print f_mhz f_single_mhz vsw
.endc
.end
