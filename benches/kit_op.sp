* kit_op: single-device operating points behind the delay_cell hand sizing
vdd vdd 0 {vdd}

* load, diode-connected at half the tail current, four fingers
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xp3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
ip vbp 0 70u

* pair side at half the tail current, drain held at 1.2 V
xn1 nd ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25
xn2 nd ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25
xn3 nd ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25
xn4 nd ng 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.25
vnd nd 0 1.2
vng ng 0 0.7

* one load-capacitor finger at the top and near the bottom of the swing
xc1 0 ch 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xc2 0 cl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
vch ch 0 1.5
vcl cl 0 0.8
.control
set num_threads=1
* gate voltage of the pair for 70 uA, found by a sweep
dc vng 0.4 1.2 0.001
meas dc vgs_pair find v(ng) when i(vnd)=-70u
alter vng $&vgs_pair
op
let vsw = v(vdd) - v(vbp)
let vth_load = @m.xp1.msky130_fd_pr__pfet_01v8[vth]
let gm_load = 4 * @m.xp1.msky130_fd_pr__pfet_01v8[gm]
let cgg_load = 4 * @m.xp1.msky130_fd_pr__pfet_01v8[cgg]
let cdb_load = 4 * @m.xp1.msky130_fd_pr__pfet_01v8[capbd]
let vth_pair = @m.xn1.msky130_fd_pr__nfet_01v8[vth]
let gm_pair = 4 * @m.xn1.msky130_fd_pr__nfet_01v8[gm]
let gds_pair = 4 * @m.xn1.msky130_fd_pr__nfet_01v8[gds]
let cgg_pair = 4 * @m.xn1.msky130_fd_pr__nfet_01v8[cgg]
let cdb_pair = 4 * @m.xn1.msky130_fd_pr__nfet_01v8[capbd]
let cgg_cap_high = @m.xc1.msky130_fd_pr__nfet_01v8[cgg]
let cgg_cap_low = @m.xc2.msky130_fd_pr__nfet_01v8[cgg]
print vsw vth_load gm_load cgg_load cdb_load vth_pair gm_pair gds_pair cgg_pair cdb_pair cgg_cap_high cgg_cap_low
.endc
.end
