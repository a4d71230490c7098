* vbn_noise: the bias loop and the tail mirror alone, the tails held at vtail, noise at vbn from a noiseless control current
.param ictl=50u
.param vtail=0.37
vdd vdd 0 {vdd}
ic 0 ictl dc {ictl} ac 1
xbias ictl vbn vrep vbp vdd 0 bias_cell

* every tail drain on one source; the replica tail on the replica load's node, as in ring4
xmirror vbn tails tails tails tails vrep 0 tail_mirror
vtail tails 0 {vtail}
