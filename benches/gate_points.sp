* gate_points: delay_cell levels at balance and at full switch, for the hand-model gate
vdd vdd 0 {vdd}

* vbp from a diode copy of one gated load at half the tail current, shared by both circuits
xmr1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
ir vbp 0 70u

* balance: each input fed back from the opposite output, as in the stage bench
itail tail 0 140u
xbal inp inn outp outn tail vbp 0 vdd vdd 0 delay_cell
lfp inp outn 1e9
lfn inn outp 1e9

* full switch: two cells in a non-inverting loop latch with the levels of a switched stage
itaila taila 0 140u
itailb tailb 0 140u
xla la_p la_n lb_p lb_n taila vbp 0 vdd vdd 0 delay_cell
xlb lb_p lb_n la_p la_n tailb vbp 0 vdd vdd 0 delay_cell
.nodeset v(la_p)=1.6 v(la_n)=0.6 v(lb_p)=1.6 v(lb_n)=0.6

.control
set num_threads=1
op
let vbal = v(outp)
let vtail = v(tail)
let vbias = v(vbp)
let vhigh = v(la_p)
let vlow = v(la_n)
let vtail_switch = v(tailb)
print vbal vtail vbias vhigh vlow vtail_switch
.endc
.end
