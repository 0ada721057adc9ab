# output noise density of the noise bench at tt, in each held CHOP phase
source [file join [file dirname [info script]] measure.tcl]

if {[catch {exec signoff sim signoff/snr_estimator.toml noise --corner tt 2>@1} output]} {
    error "noise failed: $output"
}
set run build/signoff/snr_estimator.sim.noise/spec/noise/tt
foreach phase {high low} {
    measure::columns $run/density_$phase.txt 2
}
file mkdir build/plots doc/plots

set channel [open build/plots/noise.gp w]
puts $channel "set terminal pngcairo size 640,420 font ',10' noenhanced
set output 'doc/plots/noise.png'
set logscale xy
set grid
set format y '%.0e'
set xlabel 'frequency (Hz)'
set ylabel 'OUTP - OUTN noise density (V/sqrt(Hz))'
set title 'output noise at Idc = 10 uA, vs = 100 mV, CHOP held, tt, schematic (signoff sim noise)'
set key right top
plot '$run/density_high.txt' using 1:2 every ::1 with lines lw 2 title 'CHOP high', \\
    '$run/density_low.txt' using 1:2 every ::1 with lines dashtype 2 lw 2 title 'CHOP low'"
close $channel
exec gnuplot build/plots/noise.gp
puts "wrote doc/plots/noise.png"
