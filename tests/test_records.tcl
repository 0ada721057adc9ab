package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts records.tcl]
set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] loops.tcl]

# a positive ideal on a uniform grid of 1 us, and an output that is that ideal
# scaled and moved by a whole number of samples (positive when it lags)
proc series {count} {
    set times {}
    set ideals {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$index * 1e-6}]
        lappend ideals [ideal_at $index]
    }
    list $times $ideals
}

proc ideal_at {index} {
    expr {0.05 + 0.04 * sin(2.0 * acos(-1) * $index / 97.0)}
}

proc moved {count shift scale} {
    set outputs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend outputs [expr {$scale * [ideal_at [expr {$index - $shift}]]}]
    }
    return $outputs
}

proc db {value} {
    expr {pow(10.0, $value / 20.0)}
}

test seed-known {the first draw of seed 1 is 16807 / (2^31 - 1), and a seed repeats its stream} -body {
    records::seed 1
    set first [records::uniform]
    records::seed 42
    set stream [list [records::uniform] [records::uniform]]
    records::seed 42
    list [close_to $first [expr {16807.0 / 2147483647}] 1e-15] [expr {$stream eq [list [records::uniform] [records::uniform]]}]
} -result {1 1}

test seed-garbled {a seed of zero or a garbled seed fails} -body {
    list [catch {records::seed 0}] [catch {records::seed 12x}]
} -result {1 1}

test normal-spread {2000 normal draws have a mean near 0 and a sigma near 1} -body {
    records::seed 7
    set sum 0.0
    set squares 0.0
    for {set index 0} {$index < 2000} {incr index} {
        set value [records::normal]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / 2000}]
    list [close_to $mean 0 0.1] [close_to [expr {sqrt($squares / 2000 - $mean * $mean)}] 1 0.1]
} -result {1 1}

test mean-square-known {mean square of a triangle is a third of its peak squared, of a constant its square, of zero, a ramp and a hold 4/3} -body {
    list [format %.6f [records::mean_square {0 0 1 1 2 0}]] [format %.6f [records::mean_square {0 -2 1 -2}]] \
        [format %.6f [records::mean_square {0 0 1 0 1.5 2 2 2}]]
} -result {0.333333 4.000000 1.333333}

test mean-square-garbled {an odd list, falling times or a garbled value fail} -body {
    list [catch {records::mean_square {0 0 1}}] [catch {records::mean_square {0 0 2 1 1 0}} message] $message \
        [catch {records::mean_square {0 0 1 x}}]
} -result {1 1 {waveform times do not rise at 1} 1}

test interpolate-known {values between points, and held outside them} -body {
    set points {1e-6 2e-6 3e-6 10e-6}
    list [records::interpolate $points 0] [format %.3g [records::interpolate $points 2e-6]] \
        [format %.3g [records::interpolate $points 2.5e-6]] [records::interpolate $points 1]
} -result {2e-6 6e-06 8e-06 10e-6}

test ppm-known {each symbol holds one pulse in the slot its data selects, and the mean square follows the pulse} -body {
    records::seed 3
    set stream [records::ppm_stream 40 2e-6 500e-9 250e-9 20e-9 0.5]
    set points [dict get $stream points]
    set data [dict get $stream data]
    set rises {}
    set previous 0.0
    foreach {time value} $points {
        if {$value > 0 && $previous == 0} {
            lappend rises $time
        }
        set previous $value
    }
    set misplaced 0
    set index 0
    foreach rise $rises value $data {
        if {abs($rise - ($index * 2e-6 + $value * 500e-9 + 20e-9)) > 1e-12} {
            incr misplaced
        }
        incr index
    }
    set counts [lmap value {0 1 2 3} {llength [lsearch -all $data $value]}]
    set expected [expr {0.25 * (250e-9 - 4 * 20e-9 / 3.0) / 2e-6}]
    list [llength $rises] $misplaced [close_to [records::mean_square $points] $expected 1e-12] \
        [expr {[lsearch $counts 0] < 0}] [format %.6g [lindex $points end-1]]
} -result {40 0 1 1 8e-05}

test ppm-misfit {a pulse that does not fit its symbol fails} -body {
    list [catch {records::ppm_stream 4 1e-6 500e-9 250e-9 20e-9 0.5}] [catch {records::ppm_stream 4 2e-6 500e-9 30e-9 20e-9 0.5}]
} -result {1 1}

test pwl-text {a waveform is written as continued pwl lines that read back} -body {
    set text [records::pwl {0 0 1e-6 0.25 2e-6 0}]
    string map {\n |} $text
} -result {pwl(|+ 0 0 1e-06 0.25 2e-06 0 )}

