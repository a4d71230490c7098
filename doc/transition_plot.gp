# run by doc/transition_plot.tcl, which sets folder and output
if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 560,380 font "DejaVu Sans,9" noenhanced
} else {
    set terminal png size 560,380 font "DejaVu Sans,9" noenhanced
}
set output output
set grid lc rgb "#dddddd"
set border lc rgb "#444444"
set key top right samplen 2
set xlabel "time after stage 2's inputs cross (ns)"
set ylabel "V"
set title "stage 2 of ring4 at tt 27 C: ngspice (lines) and the transition's fixed point (points)"
plot folder."/sim.dat" using 1:2 with lines lw 1.5 lc rgb "#1f77b4" title "outp, ngspice", \
     folder."/sim.dat" using 1:3 with lines lw 1.5 lc rgb "#d62728" title "outn, ngspice", \
     folder."/sim.dat" using 1:4 with lines lw 1.5 lc rgb "#2ca02c" title "tail, ngspice", \
     folder."/model.dat" using 1:2 with points pt 7 ps 0.6 lc rgb "#1f77b4" title "outp, transition", \
     folder."/model.dat" using 1:3 with points pt 7 ps 0.6 lc rgb "#d62728" title "outn, transition", \
     folder."/model.dat" using 1:4 with points pt 7 ps 0.6 lc rgb "#2ca02c" title "tail, transition"
