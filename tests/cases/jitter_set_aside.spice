* two stages of a made-up cell: a pair finger on a signal (twice), a dummy, a hold device, its
* twin and a load; the second stage has its hold on vss like stages 3 and 4 of ring4
.subckt delay_cell inp inn outp outn tail vbp hold hold_b vdd vss
xma1 outn inp tail tail sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xma2 outn inp tail tail sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xmb1 outp inn tail tail sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xmdt1 tail vss tail tail sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.28 as=0.28 pd=2.28 ps=2.28
xmdm vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmhp outp hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmhn outn vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmgp1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
+ ad=0.42 as=0.42
.ends

.subckt ring4 vdd vss ictl hold hold_b outp outn
x1 outn outp s1p s1n t1 ictl hold hold_b vdd vss delay_cell
x2 s1p s1n outp outn t2 ictl vss vdd vdd vss delay_cell
cwire s1p vss 2f
.ends
