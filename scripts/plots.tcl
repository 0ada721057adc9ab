# datasheet plots from a signoff run, the divider's phase-margin sweep and a settling transient
source [file join [file dirname [info script]] results.tcl]

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/plots.tcl ?RUN?"
    exit 2
}
set run build/signoff/snr_estimator
if {[llength $argv]} {
    set run [lindex $argv 0]
}
set runs $run/spec
set label "signoff run of [results::stamp $run], [results::views_label [results::cell_views $run]]"
set constants [measure::constants benches/constants.inc]
set k [dict get $constants k_fit]
set corners {tt ss_cold ss_hot ff_cold}
file mkdir build/plots doc/plots

proc gnuplot {script} {
    set channel [open build/plots/plot.gp w]
    puts $channel $script
    close $channel
    exec gnuplot build/plots/plot.gp
}

proc write_data {name rows} {
    set channel [open build/plots/$name.dat w]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return build/plots/$name.dat
}

proc terminal {png} {
    return "set terminal pngcairo size 640,420 font ',10' noenhanced\nset output 'doc/plots/$png'\nset grid"
}

# two-line title
proc title {what source} {
    return "\"$what\\n$source\""
}

# law points at every corner
proc law_curves {runs bench key scale} {
    set curves {}
    set ambient {}
    foreach corner $::corners {
        set points [measure::points [measure::read_file $runs/$bench/$corner/run.log]]
        set rows {}
        foreach point $points {
            if {[dict get $point vs] != 0} {
                set signal [measure::signal $points [dict get $point idc] [dict get $point vs]]
                lappend rows [list [expr {[dict get $point $key] * $scale}] $signal]
                lappend ambient [dict get $point idc]
            }
        }
        lappend curves "'[write_data ${bench}_$corner $rows]' using 1:2 with linespoints title '$corner'"
    }
    return [list $curves $ambient]
}

# law over the ambient current
lassign [law_curves $runs law_idc idc 1e6] curves
gnuplot "[terminal law_idc.png]
set logscale xy
set xlabel 'Idc (uA)'
set ylabel 'OUTP - OUTN, zero-vs output subtracted (V)'
set title [title {row 1 at vs = 500 mV (law_idc)} $label]
set key left bottom
plot \[1:150\] \[0.003:1\] [join $curves {, }], $k * 0.25 / (x * 1e-6) title 'k vs^2/Idc' dashtype 2"

# law over the amplitude
lassign [law_curves $runs law_vs vs 1e3] curves ambient
set idc [lindex $ambient 0]
foreach value $ambient {
    if {abs($value - $idc) > 1e-6 * $idc} {
        error "law_vs runs at more than one ambient current"
    }
}
gnuplot "[terminal law_vs.png]
set logscale xy
set xlabel 'vs (mV)'
set ylabel 'OUTP - OUTN, zero-vs output subtracted (V)'
set title [title "row 1 at Idc = [format %g [expr {$idc * 1e6}]] uA (law_vs)" $label]
set key left top
plot \[80:600\] \[0.001:0.5\] [join $curves {, }], $k * (x * 1e-3)**2 / $idc title 'k vs^2/Idc' dashtype 2"

# squarer response against its gain at 10 kHz
set curves {}
set color 1
foreach corner $corners {
    set files [lsort [glob -nocomplain -directory $runs/squarer_ac/$corner squarer_*.txt]]
    if {![llength $files]} {
        error "no squarer_*.txt in $runs/squarer_ac/$corner"
    }
    set key "title '$corner'"
    foreach path $files {
        set rows [results::normalised_db [measure::response $path] 1e4]
        set name squarer_${corner}_[file rootname [file tail $path]]
        lappend curves "'[write_data $name $rows]' using (\$1/1e6):2 with lines lc $color $key"
        set key notitle
    }
    incr color
}
gnuplot "[terminal squarer_response.png]
set logscale x
set xlabel 'frequency (MHz)'
set ylabel 'gain against 10 kHz (dB)'
set title [title {squarer, both CHOP phases, dc levels 250 and 500 mV (squarer_ac)} $label]
set key left bottom
set arrow from 8, graph 0 to 8, graph 1 nohead dashtype 2 lc rgb 'red'
set label 'row 4: 8 MHz' at 8.5, -15
plot \[0.01:1000\] \[-20:20\] [join $curves {, }], -3 title '-3 dB' dashtype 3 lc rgb 'black'"

