* trial_cell: the delay cell as hand-sized before make size, kept for the trials of doc/delay_cell.md
* delay_cell: one stage of the differential ring
.subckt delay_cell inp inn outp outn tail vbp hold hold_b vdd vss

* input pair, fingers AA BB BB AA between two dummies
xma1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xma2 outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xma3 outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xma4 outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xmb1 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xmb2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xmb3 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xmb4 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xmdt1 tail vss tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25
xmdt2 tail vss tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.25

* symmetric loads, diode and vbp-gated halves on each side, hold fingers at the row ends
xmdp1 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmdp2 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmdp3 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmdp4 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmgp1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmgp2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmgp3 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmgp4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmdn1 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmdn2 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmdn3 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmdn4 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmgn1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmgn2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmgn3 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmgn4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmhbn outn hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmhbp outp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35

* load capacitors, gate on the output, inverted over the whole swing
xmcp1 vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcp2 vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcp3 vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcp4 vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcp5 vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcp6 vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcp7 vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcp8 vss outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcn1 vss outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcn2 vss outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcn3 vss outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcn4 vss outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcn5 vss outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcn6 vss outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcn7 vss outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmcn8 vss outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1

* start-up hold: outp to vss and outn to vdd while hold is high, each with an idle twin
xmhp outp hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xmhn outn vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends
