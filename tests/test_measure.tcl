package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]
set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] loops.tcl]

# two-pole loop a0 / ((1 + s/p1)(1 + s/p2)) written as wrdata rows
proc two_pole {a0 p1 p2 {sign 1}} {
    set rows {}
    for {set decade 0} {$decade <= 80} {incr decade} {
        set frequency [expr {1e3 * pow(10, $decade / 10.0)}]
        set re1 1.0; set im1 [expr {$frequency / $p1}]
        set re2 1.0; set im2 [expr {$frequency / $p2}]
        set re [expr {$re1 * $re2 - $im1 * $im2}]
        set im [expr {$re1 * $im2 + $im1 * $re2}]
        set magnitude [expr {$re * $re + $im * $im}]
        lappend rows [list $frequency [expr {$sign * $a0 * $re / $magnitude}] [expr {-$sign * $a0 * $im / $magnitude}]]
    }
    return $rows
}


proc write_rows {path rows} {
    set channel [open $path w]
    puts $channel "frequency real(t) imag(t)"
    foreach row $rows { puts $channel $row }
    close $channel
}

test number-suffix {engineering suffixes} -body {
    list [measure::number 2u] [measure::number 1meg] [measure::number 0.5] [measure::number 37u]
} -result {2e-6 1000000.0 0.5 3.7e-5}

test number-garbled {a garbled number fails} -body {
    measure::number 2uu
} -returnCodes error -match glob -result {not a number*}

test law-known {law error of a known point, zero output subtracted} -body {
    set errors [measure::law_errors [measure::points [measure::read_file $cases/law_run.log]] 3.2e-6]
    set first [lindex $errors 0 2]
    set second [lindex $errors 1 2]
    # 0.4 against 0.4 is 0 dB, 0.0088 against 0.008 is 0.828 dB
    list [close_to $first 0 1e-9] [close_to $second 0.8279 1e-3]
} -result {1 1}

test law-factor-two {a factor of 2 in k shows as 6 dB} -body {
    set errors [measure::law_errors [measure::points [measure::read_file $cases/law_run.log]] 1.6e-6]
    close_to [lindex $errors 0 2] 6.0206 1e-3
} -result 1

test law-sign {a signal of the wrong sign gives nan, not a pass} -body {
    set points [list [dict create idc 2e-6 vs 0 out 0.5] [dict create idc 2e-6 vs 0.5 out 0.1]]
    lindex [measure::law_errors $points 3.2e-6] 0 2
} -result nan

test law-missing-zero {a missing zero-vs point fails} -body {
    measure::law_errors [list [dict create idc 2e-6 vs 0.5 out 0.4]] 3.2e-6
} -returnCodes error -match glob -result {no zero-vs point*}

test law-garbled {a garbled point line fails} -body {
    measure::points [measure::read_file $cases/law_garbled.log]
} -returnCodes error -match glob -result {garbled point line*}

test law-missing-file {a missing log fails} -body {
    measure::read_file $cases/none.log
} -returnCodes error -match glob -result {missing input*}

test law-empty {a log with no points fails} -body {
    measure::points "Doing analysis\n"
} -returnCodes error -result {no point lines in the log}

test fit-known {k of an exact law, and the geometric mean of two points off by +-1 dB} -body {
    set exact [list [dict create idc 2e-6 vs 0 out 0.01] [dict create idc 2e-6 vs 0.5 out 0.41] \
        [dict create idc 1e-4 vs 0 out 0.0] [dict create idc 1e-4 vs 0.5 out 0.008]]
    set spread [list [dict create idc 2e-6 vs 0 out 0.0] [dict create idc 2e-6 vs 0.5 out [expr {0.4 * pow(10, 0.05)}]] \
        [dict create idc 1e-4 vs 0 out 0.0] [dict create idc 1e-4 vs 0.5 out [expr {0.008 / pow(10, 0.05)}]]]
    list [format %.4g [measure::fit_k $exact]] [format %.4g [measure::fit_k $spread]]
} -result {3.2e-06 3.2e-06}

test fit-negative {a signal below the zero output fails the fit} -body {
    measure::fit_k [list [dict create idc 2e-6 vs 0 out 0.5] [dict create idc 2e-6 vs 0.5 out 0.4]]
} -returnCodes error -match glob -result {signal at idc*}

