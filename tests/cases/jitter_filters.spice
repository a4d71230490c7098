* one made-up stage with a filtered bias cell: a kit poly resistor on vbn and one between the
* replica and vbp, each with a bypass switch on hold, a MOS capacitor, and the replica's tail in
* the mirror on trep
.subckt delay_cell inp inn outp outn tail vbp hold hold_b vdd vss
xma1 outn inp tail tail sky130_fd_pr__nfet_01v8 w=2 l=1
xmb1 outp inn tail tail sky130_fd_pr__nfet_01v8 w=2 l=1
xmgp1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xmgn1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
.ends

.subckt tail_mirror vbn tail1 trep vss
xmt1_1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
xmtr_1 trep vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends

.subckt bias_cell ictl vbn vbp vrep hold vdd vss
xmr1 ictl vbr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
xrn vbr vbn vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=250
xsn vbr hold vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xcn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
xmrl1 vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35
xrp vrep vbp vss sky130_fd_pr__res_xhigh_po_0p35
+ l=180
xsp vrep hold vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xcp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2
.ends

.subckt ring4 vdd vss ictl hold hold_b outp outn
x1 outn outp outp outn t1 vbp hold hold_b vdd vss delay_cell
xmirror vbn t1 vrep vss tail_mirror
xbias ictl vbn vbp vrep hold vdd vss bias_cell
.ends
