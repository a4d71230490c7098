# run by doc/noise_plot.tcl, which sets folder and hold_mhz
if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 560,380 font "DejaVu Sans,9" noenhanced
} else {
    set terminal png size 560,380 font "DejaVu Sans,9" noenhanced
}
set grid lc rgb "#dddddd"
set border lc rgb "#444444"
set key top right samplen 2
set logscale y
set format y "%.0e"

set output "doc/noise_source_tt_0c.png"
set xlabel "MHz"
set ylabel "A^2/Hz"
set title "one pair finger at tt 0 C: its trrandom source alone against its id term in .noise"
set yrange [1e-26:1e-23]
set arrow from 0.1 * hold_mhz, graph 0 to 0.1 * hold_mhz, graph 1 nohead lc rgb "#888888" dt 2
plot folder."/source.dat" using 1:2 with points pt 7 ps 0.3 lc rgb "#1f77b4" title "recorded source, Welch", \
     folder."/source.dat" using 1:3 with lines lw 1.5 lc rgb "#d62728" title "2 sigma^2 TS sinc^2", \
     folder."/source.dat" using 1:4 with lines lw 1.5 lc rgb "#2ca02c" title "id term in .noise"
unset arrow
set autoscale y
set xrange [4:100]

set output "doc/noise_output_tt_0c.png"
set logscale x
set ylabel "V^2/Hz"
set title "static bench at tt 0 C: differential output over the band"
plot folder."/output.dat" using 1:2 with points pt 7 ps 0.5 lc rgb "#1f77b4" title "transient, sinc^2 divided out", \
     folder."/output.dat" using 1:3 with lines lw 1.5 lc rgb "#d62728" title ".noise, thermal id terms"