test function-known {function errors of an exact law are zero, of a half-step law 6 dB} -body {
    set exact [list \
        [dict create idc 10e-6 vs 0 out 0.01] [dict create idc 10e-6 vs 0.5 out 0.09] \
        [dict create idc 10e-6 vs 0.25 out 0.03] [dict create idc 100e-6 vs 0 out 0.0] \
        [dict create idc 100e-6 vs 0.5 out 0.008]]
    set skewed [list \
        [dict create idc 10e-6 vs 0 out 0.0] [dict create idc 10e-6 vs 0.5 out 0.08] \
        [dict create idc 10e-6 vs 0.25 out 0.04] [dict create idc 100e-6 vs 0 out 0.0] \
        [dict create idc 100e-6 vs 0.5 out 0.004]]
    set result {}
    foreach value [concat [measure::function_errors $exact] [measure::function_errors $skewed]] {
        lappend result [format %.3f $value]
    }
    set result
} -result {0.000 0.000 6.021 6.021}

test margin-known {phase margin of a two-pole loop} -body {
    set expected [two_pole_margin 1000 1e4 1e7]
    close_to [measure::phase_margin [two_pole 1000 1e4 1e7]] $expected 1.0
} -result 1

test margin-sign {an inverted loop loses 180 degrees} -body {
    set margin [measure::phase_margin [two_pole 1000 1e4 1e7 -1]]
    expr {$margin < 0}
} -result 1

test margin-first-crossing {the margin is taken where |T| first falls through unity, and a later rise is listed} -body {
    set rows [two_pole 1000 1e4 1e7]
    lappend rows [list 1e12 2.0 0.5] [list 2e12 0.5 0.5]
    set crossing [measure::crossover $rows]
    list [close_to [dict get $crossing margin] [two_pole_margin 1000 1e4 1e7] 1.0] [dict get $crossing later]
} -result {1 1e12}

test margin-no-crossing {a loop that never reaches unity fails} -body {
    measure::phase_margin [two_pole 0.5 1e4 1e7]
} -returnCodes error -result {|T| never crosses unity}

test bandwidth-known {-3 dB of a single pole at 100 kHz} -body {
    set rows [two_pole 2.0 1e5 1e12]
    set width [measure::bandwidth $rows 1e3]
    close_to [expr {$width / 1e5}] 1.0 0.03
} -result 1

test bandwidth-none {a flat response fails} -body {
    measure::bandwidth [two_pole 2.0 1e13 1e14] 1e3
} -returnCodes error -match glob -result {the gain never falls*}

test response-file {a wrdata file reads back, and a garbled one fails} -setup {
    set good [makeFile {} good.txt]
    set bad [makeFile "frequency real(t) imag(t)\n1e3 1.0\n" bad.txt]
    write_rows $good [two_pole 10 1e4 1e7]
} -body {
    list [llength [measure::response $good]] [catch {measure::response $bad}]
} -cleanup {
    removeFile good.txt
    removeFile bad.txt
} -result {81 1}

test worst-order {the worst is found in either order} -body {
    list [measure::worst {50 60} min] [measure::worst {60 50} min] [measure::worst {1.5 0.5} max] [measure::worst {0.5 1.5} max]
} -result {50 50 1.5 1.5}

test worst-nan {nan is the worst value} -body {
    list [measure::worst {60 nan} min] [measure::worst {nan 0.5} max]
} -result {nan nan}

test offset-known {offset as a share of full scale, a magnitude of either sign} -body {
    list [format %.2f [measure::offset_pct 0.008 0.4]] [format %.2f [measure::offset_pct -0.016 0.4]] [catch {measure::offset_pct 0.01 0}]
} -result {2.00 4.00 1}

test constants-read {constants file reads, and one without full scale fails} -body {
    set found [measure::constants $cases/constants.inc]
    list [dict get $found k_fit] [catch {measure::constants $cases/law_run.log}]
} -result {3.2e-6 1}

test injection-known {double injection gives A/(1 + r), and its margin, at a loaded break} -body {
    set loop [measure::double_injection [injection_rows 1000 1e4 1e7 {constant_ratio 0.5}]]
    lassign [lindex $loop 0] frequency real imaginary
    lassign [multiply 1.0 [expr {$frequency / 1e4}] 1.0 [expr {$frequency / 1e7}]] den_re den_im
    lassign [divide [expr {1000 / 1.5}] 0.0 $den_re $den_im] expected_re expected_im
    list [close_to $real $expected_re 0.01] [close_to $imaginary $expected_im 0.01] \
        [close_to [measure::phase_margin $loop] [two_pole_margin [expr {1000 / 1.5}] 1e4 1e7] 1.0]
} -result {1 1 1}

test injection-sign {an inverted loop gives a negative low-frequency gain} -body {
    set loop [measure::double_injection [injection_rows -1000 1e4 1e7 {constant_ratio 0.5}]]
    expr {[lindex $loop 0 1] < 0}
} -result 1

