set terminal pngcairo size 1100,460 font ",10" noenhanced
set output image
set multiplot layout 1,2 title heading
set grid
set key top right
count = words(titles)

# GM/ID AGAINST CURRENT DENSITY
set logscale x
set xlabel "ID/W (A/um)"
set ylabel "gm/ID (1/V)"
plot for [k=1:count] data index k-1 using 1:2 with lines title word(titles, k)

# TRANSIT FREQUENCY
unset logscale x
set logscale y
set xlabel "gm/ID (1/V)"
set ylabel "fT (GHz)"
set format y "%g"
set yrange [0.001:*]
plot for [k=1:count] data index k-1 using 2:3 with lines notitle
unset multiplot