test card-known {a card over a continuation line, in parentheses and with spaces round =, reads back} -body {
    set card [records::card $cases/card_tt.inc]
    set parameters [dict get $card parameters]
    list [dict get $card name] [dict get $parameters kq] [format %.4g [dict get $parameters kd]] [dict get $parameters fd] \
        [dict get $parameters y_offset] [records::card_line new [dict create gx 3000.0 xd 0.006]]
} -result {snr_tt 2.86e-7 2.22e-05 70000.0 -0.0015 {.model new snr_estimator_model gx=3000 xd=0.006}}

test card-bad {a missing, doubled, garbled or foreign card fails} -body {
    set result {}
    foreach name {none.inc card_two.inc card_garbled.inc card_other.inc} {
        lappend result [catch {records::card $cases/$name} message]
        lappend result [lindex [split $message :] end]
    }
    set result
} -match glob -result {1 * 1 { 2 .model cards, expected one} 1 { garbled parameter 'kq=2.86e-7x'} 1 { the card is not of snr_estimator_model}}

test samples-known {a wrdata file reads back as columns} -body {
    records::samples $cases/samples_good.txt {out1 out2}
} -result {{0.00000000e+00 5.00000000e-07 1.00000000e-06} {1.00000000e-02 1.10000000e-02 1.20000000e-02} {2.00000000e-02 1.90000000e-02 1.80000000e-02}}

test samples-bad {a missing file, a wrong header, a short row or falling times fail} -body {
    list [catch {records::samples $cases/none.txt {out1 out2}}] \
        [catch {records::samples $cases/samples_header.txt {out1 out2}} message] [string match *header* $message] \
        [catch {records::samples $cases/samples_garbled.txt {out1 out2}} message] [string match *garbled* $message] \
        [catch {records::samples $cases/samples_backwards.txt {out1 out2}} message] [string match *rise* $message]
} -result {1 1 1 1 1 1 1}

test worst-error-known {the worst of +1.5 and -2.5 dB in either order, with its sign and time} -body {
    set times {0 1 2 3}
    set ideals {0.1 0.1 0.1 0.1}
    set first [records::worst_error $times [list 0.1 [expr {0.1 * [db 1.5]}] 0.1 [expr {0.1 * [db -2.5]}]] $ideals {}]
    set second [records::worst_error $times [list [expr {0.1 * [db 2.5]}] 0.1 [expr {0.1 * [db -1.5]}] 0.1] $ideals {}]
    list [format %.3f [dict get $first db]] [format %.3f [dict get $first signed]] [dict get $first time] \
        [format %.3f [dict get $second db]] [format %.3f [dict get $second signed]] [dict get $second time]
} -result {2.500 -2.500 3 2.500 2.500 0}

test worst-error-factor {an output of twice the ideal is 6.02 dB, of half -6.02 dB} -body {
    list [format %.2f [dict get [records::worst_error {0 1} {0.2 0.2} {0.1 0.1} {}] signed]] \
        [format %.2f [dict get [records::worst_error {0 1} {0.05 0.05} {0.1 0.1} {}] signed]]
} -result {6.02 -6.02}

test worst-error-window {an error inside the settling window is left out, one after it is not} -body {
    set times {0 1 2 3}
    set outputs {0.01 0.1 0.12 0.1}
    set worst [records::worst_error $times $outputs {0.1 0.1 0.1 0.1} {{0 1}}]
    list [format %.3f [dict get $worst db]] [dict get $worst time]
} -result {1.584 2}

test worst-error-bad {an output that is not positive is Inf, and unequal lists, no samples left or garbled values fail} -body {
    list [dict get [records::worst_error {0 1} {0.1 -0.01} {0.1 0.1} {}] db] \
        [catch {records::worst_error {0 1} {0.1} {0.1 0.1} {}}] \
        [catch {records::worst_error {0 1} {0.1 0.1} {0.1 0.1} {{0 2}}}] \
        [catch {records::worst_error {0 1} {0.1 x} {0.1 0.1} {}}] \
        [catch {records::worst_error {0 1} {0.1 0.1} {0.1 0} {}}]
} -result {Inf 1 1 1 1}

test lag-known {an output 6 samples late gives +6 us, one 6 samples early -6 us, with no error left} -body {
    lassign [series 400] times ideals
    set late [records::best_lag $times [moved 400 6 1.0] $ideals {} 20]
    set early [records::best_lag $times [moved 400 -6 1.0] $ideals {} 20]
    list [format %.3g [dict get $late lag]] [dict get $late steps] [close_to [dict get $late rms] 0 1e-9] \
        [format %.3g [dict get $early lag]] [close_to [dict get [dict get $early worst] db] 0 1e-9]
} -result {6e-06 6 1 -6e-06 1}

