* filter_resistor: the kit's 0.35 um poly resistor at 50 and 500 um, its resistance from 10 mV across it
xshort short 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50
xlong long 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=500
vshort short 0 dc 0.01
vlong long 0 dc 0.01

.control
set num_threads=1
op
let r_short = 0.01 / abs(i(vshort))
let r_long = 0.01 / abs(i(vlong))
print r_short r_long
.endc
.end
