# datasheet plots from the law benches of the last signoff run and from a settling transient
source [file join [file dirname [info script]] measure.tcl]

set runs build/signoff/snr_estimator/spec
set constants [measure::constants benches/constants.inc]
set k [dict get $constants k_fit]
file mkdir build/plots doc/plots

proc gnuplot {script} {
    set channel [open build/plots/plot.gp w]
    puts $channel $script
    close $channel
    exec gnuplot build/plots/plot.gp
}

# law over the ambient current at each corner
set columns {}
foreach corner {tt ss_cold ss_hot ff_cold} {
    set log $runs/law_idc/$corner/run.log
    set points [measure::points [measure::read_file $log]]
    set channel [open build/plots/law_idc_$corner.dat w]
    foreach point $points {
        if {[dict get $point vs] != 0} {
            set idc [dict get $point idc]
            puts $channel "[expr {$idc * 1e6}] [measure::signal $points $idc [dict get $point vs]]"
        }
    }
    close $channel
    lappend columns "'build/plots/law_idc_$corner.dat' using 1:2 with linespoints title '$corner'"
}
gnuplot "set terminal pngcairo size 640,420 font ',10' noenhanced
set output 'doc/plots/law_idc.png'
set logscale xy
set grid
set xlabel 'Idc (uA)'
set ylabel 'OUTP - OUTN, zero-vs output subtracted (V)'
set title 'law at vs = 500 mV, schematic, signoff run (law_idc)'
set key left bottom
plot \[1:150\] \[0.003:1\] [join $columns {, }], $k * 0.25 / (x * 1e-6) title 'k vs^2/Idc' dashtype 2"

# settling at 2 uA with the chopper running
if {[catch {exec signoff sim benches/blocks/blocks.toml estimator_settle --corner tt 2>@1} output]} {
    error "estimator_settle failed: $output"
}
set data build/signoff/blocks.sim.estimator_settle/spec/estimator_settle/tt/settle.txt
gnuplot "set terminal pngcairo size 640,420 font ',10' noenhanced
set output 'doc/plots/settling.png'
set grid
set xlabel 'time (us)'
set ylabel 'V'
set title 'settling at Idc = 2 uA, vs = 500 mV, tt, schematic (estimator_settle)'
set key right bottom
plot '$data' using (\$1*1e6):2 every 5 with lines title 'y - VCMY', '' using (\$1*1e6):3 with lines lw 2 title 'OUTP - OUTN', $k * 0.25 / 2e-6 title 'k vs^2/Idc' dashtype 2"
puts "wrote doc/plots/law_idc.png and doc/plots/settling.png"
