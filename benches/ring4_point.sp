* ring4_point: the written ring4 at one control current, with the datasheet load on outp and outn
.param ictl=140u
.param hold_end=2n
.csparam ictl_value={ictl}
vdd vdd 0 {vdd}

* the control current has its own source, so the supply pin carries the rest of the core
ic 0 ictl dc {ictl}
xring vdd 0 ictl hold hold_b outp outn ring4
cop outp 0 20f
con outn 0 20f

* stages 1 and 2 held apart until hold_end
vhold hold 0 pwl(0 {vdd} {hold_end} {vdd} {hold_end + 0.1n} 0)
vhold_b hold_b 0 pwl(0 0 {hold_end} 0 {hold_end + 0.1n} {vdd})

.control
set num_threads=1
tran 20p 240n 0 20p
let d = v(outp) - v(outn)
meas tran edge20 when d=0 rise=10
meas tran edge30 when d=0 rise=20
let f_mhz = 10 / (edge30 - edge20) / 1e6
meas tran idd avg i(vdd) from=edge20 to=edge30
let core_ma = (ictl_value - idd) * 1e3
meas tran crossing find v(outp) when d=0 rise=15
meas tran tail_low min v(xring.t4) from=edge20 to=edge30
meas tran swing pp d from=edge20 to=edge30
let vx = crossing
let tail_min = tail_low
let swing_pp = swing
print f_mhz core_ma vx tail_min swing_pp
.endc
.end
