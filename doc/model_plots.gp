# run by doc/model_plots.tcl, which sets devices, corners and folder

if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 480,360 font "DejaVu Sans,9" noenhanced
} else {
    set terminal png size 480,360 font "DejaVu Sans,9" noenhanced
}
set key autotitle columnheader top left Left reverse samplen 2 spacing 1.1
set grid lc rgb "#dddddd"
colours = "#1f77b4 #d62728 #2ca02c #ff7f0e #9467bd #8c564b"
do for [index = 1:words(colours)] {
    set linetype index lc rgb word(colours, index)
}
set border lc rgb "#444444"

do for [position = 1:words(devices):2] {
    type = word(devices, position)
    length = word(devices, position + 1)
    do for [corner in corners] {
        data = sprintf("%s/%s_%s", folder, type, corner)
        image = sprintf("doc/model_%s_%s", type, corner)
        heading = sprintf("%s, L = %s um, %s (points ngspice, lines model)", type, length, corner)
        set title heading

        # Id against Vgs
        unset logscale y
        set xlabel "Vgs (V)"
        set ylabel "Id (uA)"
        set format y "%g"
        set xrange [0:*]
        set yrange [0:*]
        set key title "Vds (V)"
        set output image . "_idvgs.png"
        plot for [pair = 0:1] data . "_idvgs.dat" using 1:(column(2 + 2 * pair) * 1e6) \
                with points pt 7 ps 0.5 lc pair + 1 notitle, \
             for [pair = 0:1] "" using 1:(column(3 + 2 * pair) * 1e6) \
                with lines lw 1.5 lc pair + 1 title columnheader(3 + 2 * pair)

        set logscale y
        set ylabel "Id (A)"
        set format y "%.0e"
        set yrange [1e-12:*]
        set key bottom right
        set output image . "_idvgs_log.png"
        plot for [pair = 0:1] data . "_idvgs.dat" using 1:(column(2 + 2 * pair)) \
                with points pt 7 ps 0.5 lc pair + 1 notitle, \
             for [pair = 0:1] "" using 1:(column(3 + 2 * pair)) \
                with lines lw 1.5 lc pair + 1 title columnheader(3 + 2 * pair)
        set key top left

        # Id against Vds
        unset logscale y
        set xlabel "Vds (V)"
        set ylabel "Id (uA)"
        set format y "%g"
        set yrange [0:*]
        set key title "Vgs (V)"
        stats data . "_idvds.dat" using 1 nooutput
        last = (STATS_columns - 1) / 2 - 1
        set output image . "_idvds.png"
        plot for [curve = 0:last] data . "_idvds.dat" using 1:(column(2 + 2 * curve) * 1e6) \
                with points pt 7 ps 0.5 lc curve + 1 notitle, \
             for [curve = 0:last] "" using 1:(column(3 + 2 * curve) * 1e6) \
                with lines lw 1.5 lc curve + 1 title columnheader(3 + 2 * curve)
    }
}
set output
