* hold_trial: start-up of four delay_cell stages on NMOS tail mirrors after enable and hold release
.param iss=170u
.param pull_up=1
.param cload=1a
.param maxstep=20p
.csparam maxstep={maxstep}
vdd vdd 0 {vdd}

* enable at 20 ns ramps the reference, the hold is released at 60 ns
iref vdd vbn pwl(0 0 20n 0 22n {iss})
ir vbp 0 pwl(0 0 20n 0 22n {iss/2})
vhold hold 0 pwl(0 {vdd} 60n {vdd} 60.5n 0)
vhold_b hold_b 0 pwl(0 {vdd*(1-pull_up)} 60n {vdd*(1-pull_up)} 60.5n {vdd})

* reference and vbp replica
xmn1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xmn2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xmn3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xmn4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xmn5 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xmn6 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xmn7 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xmn8 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xmr1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmr4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35

* stages 2 to 4 have their hold inputs tied off
x1 a4n a4p a1p a1n t1 vbp hold hold_b vdd 0 delay_cell
x2 a1p a1n a2p a2n t2 vbp 0 vdd vdd 0 delay_cell
x3 a2p a2n a3p a3n t3 vbp 0 vdd vdd 0 delay_cell
x4 a3p a3n a4p a4n t4 vbp 0 vdd vdd 0 delay_cell
cl1 a4p 0 {cload}
cl2 a4n 0 {cload}

* one 8-finger mirror output per tail
.subckt tail_trial tail vbn
xm1 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xm2 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xm3 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xm4 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xm5 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xm6 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xm7 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xm8 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
xt1 t1 vbn tail_trial
xt2 t2 vbn tail_trial
xt3 t3 vbn tail_trial
xt4 t4 vbn tail_trial

.control
set num_threads=1
tran 20p 160n 0 $&maxstep
let d = v(a1p) - v(a1n)
meas tran held avg d from=50n to=60n
meas tran high max d from=120n to=160n
meas tran low min d from=120n to=160n
let late_swing = high - low

* first time after release that outp - outn reaches 0.9 Vsw, or the 100 ns record when never
let last = length(time) - 1
let vsw = v(vdd)[last] - v(vbp)[last]
let reached = (time gt 60n) and (d gt 0.9 * vsw)
let start_ns = (vecmin(time + (1 - reached)) - 60n) * 1e9
if start_ns gt 100
  let start_ns = 100
end
print late_swing start_ns vsw
.endc
.end
