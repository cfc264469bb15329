# plots.gp -- the datasheet's curves (doc/datasheet.md), rendered by `make plots` with gnuplot (the apt
# package gnuplot-nox). Variables given with -e: data (the folder of the data files that
# scripts/char.tcl plotdata and spectrum write, build/plots), out (doc/plots), layout (doc/layout, the
# drawn cells' pictures of `make layout-png`) and sndr (the spectrum record's SNDR in dB, for its title).
#
#   vco.png       VCO frequency against the differential input, low and high range, at the three
#                 locked corners: the nine-point fits' points (extracted core) and their cubics
#   noise.png     input-referred noise density, low range, tt: the core's .noise density and the
#                 estimate's other terms as the model takes them (an ESTIMATE), 1 Hz to 1 MHz
#   spectrum.png  the model's decimated output (sinc2, 2 kS/s) on the model bench's 10 Hz tone at 1 dB
#                 under the low range's full scale, tt; Hann window, 4000 words
#   core.png      the five drawn cells of the core, each scaled to the same width

corners = "tt ss_1v62_0c ff_1v98_70c"
names = "tt ss\\_1v62\\_0c ff\\_1v98\\_70c"
colour(i) = word("#1f4e9c #c0392b #2e8b57", i)

set terminal pngcairo size 900,380 font "DejaVu Sans,10" noenhanced
set output out."/vco.png"
set multiplot layout 1,2 title "VCO frequency against input, nine-point fits of the extracted core (points) and their cubics"
set grid
set key top left
set xlabel "differential input (mV)"
set ylabel "VCO frequency (kHz)"
set title "low range (rng = 0, 25 mV full scale)"
plot for [i=1:3] data."/vcofit_".word(corners,i)."_low.dat" using 1:2 with lines lw 1.5 lc rgb colour(i) \
       title word(corners,i), \
     for [i=1:3] data."/vco_".word(corners,i)."_low.dat" using 1:2 with points pt 7 ps 0.8 lc rgb colour(i) notitle
set title "high range (rng = 1, 250 mV full scale)"
plot for [i=1:3] data."/vcofit_".word(corners,i)."_high.dat" using 1:2 with lines lw 1.5 lc rgb colour(i) \
       title word(corners,i), \
     for [i=1:3] data."/vco_".word(corners,i)."_high.dat" using 1:2 with points pt 7 ps 0.8 lc rgb colour(i) notitle
unset multiplot

set terminal pngcairo size 720,520 font "DejaVu Sans,10" enhanced
set output out."/noise.png"
set title "Input-referred noise density, low range, tt\nESTIMATE: .noise at the operating point plus stated terms"
set logscale xy
set format x "10^{%T}"
set format y "10^{%T}"
set xrange [1:1e6]
set yrange [1:1e5]
set xlabel "frequency (Hz)"
set ylabel "nV/sqrt(Hz)"
set key below maxrows 3 width -2
set object 1 rect from 1,1 to 250,1e5 fc rgb "#eeeeee" fs solid 0.5 noborder behind
set label 1 "1 Hz to 250 Hz" at 2,1.6
plot data."/noise_tt_low.dat" using 1:7 with lines lw 2.5 lc rgb "black" title "total", \
     ""  using 1:2 with lines lw 1.5 lc rgb "#1f4e9c" title "core (.noise: gm, mirror, bias, ring diode, electrodes)", \
     ""  using 1:3 with lines lw 1.5 lc rgb "#c0392b" title "starving devices", \
     ""  using 1:4 with lines lw 1.5 dt 2 lc rgb "#8e44ad" title "I_{ref} at 10 ppm rms", \
     ""  using 1:5 with lines lw 1.5 dt 3 lc rgb "#2e8b57" title "ring jitter", \
     ""  using 1:6 with lines lw 1.5 dt 4 lc rgb "#d35400" title "quantization (first order)"
unset object 1
unset label 1
unset logscale
set format x "% h"
set format y "% h"

set terminal pngcairo size 720,420 font "DejaVu Sans,10" noenhanced
set output out."/spectrum.png"
set title "Model output, low range, tt: 10 Hz tone at full scale - 1 dB, sinc2 to 2 kS/s\nSNDR ".sndr." dB over 1 Hz to 250 Hz (shaded)"
set logscale x
set xrange [0.5:1000]
set yrange [-160:10]
set xlabel "frequency (Hz)"
set ylabel "dB relative to the tone (0.5 Hz bins, Hann)"
set object 1 rect from 1,-160 to 250,10 fc rgb "#eeeeee" fs solid 0.5 noborder behind
set key off
plot data."/spectrum_tt_low.dat" using 1:2 with lines lw 1 lc rgb "#1f4e9c"
unset object 1
unset logscale

# the drawn cells: each picture (800 pixels wide) in a panel of its own
set terminal pngcairo size 800,760 font "DejaVu Sans,10" noenhanced
set output out."/core.png"
unset title
unset xlabel
unset ylabel
unset grid
unset key
unset border
unset tics
unset xrange
unset yrange
set size ratio -1
cells = "plarvo_gm plarvo_mirror plarvo_ring plarvo_buf plarvo_bias"
set multiplot layout 3,2 title "The drawn core: the five cells (Magic, the kit's device generators; each to its own scale)"
do for [i=1:5] {
    set title word(cells,i)
    plot layout."/".word(cells,i).".png" binary filetype=png with rgbimage
}
unset multiplot