test lag-scaled {twice the ideal, 9 samples late, aligns at 9 samples with 6.02 dB left} -body {
    lassign [series 400] times ideals
    set lag [records::best_lag $times [moved 400 9 2.0] $ideals {{0 20e-6}} 20]
    list [dict get $lag steps] [format %.2f [dict get $lag rms]] [format %.2f [dict get [dict get $lag worst] signed]]
} -result {9 6.02 6.02}

test lag-bad {a grid that is not uniform, unequal lists or a garbled output fail} -body {
    list [catch {records::best_lag {0 1 3} {1 1 1} {1 1 1} {} 1} message] [string match *uniform* $message] \
        [catch {records::best_lag {0 1 2} {1 1} {1 1 1} {} 1}] \
        [catch {records::best_lag {0 1 2} {1 x 1} {1 1 1} {} 1}]
} -result {1 1 1 1}

test pick-order {the best is found first, in the middle or last, the first of equals, and garbage fails} -body {
    list [records::best_pick {3 1 2}] [records::best_pick {1 3 2}] [records::best_pick {1 2 3}] [records::best_pick {2 3 3}] \
        [records::best_pick {-0.002 -0.001}] [catch {records::best_pick {}}] [catch {records::best_pick {1 x}}] \
        [catch {records::best_pick {1 nan}}]
} -result {0 1 2 1 1 1 1 1}

test pick-errors-known {3 wrong picks of 10 are 0.3, and the worst, a pick of 1 for 4, gives up 6.02 dB} -body {
    set times {0 1 2 3 4 5 6 7 8 9}
    set ideals [lrepeat 10 {4.0 2.0 1.0}]
    set outputs [lrepeat 10 {0.4 0.2 0.1}]
    lset outputs 2 {0.1 0.3 0.2}
    lset outputs 5 {0.1 0.2 0.3}
    lset outputs 9 {0.1 0.2 0.3}
    set errors [records::pick_errors $times $outputs $ideals {}]
    list [dict get $errors share] [dict get $errors wrong] [format %.2f [dict get $errors loss_db]] [dict get $errors loss_time]
} -result {0.3 3 6.02 5}

test pick-errors-order {the ideal best last instead of first, and a window that leaves a wrong pick out} -body {
    set times {0 1 2 3}
    set ideals [lrepeat 4 {1.0 2.0 4.0}]
    set outputs [list {0.3 0.2 0.1} {0.1 0.3 0.2} {0.1 0.2 0.4} {0.1 0.2 0.4}]
    set all [records::pick_errors $times $outputs $ideals {}]
    set later [records::pick_errors $times $outputs $ideals {{0 1}}]
    list [dict get $all share] [format %.2f [dict get $all loss_db]] [dict get $all loss_time] \
        [format %.4f [dict get $later share]] [format %.2f [dict get $later loss_db]]
} -result {0.5 6.02 0 0.3333 3.01}

test pick-errors-bad {unequal sector counts, unequal lists or a garbled output fail} -body {
    list [catch {records::pick_errors {0 1} {{1 2} {1 2}} {{1 2} {1 2 3}} {}}] \
        [catch {records::pick_errors {0 1} {{1 2}} {{1 2} {1 2}} {}}] \
        [catch {records::pick_errors {0 1} {{1 2} {1 x}} {{1 2} {1 2}} {}}]
} -result {1 1 1}

test pick-runs-known {runs of equal picks with their first and last times} -body {
    records::pick_runs {0 1 2 3 4 5} {3 3 4 4 4 3}
} -result {{0 1 3} {2 4 4} {5 5 3}}

# ngspice runs of a small rc deck
proc run_case {deck stop} {
    set folder [makeDirectory run_case]
    file copy -force $::cases/$deck $folder/$deck
    set status [catch {records::simulate $folder $deck out.txt response $stop} result]
    removeDirectory run_case
    list $status $result
}

test simulate-known {a complete run reads back, and its rc step is 1 - 1/e at one time constant} -body {
    lassign [run_case rc_good.sp 2e-6] status columns
    lassign $columns times responses
    list $status [llength $times] [close_to [lindex $responses 10] [expr {1 - exp(-1)}] 0.01]
} -result {0 21 1}

test simulate-bad {a run that stops short, or one whose element line ngspice drops, fails} -body {
    lassign [run_case rc_short.sp 2e-6] short message
    lassign [run_case rc_garbled.sp 2e-6] garbled dropped
    list $short [string match *end* $message] $garbled [string match *ignored* $dropped]
} -result {1 1 1 1}

cleanupTests