test injection-single-misreads {the voltage injection alone rises through unity again, the double injection does not} -body {
    set rows [injection_rows 1000 1e4 1e7 rising_ratio]
    set single {}
    foreach row $rows {
        lassign $row frequency vx_re vx_im vy_re vy_im
        lappend single [concat $frequency [measure::complex_divide [expr {-$vx_re}] [expr {-$vx_im}] $vy_re $vy_im]]
    }
    list [expr {[llength [dict get [measure::crossover $single] later]] > 0}] \
        [dict get [measure::crossover [measure::double_injection $rows]] later]
} -result {1 {}}

test injection-garbled {a file with the wrong columns or a garbled row fails, and so does a missing one} -setup {
    set folder [makeDirectory injection]
    write_rows $folder/three.txt [two_pole 1000 1e4 1e7]
    write_injection $folder/garbled.txt [list {1e3 1 0 1 0 0.5 0} {2e3 1 0 x 0 0.5 0}]
} -body {
    list [catch {measure::injection $folder/three.txt}] [catch {measure::injection $folder/garbled.txt} message] \
        $message [catch {measure::injection $folder/none.txt}]
} -cleanup {removeDirectory injection} -match glob -result {1 1 *garbled row* 1}

test noise-summary-known {total, flicker and white output noise; input-referred lines are left out} -body {
    set noise [measure::noise_summary $cases/noise_summary_small.txt]
    list [close_to [dict get $noise total] 1e-3 1e-12] [close_to [dict get $noise flicker] 6e-4 1e-12] \
        [close_to [dict get $noise white] 8e-4 1e-12]
} -result {1 1 1}

