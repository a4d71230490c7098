* ring4_verify: the written ring4 at one control current, with the datasheet load on outp and outn
.param ictl=40u
.param tstop=250n
.param maxstep=100p
.param tstep=20p
.csparam tstep={tstep}
.param hold_end=2n
.csparam tstop={tstop}
.csparam maxstep={maxstep}
.csparam ictl_value={ictl}
vdd vdd 0 {vdd}

* the control current has its own source, so the supply pin carries the rest of the core
ic 0 ictl dc {ictl}
xring vdd 0 ictl hold hold_b outp outn ring4
cop outp 0 20f
con outn 0 20f

* stages 1 and 2 held apart until hold_end in the transient; released at the operating point
vhold hold 0 dc 0 pwl(0 {vdd} {hold_end} {vdd} {hold_end + 0.1n} 0)
vhold_b hold_b 0 dc {vdd} pwl(0 0 {hold_end} 0 {hold_end + 0.1n} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the balanced operating point: supply current against the branches it feeds
op
let vdsat_tail = @m.xring.xmirror.xmt4_1.msky130_fd_pr__nfet_01v8[vdsat]
let id_tail = @m.xring.xmirror.xmt4_1.msky130_fd_pr__nfet_01v8[id]
let id_replica = @m.xring.xmirror.xmtr1.msky130_fd_pr__nfet_01v8[id]
let id_half = @m.xring.xbias.xmht1.msky130_fd_pr__nfet_01v8[id]
let id_bias = @m.xring.xbias.xmbn1.msky130_fd_pr__nfet_01v8[id]
let idd_op = -i(vdd)
print vdsat_tail id_tail id_replica id_half id_bias idd_op

tran $&tstep $&tstop 0 $&maxstep
let d = v(outp) - v(outn)
let vbp = v(xring.vbp)
let tail = v(xring.t4)
let idd = -i(vdd)
linearize d vbp tail idd
wrdata record.txt d vbp tail idd
.endc
.end
