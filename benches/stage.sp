* stage: delay_cell differential gain at the balanced point
vdd vdd 0 {vdd}
itail tail 0 140u

* vbp from a diode copy of one gated load at half the tail current
xmr1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
ir vbp 0 70u

xdut inp inn outp outn tail vbp 0 vdd vdd 0 delay_cell

* each input fed back from the opposite output at DC, so the cell sits where input and output levels agree
lfp inp outn 1e9
lfn inn outp 1e9
cp inp drvp 1
cn inn drvn 1
vp drvp 0 dc 0 ac 0.5
vn drvn 0 dc 0 ac 0.5 180

.control
set num_threads=1
op
let vbal = v(outp)
let vtail = v(tail)
print vbal vtail
ac lin 1 1k 1k
let gain = real(mag(v(outp) - v(outn)) / mag(v(inp) - v(inn)))
print gain
.endc
.end