test noise-summary-bad {a garbled line, a missing total, no flicker, too much flicker or no file fails} -body {
    set result {}
    foreach {name pattern} {garbled {*garbled line*5.0x00e-04'} no_total {*no onoise_total} no_flicker {*no flicker generators}
            excess {*flicker noise exceeds the total} absent {missing input*}} {
        lappend result [catch {measure::noise_summary $cases/noise_summary_$name.txt} message] [string match $pattern $message]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

set noise_classes {
    loads {*.xdivider.xml[pn].*}
    quads {*.xsquarer.xg1.xq[ab][12].* *.xdivider.xg2.xq[ab][12].*}
    correction {*.xdivider.xota.xmr[12].*}
    input_pair {*.xdivider.xota.xm[12].*}
    resistors {r*}
}

# white and total noise in uV and the device count of each class
proc class_figures {path} {
    set result {}
    dict for {class figures} [measure::noise_classes $path $::noise_classes] {
        lappend result $class [format %.3f [expr {[dict get $figures white] * 1e6}]] \
            [format %.3f [expr {[dict get $figures total] * 1e6}]] [dict get $figures devices]
    }
    return $result
}

test noise-classes-known {each class's white and total noise; the converter's xm1 is not the input pair} -body {
    class_figures $cases/noise_summary_classes.txt
} -result {loads 600.000 750.000 2 quads 400.000 500.000 2 correction 280.000 350.000 2 input_pair 160.000 200.000 2\
    resistors 120.000 120.000 2 other 40.000 102.956 2}

test noise-classes-swap {the load sources' noise moved onto the quads moves between those classes} -body {
    lrange [class_figures $cases/noise_summary_classes_swapped.txt] 0 7
} -result {loads 400.000 500.000 2 quads 600.000 750.000 2}

test noise-classes-bad {a garbled, missing or unbalanced summary, or a class with no device, fails} -body {
    set result {}
    foreach {name pattern} {garbled {*garbled line*} absent {missing input*}
            classes_unbalanced {*the classes' total noise adds up to 1000 uV against 1100 uV}
            small {*no device in class quads}} {
        lappend result [catch {measure::noise_classes $cases/noise_summary_$name.txt $noise_classes} message] \
            [string match $pattern $message]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test noise-pct {share of the signal, and a signal that is not positive fails} -body {
    list [close_to [measure::noise_pct 1e-3 2e-3] 50.0 1e-9] [catch {measure::noise_pct 1e-3 -2e-3}] \
        [catch {measure::noise_pct 1e-3 0}]
} -result {1 1 1}

test ngspice-refused {a log line that matches the refused pattern fails the run} -body {
    set folder [file join [tcltest::temporaryDirectory] refused]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "refused\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(nowhere)\n.endc\n.end"
    close $channel
    catch {measure::ngspice $folder run.sp {^\s*error|not available}} message
    file delete -force $folder
    set message
} -match glob -result {ngspice in *refused: *}

test ngspice-clean {a clean run returns its log} -body {
    set folder [file join [tcltest::temporaryDirectory] clean]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "clean\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet level = v(a)\nprint level\n.endc\n.end"
    close $channel
    set log [measure::ngspice $folder run.sp {^\s*error|no such vector}]
    file delete -force $folder
    measure::value $log level
} -result 1.0

# a step at 50 us on 0.1 V, sampled every 50 ns to 200 us; SHAPE gives the deviation
proc step_rows {shape} {
    set rows {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 50e-9}]
        set after [expr {$time - 50e-6}]
        set value [expr {$after < 0 ? 0.1 : 0.1 + [apply $shape $after]}]
        lappend rows [list $time $value]
    }
    return $rows
}

test period-means-known {a ramp's mean over each period, with samples off the period edges} -body {
    set rows {}
    foreach time {0 0.3 0.7 1.1 1.5 2.0 2.6 3.0} {
        lappend rows [list $time [expr {2.0 * $time}]]
    }
    measure::period_means $rows 1.0
} -result {1.0 3.0 5.0}

test period-means-garbled {time that does not rise, or starts late, fails} -body {
    list [catch {measure::period_means {{0 1} {1 1} {1 2}} 0.5}] \
        [catch {measure::period_means {{0.5 1} {1 1} {2 2}} 0.5}] \
        [catch {measure::period_means {{0 1} {1 1}} 0}]
} -result {1 1 1}

test settling-known {an exponential of 10 mV and 5 us: peak, time into a 1 mV band, no ringing} -body {
    set figures [measure::settling [step_rows {t {expr {0.01 * exp(-$t / 5e-6)}}}] 2e-6 50e-6 1e-3]
    list [format %.2f [expr {[dict get $figures peak] * 1e3}]] \
        [format %.1f [expr {[dict get $figures settle] * 1e6}]] [format %.2f [dict get $figures ring_pct]]
} -result {8.12 12.0 0.00}

test settling-sign {a falling step keeps its sign and gives the same settling} -body {
    set figures [measure::settling [step_rows {t {expr {-0.01 * exp(-$t / 5e-6)}}}] 2e-6 50e-6 1e-3]
    list [format %.2f [expr {[dict get $figures peak] * 1e3}]] [format %.1f [expr {[dict get $figures settle] * 1e6}]]
} -result {-8.12 12.0}

test settling-ringing {a damped ring: the opposite lobe's growth after the crossing, as a share of the peak} -body {
    set shape {t {expr {0.01 * exp(-$t / 20e-6) * cos(2 * acos(-1) * $t / 40e-6)}}}
    set figures [measure::settling [step_rows $shape] 2e-6 50e-6 1e-3]
    expr {[dict get $figures ring_pct] > 25 && [dict get $figures ring_pct] < 45}
} -result 1

test settling-tail {a one-period kick of 10 mV and a monotone tail of 2 mV of the opposite sign (the edge sample trims both): a tail, no ring} -body {
    set shape {t {expr {$t < 2e-6 ? 0.01 : -0.002 * exp(-($t - 2e-6) / 20e-6)}}}
    set figures [measure::settling [step_rows $shape] 2e-6 50e-6 1e-3]
    list [format %.1f [dict get $figures tail_pct]] [format %.1f [dict get $figures ring_pct]]
} -result {17.7 0.0}

test settling-peak-order {the larger deviation is the peak, whichever sign comes first} -body {
    set up {t {expr {$t < 4e-6 ? 0.004 : ($t < 8e-6 ? -0.008 : 0.0)}}}
    set down {t {expr {$t < 4e-6 ? -0.008 : ($t < 8e-6 ? 0.004 : 0.0)}}}
    list [format %.1f [expr {[dict get [measure::settling [step_rows $up] 2e-6 50e-6 1e-3] peak] * 1e3}]] \
        [format %.1f [expr {[dict get [measure::settling [step_rows $down] 2e-6 50e-6 1e-3] peak] * 1e3}]]
} -result {-8.0 -8.0}

test settling-inside-band {a response inside the band reads its swing against the band} -body {
    set shape {t {expr {$t < 2e-6 ? 0.0002 : ($t < 4e-6 ? -0.00002 : ($t < 6e-6 ? -0.00012 : 0.0))}}}
    set ring [dict get [measure::settling [step_rows $shape] 2e-6 50e-6 1e-3] ring_pct]
    expr {$ring > 9 && $ring < 11}
} -result 1

test settling-short {a record with too few periods after the step fails} -body {
    measure::settling [lrange [step_rows {t {expr {0.0}}}] 0 1500] 2e-6 50e-6 1e-3
} -returnCodes error -match glob -result {fewer than 16*}

cleanupTests
