* bias_step: the bias loop and the tail mirror alone, the tails held at vtail, with a 5 % step of the control current
.param ictl=36u
.param vtail=0.37
.param tstep=1n
.param tstop=3u
.csparam tstep={tstep}
.csparam tstop={tstop}
vdd vdd 0 {vdd}

* control current, +5 % at 1 us
ic 0 ictl dc {ictl} pwl(0 {ictl} 1u {ictl} 1.001u {1.05 * ictl})
xbias ictl vbn vrep vbp vdd 0 bias_cell

* every tail drain on one source; the replica tail on the replica load's node, as in ring4
xmirror vbn tails tails tails tails vrep 0 tail_mirror
vtail tails 0 {vtail}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vbn_op = v(vbn)
let vref_op = v(ictl)
print vbn_op vref_op

tran $&tstep $&tstop 0 $&tstep
let itail = -i(vtail)
linearize itail
wrdata step.txt itail
.endc
.end
