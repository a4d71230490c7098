* powerup: the whole ring4 from a supply ramp, its control current from a kit pfet mirror, stages 1 and 2 held until release
.param ictl=36u
.param vsupply=1.8
.param ramp=1u
.param release=2u
.param after=400n
.param tstep=0.2n
.param maxstep=1n
.csparam tstep={tstep}
.csparam maxstep={maxstep}
.csparam tstop={release + after}

* supply and reference current ramp together; the dc values are the final ones for the op
vdd vdd 0 dc {vsupply} pwl(0 0 {ramp} {vsupply})
iref pref 0 dc {ictl} pwl(0 0 {ramp} {ictl})

* the control current comes through a pfet mirror of 8 fingers a side, so the ictl pin sees a
* real compliance limit; with 8 fingers the diode's gate stays above ground at 120 uA and 1.62 V
xmpd1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpd2 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpd3 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpd4 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpd5 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpd6 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpd7 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpd8 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpo1 ictl pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpo2 ictl pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpo3 ictl pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpo4 ictl pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpo5 ictl pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpo6 ictl pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpo7 ictl pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1
xmpo8 ictl pref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1

xring vdd 0 ictl hold hold_b outp outn ring4
cop outp 0 20f
con outn 0 20f

* hold follows the supply until release, hold_b is its complement
vhold hold 0 dc {vsupply} pwl(0 0 {ramp} {vsupply} {release} {vsupply} {release + 0.1n} 0)
vhold_b hold_b 0 dc 0 pwl(0 0 {release} 0 {release + 0.1n} {vsupply})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vbn_op = v(xring.vbn)
print vbn_op

tran $&tstep $&tstop 0 $&maxstep uic
let d = v(outp) - v(outn)
let vbn = v(xring.vbn)
let vbp = v(xring.vbp)
linearize d vbn vbp
wrdata powerup.txt d vbn vbp
.endc
.end
