* deck naming a model that no library defines
vdd vdd 0 1.8
xm1 vdd vdd 0 0 nokit_nfet w=1 l=0.15
.control
op
print v(vdd)
.endc
.end
