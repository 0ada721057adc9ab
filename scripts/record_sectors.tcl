# best of eight sectors, on the model
source [file join [file dirname [info script]] records.tcl]

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/record_sectors.tcl ?CARD?"
    exit 2
}
set card_path [expr {[llength $argv] ? [lindex $argv 0] : "model/params/tt.inc"}]
set osdi [file normalize build/model/snr_estimator.osdi]
if {![file readable $osdi]} {
    error "missing input: $osdi (make model)"
}
set card [records::card $card_path]
set constants [measure::constants benches/constants.inc]
set k [dict get $constants k_fit]
set full_scale [dict get $constants full_scale]
set folder build/records/sectors
file mkdir $folder doc/plots records

# sectors: tone amplitude, ambient waveform and what it does
set stop 1100e-6
set sectors [list \
    [list 0.20 [list 0.0 8e-6 $stop 8e-6] "8 uA"] \
    [list 0.30 [list 0.0 10e-6 $stop 10e-6] "10 uA"] \
    [list 0.35 [list 0.0 2e-6 150e-6 2e-6 450e-6 6e-6 $stop 6e-6] "2 uA, ramp to 6 uA from 150 to 450 us"] \
    [list 0.40 [list 0.0 4e-6 800e-6 4e-6 801e-6 4.8e-6 $stop 4.8e-6] "4 uA, step to 4.8 uA at 800 us"] \
    [list 0.382 [list 0.0 4e-6 $stop 4e-6] "4 uA"] \
    [list 0.50 [list 0.0 20e-6 500e-6 20e-6 501e-6 4e-6 700e-6 4e-6 701e-6 20e-6 $stop 20e-6] "20 uA, 4 uA from 500 to 700 us"] \
    [list 0.45 [list 0.0 15e-6 700e-6 15e-6 1000e-6 3e-6 $stop 3e-6] "15 uA, ramp to 3 uA from 700 to 1000 us"] \
    [list 0.50 [list 0.0 100e-6 $stop 100e-6] "100 uA"]]

# offsets
set seed 5
set sigma [expr {0.026 * $full_scale / 3.0}]
records::seed $seed
set base_offset 0.0
if {[dict exists $card parameters y_offset]} {
    set base_offset [dict get $card parameters y_offset]
}
set offsets {}
foreach sector $sectors {
    lappend offsets [expr {$base_offset + $sigma * [records::normal]}]
}

# deck
set sample 0.5e-6
# steps of 50 ns read a tone 1.6% low on the model, and 5 ns is within 0.03 dB of 2.5 ns
set step_limit 5e-9
set lines [list \
    "eight sectors, model" \
    "Vsupply vdd 0 1.8" \
    "Vref vddref 0 1.8" \
    "* the model has no chopper, so CHOP is held low" \
    "Vclock clock 0 0" \
    "Rclock clock chop 200"]
set saves {}
set vectors {}
set names {}
set number 0
foreach sector $sectors offset $offsets {
    incr number
    lassign $sector vs ambient
    set parameters [dict get $card parameters]
    dict set parameters y_offset $offset
    set model [dict get $card name]_sector$number
    lappend lines \
        "Iref$number vddref iref$number 10u" \
        "Vtonep$number tonep$number 0 sin(0.9 [expr {$vs / 2.0}] 1meg)" \
        "Vtonen$number tonen$number 0 sin(0.9 [expr {-$vs / 2.0}] 1meg)" \
        "Rtonep$number tonep$number vsp$number 1k" \
        "Rtonen$number tonen$number vsn$number 1k" \
        "Iphoto$number pd$number 0 [records::pwl $ambient]" \
        "Cphoto$number pd$number 0 20p" \
        "Cloadp$number outp$number 0 1p" \
        "Cloadn$number outn$number 0 1p" \
        [records::card_line $model $parameters] \
        "N$number vdd 0 pd$number vsp$number vsn$number iref$number chop outp$number outn$number $model"
    lappend saves v(outp$number) v(outn$number)
    lappend vectors "let out$number = v(outp$number) - v(outn$number)"
    lappend names out$number
}
lappend lines \
    ".control" \
    "set num_threads=1" \
    "pre_osdi $osdi" \
    "save [join $saves]" \
    "tran $sample $stop 0 $step_limit" \
    "linearize" \
    {*}$vectors \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata out.txt [join $names]" \
    ".endc" \
    ".end"
set channel [open $folder/sectors.sp w]
puts $channel [join $lines \n]
close $channel

# run and pick
set columns [records::simulate $folder sectors.sp out.txt $names $stop]
set times [lindex $columns 0]
set output_rows {}
set ideal_rows {}
set picks {}
set ideal_picks {}
set index 0
foreach time $times {
    set outputs {}
    set ideals {}
    set column 1
    foreach sector $sectors {
        lassign $sector vs ambient
        lappend outputs [lindex $columns $column $index]
        lappend ideals [expr {$k * $vs * $vs / [records::interpolate $ambient $time]}]
        incr column
    }
    lappend output_rows $outputs
    lappend ideal_rows $ideals
    lappend picks [expr {[records::best_pick $outputs] + 1}]
    lappend ideal_picks [expr {[records::best_pick $ideals] + 1}]
    incr index
}
set settling 100e-6
set excluded [list [list 0.0 $settling]]
set errors [records::pick_errors $times $output_rows $ideal_rows $excluded]

