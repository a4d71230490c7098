* mim_cap: the kit's MIM capacitor of 10 x 10 and 20 x 20 um, its capacitance from the .ac current at 1 MHz
xsmall small 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlarge large 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
vsmall small 0 dc 0 ac 1
vlarge large 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_small = mag(i(vsmall)) / (2 * pi * 1e6)
let c_large = mag(i(vlarge)) / (2 * pi * 1e6)
print c_small c_large
.endc
.end
