* ring_trial: four delay_cell stages with ideal tails, for hand sizing only
.param iss=140u
.param cload=1a
.param hold_end=2n
.param hold_high=1
vdd vdd 0 {vdd}

* vbp from a diode copy of one gated load at half the tail current
xmr1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
ir vbp 0 {iss/2}

* stage 4 closes the loop with its outputs crossed
x1 a4n a4p a1p a1n t1 vbp hold vdd 0 delay_cell
x2 a1p a1n a2p a2n t2 vbp 0 vdd 0 delay_cell
x3 a2p a2n a3p a3n t3 vbp 0 vdd 0 delay_cell
x4 a3p a3n a4p a4n t4 vbp 0 vdd 0 delay_cell
i1 t1 0 {iss}
i2 t2 0 {iss}
i3 t3 0 {iss}
i4 t4 0 {iss}
cl1 a4p 0 {cload}
cl2 a4n 0 {cload}

* hold_high=0 leaves the ring with no hold at all
vhold hold 0 pwl(0 {hold_high*vdd} {hold_end} {hold_high*vdd} {hold_end + 0.1n} 0)

.control
set num_threads=1
tran 20p 400n
let d = v(a1p) - v(a1n)
meas tran start when d=1.05 rise=1
meas tran edge10 when d=0 rise=10
meas tran edge20 when d=0 rise=20
let f_mhz = 10 / (edge20 - edge10) / 1e6
meas tran swing max d from=300n to=400n
print f_mhz
.endc
.end