# changes of the ideal pick, each followed by a window
set window 40e-6
set changes {}
set windows $excluded
foreach {start end pick} [concat {*}[records::pick_runs $times $ideal_picks]] {
    if {$start > [lindex $times 0]} {
        lappend changes $start
        lappend windows [list $start [expr {$start + $window}]]
    }
}
set windowed [records::pick_errors $times $output_rows $ideal_rows $windows]

# record
proc us {time} {
    format %g [expr {$time * 1e6}]
}

set command "tclsh scripts/record_sectors.tcl $card_path"
set record [list \
    "generated by scripts/record_sectors.tcl (make record-sectors): $command" \
    "" \
    "source: the Verilog-A model (build/model/snr_estimator.osdi), eight instances with the card of $card_path" \
    "card: [records::card_line [dict get $card name] [dict get $card parameters]]" \
    "inputs: 1 MHz tones of peak vs through 1 kOhm a side, and each sector's own ambient Idc" \
    "offsets: y_offset of each instance drawn with seed $seed from a normal spread of 3 sigma = 2.6% of full scale ([format %.4g $full_scale] V), the offset row's figure at tt in the schematic's CI run, added to the card's y_offset of [format %.4g $base_offset] V" \
    "ideal: k vs^2 / Idc with k = $k A/V, and the ideal pick is the sector where it is largest" \
    "samples: every [format %g [expr {$sample * 1e6}]] us to [us $stop] us, transient step at most [format %g [expr {$step_limit * 1e9}]] ns, the first [us $settling] us excluded as the first settling" \
    "" \
    "sector  vs (V)  y_offset (mV)  Idc"]
set number 0
foreach sector $sectors offset $offsets {
    incr number
    lassign $sector vs ambient description
    lappend record [format "%-6d  %-6s  %-13s  %s" $number $vs [format %+.3f [expr {$offset * 1e3}]] $description]
}
set near [expr {20.0 * log10((0.40 * 0.40) / (0.382 * 0.382))}]
lappend record \
    "" \
    "sectors 4 and 5 differ by [format %.2f $near] dB of output (20 log10 of the ratio) until 800 us" \
    "" \
    "wrong_pick_share = [format %.4f [dict get $errors share]] ([dict get $errors wrong] of [dict get $errors count] sample times after [us $settling] us)" \
    "worst_snr_loss_db = [format %.3f [dict get $errors loss_db]] (10 log10 of the ideal best over the ideal of the sector picked[expr {[dict get $errors loss_time] eq "" ? "" : ", at [us [dict get $errors loss_time]] us"}])" \
    "wrong_pick_share_outside_windows = [format %.4f [dict get $windowed share]] ([dict get $windowed wrong] of [dict get $windowed count], also excluding [us $window] us after each change of the ideal pick, at [join [lmap time $changes {us $time}] {, }] us)" \
    "worst_snr_loss_outside_windows_db = [format %.3f [dict get $windowed loss_db]]" \
    "" \
    "from (us)  to (us)  picked  ideal"
set pairs {}
foreach pick $picks ideal $ideal_picks {
    lappend pairs [list $pick $ideal]
}
foreach run [records::pick_runs $times $pairs] {
    lassign $run start end pair
    lassign $pair pick ideal
    lappend record [format "%-9s  %-7s  %-6d  %d%s" [us $start] [us $end] $pick $ideal [expr {$pick == $ideal ? "" : "  wrong"}]]
}
records::write_record records/sectors.txt $record

# plot
set channel [open $folder/plot.dat w]
for {set index 0} {$index < [llength $times]} {incr index 2} {
    puts $channel "[expr {[lindex $times $index] * 1e6}] [lindex $output_rows $index] [lindex $picks $index] [lindex $ideal_picks $index]"
}
close $channel
set curves {}
for {set number 1} {$number <= [llength $sectors]} {incr number} {
    lappend curves "'$folder/plot.dat' using 1:[expr {$number + 1}] with lines title 'sector $number'"
}
records::gnuplot $folder "set terminal pngcairo size 720,600 font ',10' noenhanced
set output 'doc/plots/record_sectors.png'
set multiplot layout 2,1 title 'best of eight sectors, model, card $card_path (make record-sectors)'
set grid
set lmargin at screen 0.13
set rmargin at screen 0.8
set logscale y
set ylabel 'OUTP - OUTN (V)'
set key outside right
plot \[0:[us $stop]\] \[0.001:0.3\] [join $curves {, }]
unset logscale y
set xlabel 'time (us)'
set ylabel 'sector'
set ytics 1
plot \[0:[us $stop]\] \[0.5:8.5\] '$folder/plot.dat' using 1:10 with steps lw 2 title 'picked', '' using 1:11 with steps dashtype 2 lw 2 title 'ideal'
unset multiplot"

puts [join $record \n]
