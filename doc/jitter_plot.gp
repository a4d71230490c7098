# run by doc/jitter_plot.tcl, which sets folder, sigma_ps, count and width_ps
if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 560,380 font "DejaVu Sans,9" noenhanced
} else {
    set terminal png size 560,380 font "DejaVu Sans,9" noenhanced
}
set grid lc rgb "#dddddd"
set border lc rgb "#444444"
set key top right samplen 2

set output "doc/jitter_periods_tt_27c.png"
set xlabel "period less its mean (ps)"
set ylabel "periods"
set title sprintf("ring4 at tt 27 C, 100 MHz: %d periods, sigma %.2f ps", count, sigma_ps)
set style fill solid 0.5 border lc rgb "#1f77b4"
set boxwidth width_ps
gauss(x) = count * width_ps / (sigma_ps * sqrt(2 * pi)) * exp(-x * x / (2 * sigma_ps * sigma_ps))
plot folder."/periods.dat" using 1:2 with boxes lc rgb "#1f77b4" title "simulated", \
     gauss(x) with lines lw 1.5 lc rgb "#d62728" title "gaussian of the same sigma"

set output "doc/jitter_spectrum_tt_27c.png"
set xlabel "MHz"
set ylabel "dB under the carrier's bin"
set title "spectrum of outp - outn over the same record (Hann window)"
set yrange [-100:5]
plot folder."/spectrum.dat" using 1:2 with lines lw 1 lc rgb "#1f77b4" notitle
