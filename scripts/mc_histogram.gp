set terminal pngcairo size 800,500 font ",10" noenhanced
set output image
stats data using 2 nooutput
count = STATS_records
mean = STATS_mean
sigma = STATS_ssd
width = sigma/4
bin(x) = width*(floor((x - mean)/width) + 0.5) + mean

set title heading
set xlabel "vos_mv (mV)"
set ylabel "samples per bin"
set grid
set key below
set xrange [mean - 4.5*sigma:mean + 4.5*sigma]
set style fill solid 0.5 border -1
set offsets 0, 0, 1, 0
set boxwidth width
gauss(x) = count*width/(sigma*sqrt(2*pi))*exp(-0.5*((x - mean)/sigma)**2)
set arrow from mean - 3*sigma, graph 0 to mean - 3*sigma, graph 1 nohead dashtype 2
set arrow from mean + 3*sigma, graph 0 to mean + 3*sigma, graph 1 nohead dashtype 2
set label "3 sigma" at mean - 3*sigma, graph 0.95 right offset -0.5, 0
set label "3 sigma" at mean + 3*sigma, graph 0.95 left offset 0.5, 0
plot data using (bin($2)):(1) smooth frequency with boxes title sprintf("%d samples, bins of sigma/4", count), \
     gauss(x) with lines linewidth 2 title sprintf("normal, mean %.3f mV, sigma %.3f mV", mean, sigma)