# offset samples at each corner
set config [results::config signoff/snr_estimator.toml]
foreach row [dict get $config rows] {
    if {[dict get $row name] eq "offset"} {
        set offset_row $row
    }
}
set offset_values {}
foreach value [results::values $runs/values.csv] {
    if {[dict get $value row] eq "offset"} {
        lappend offset_values $value
    }
}
set bounds {}
foreach figure [results::figures $offset_row $offset_values] {
    dict set bounds [lindex $figure 0] [lindex $figure 1]
}
set limit [dict get $offset_row max]
set greatest $limit
set samples {}
foreach corner $corners {
    set values [results::sample_figures $runs/offset $corner out_pct]
    lassign [results::mean_sigma $values] mean sigma
    set bound [expr {$mean + 3 * $sigma}]
    if {![dict exists $bounds $corner] || abs($bound - [dict get $bounds $corner]) > 1e-6 * abs($bound) + 1e-9} {
        error "offset samples at $corner give mean plus 3 sigma [format %.4g $bound], unlike the run's values.csv"
    }
    dict set samples $corner [list $values $bound]
    set greatest [tcl::mathfunc::max $greatest $bound {*}$values]
}
foreach width {0.25 0.5 1 2 5 10 20} {
    if {$greatest / $width <= 30} {
        break
    }
}
set right [expr {ceil($greatest * 1.05 / $width) * $width}]
set script "[terminal offset_histogram.png]
set multiplot layout 2,2 title [title {row 5, out_pct of the 30 samples at each corner (offset)} $label]
set style fill solid 0.5
set xlabel 'out_pct (% of full scale)'
set ylabel 'samples'
set xrange \[0:$right\]
set yrange \[0:*\]"
foreach corner $corners {
    lassign [dict get $samples $corner] values bound
    set rows {}
    foreach bin [results::histogram $values $width] {
        lassign $bin left count
        lappend rows [list [expr {$left + $width / 2.0}] $count]
    }
    append script "
unset arrow
set arrow 1 from $limit, graph 0 to $limit, graph 1 nohead front lc rgb 'red' lw 2
set arrow 2 from $bound, graph 0 to $bound, graph 1 nohead front dashtype 2 lc rgb 'black'
set title '$corner, mean + 3 sigma [format %.3g $bound]%, limit [format %g $limit]%'
plot '[write_data offset_$corner $rows]' using 1:2:($width * 0.9) with boxes notitle"
}
gnuplot "$script\nunset multiplot"

# divider phase margin over the ambient current
set record sweeps/divider_pm.txt
set text [measure::read_file $record]
set pm_label [results::sweep_label $text]
set margins {}
foreach figure [results::sweep_figures $text divider_loop pm_deg] {
    lassign $figure corner parameters margin
    if {![dict exists $parameters idc]} {
        error "$record has a divider_loop line without idc"
    }
    dict lappend margins $corner [list [expr {[dict get $parameters idc] * 1e6}] $margin]
}
set curves {}
foreach corner $corners {
    if {![dict exists $margins $corner]} {
        error "$record has no $corner runs"
    }
    set rows [lsort -real -index 0 [dict get $margins $corner]]
    lappend curves "'[write_data divider_pm_$corner $rows]' using 1:2 with linespoints title '$corner'"
}
gnuplot "[terminal divider_pm.png]
set logscale x
set xlabel 'Idc (uA)'
set ylabel 'phase margin (deg)'
set xtics (2, 5, 14, 37, 100)
set title [title {divider loop phase margin over Idc (divider_loop)} "make sweep-divider-pm, $pm_label"]
set key right top
plot \[1.5:150\] \[0:180\] [join $curves {, }], 50 title 'row 2: 50 deg' dashtype 2 lc rgb 'red'"

# settling at 2 uA with the chopper running
if {[catch {exec signoff sim benches/blocks/blocks.toml estimator_settle --corner tt 2>@1} output]} {
    error "estimator_settle failed: $output"
}
set data build/signoff/blocks.sim.estimator_settle/spec/estimator_settle/tt/settle.txt
gnuplot "[terminal settling.png]
set xlabel 'time (us)'
set ylabel 'V'
set title [title {settling at Idc = 2 uA, vs = 500 mV, tt (estimator_settle)} {signoff sim in make plots, schematic}]
set key right bottom
plot '$data' using (\$1*1e6):2 every 5 with lines title 'y - VCMY', '' using (\$1*1e6):3 with lines lw 2 title 'OUTP - OUTN', $k * 0.25 / 2e-6 title 'k vs^2/Idc' dashtype 2"
puts "wrote law_idc, law_vs, squarer_response, offset_histogram, divider_pm and settling in doc/plots"
