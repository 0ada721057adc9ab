package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts post.tcl]
set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] loops.tcl]

# collect the printed figures instead of writing them
proc print {name value} {
    lappend ::printed $name $value
}

proc run_post {mode log} {
    set ::printed {}
    set folder [makeDirectory post_run]
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel
    post $mode $folder $::cases/constants.inc
    return $::printed
}

test post-law {law figures, one a signal point} -body {
    set figures [run_post law [measure::read_file $cases/law_run.log]]
    list [llength $figures] [lindex $figures 0] [format %.3f [lindex $figures 1]] [format %.3f [lindex $figures 3]]
} -cleanup {removeDirectory post_run} -result {4 error_db 0.000 0.828}

test post-offset-known {offset share of full scale, either sign} -body {
    list [run_post offset "out_settled = 0.008\nswing_highest = 0.05\nswing_lowest = -0.03"] \
        [run_post offset "out_settled = -0.008\nswing_highest = 0.05\nswing_lowest = -0.03"]
} -cleanup {removeDirectory post_run} -result {{out_pct 2.0} {out_pct 2.0}}

test post-offset-railed {a sample whose y leaves its range fails, on either side} -body {
    list \
        [catch {run_post offset "out_settled = 0.0\nswing_highest = 0.65\nswing_lowest = -0.1"}] \
        [catch {run_post offset "out_settled = 0.0\nswing_highest = 0.1\nswing_lowest = -0.8"}]
} -cleanup {removeDirectory post_run} -result {1 1}

test post-offset-missing {a missing swing fails} -body {
    run_post offset "out_settled = 0.024\nswing_highest = 0.1"
} -cleanup {removeDirectory post_run} -returnCodes error -match glob -result {no value 'swing_lowest'*}

# y after a step at 20 us (its first sample 50 ns later): 50 mV above its final value, decaying
# with 2 us, so 29.6 mV over the first period and inside a 4 mV band after two
proc settle_file {folder} {
    set channel [open [file join $folder settle.txt] w]
    puts $channel " time yv"
    for {set i 0} {$i <= 2000} {incr i} {
        set time [expr {$i * 50e-9}]
        set value [expr {$time < 20e-6 ? 0.1 : 0.1 + 0.05 * exp(-($time - 20e-6) / 2e-6)}]
        puts $channel "$time $value"
    }
    close $channel
}

test post-settle {peak and settling of the chopped step, in whole CHOP periods} -body {
    set folder [makeDirectory post_run]
    settle_file $folder
    set figures [run_post settle "fchop_hz = 4.5e5\nstep_s = 2e-5"]
    list [format %.1f [dict get $figures peak_mv]] [format %.2f [dict get $figures settle_us]] \
        [format %.1f [dict get $figures ring_pct]]
} -cleanup {removeDirectory post_run} -result {29.6 4.44 0.0}

test post-settle-missing {a missing waveform or step time fails} -body {
    list [catch {run_post settle "fchop_hz = 4.5e5\nstep_s = 2e-5"}] \
        [catch {settle_file [makeDirectory post_run]; run_post settle "fchop_hz = 4.5e5"}]
} -cleanup {removeDirectory post_run} -result {1 1}

test post-startup {start-up error of a 10% low output, and a negative output gives nan} -body {
    list [format %.3f [lindex [run_post startup "out_ramped = 0.36\nout_settled = 0.4"] 1]] \
        [lindex [run_post startup "out_ramped = -0.36\nout_settled = 0.4"] 1]
} -cleanup {removeDirectory post_run} -result {0.915 nan}

# the photocurrent of 10 uA flows through the converter's branch
set power_log "supply_amps = 1.5e-4\nsupply_volts = 1.8\nphoto_amps = 1e-5
bias_amps = 2.0e-5\ntia_amps = 4.5e-5\nsquarer_amps = 2.5e-5\ndivider_amps = 6.0e-5"

test post-power {supply power less the photocurrent} -body {
    format %.1f [dict get [run_post power $power_log] supply_uw]
} -cleanup {removeDirectory post_run} -result 252.0

test post-power-blocks {each block's current against its budget, the converter's without the photocurrent} -body {
    set figures [run_post power $power_log]
    set result {}
    foreach block {bias converter squarer divider blocks} {
        lappend result $block
        foreach name {amps budget over} {
            lappend result [format %.1f [dict get $figures ${block}_${name}_ua]]
        }
    }
    set result
} -cleanup {removeDirectory post_run} -result {bias 20.0 30.0 -10.0 converter 35.0 40.0 -5.0 squarer 25.0 50.0 -25.0\
    divider 60.0 50.0 10.0 blocks 140.0 170.0 -30.0}

test post-power-sum {blocks that do not add up to the supply current fail} -body {
    run_post power [string map {"divider_amps = 6.0e-5" "divider_amps = 3.0e-5"} $power_log]
} -cleanup {removeDirectory post_run} -returnCodes error -match glob -result {the blocks draw 110 uA in all against 140 uA*}

test post-power-missing {a missing or garbled branch current fails} -body {
    list [catch {run_post power [string map {"squarer_amps = 2.5e-5\n" ""} $power_log]} message] $message \
        [catch {run_post power [string map {"bias_amps = 2.0e-5" "bias_amps = 2.0x-5"} $power_log]} message] $message
} -cleanup {removeDirectory post_run} -result {1 {no value 'squarer_amps' in the log} 1 {not a number: '2.0x-5'}}

test post-power-sign {a branch that draws no current fails} -body {
    run_post power [string map {"bias_amps = 2.0e-5" "bias_amps = -2.0e-5" "divider_amps = 6.0e-5" "divider_amps = 1.0e-4"} \
        $power_log]
} -cleanup {removeDirectory post_run} -returnCodes error -result {bias draws no current from its branch}

test post-mode {an unknown mode fails} -body {
    run_post nomode "x = 1"
} -cleanup {removeDirectory post_run} -returnCodes error -result {unknown mode 'nomode'}

# single pole at the given frequency, gain g at low frequency
proc write_pole {path gain pole} {
    set channel [open $path w]
    puts $channel "frequency real(response) imag(response)"
    for {set step 0} {$step <= 50} {incr step} {
        set frequency [expr {1e4 * pow(10, $step / 10.0)}]
        set ratio [expr {$frequency / $pole}]
        puts $channel "$frequency [expr {$gain / (1 + $ratio * $ratio)}] [expr {-$gain * $ratio / (1 + $ratio * $ratio)}]"
    }
    close $channel
}

test post-squarer {worst bandwidth over phases and inputs, and the gain ratio of the two inputs} -setup {
    set folder [makeDirectory post_run]
    write_pole $folder/squarer_low_mv250.txt 1.0 2e7
    write_pole $folder/squarer_low_mv500.txt 2.0 2e7
    write_pole $folder/squarer_high_mv250.txt -1.0 1e7
    write_pole $folder/squarer_high_mv500.txt -2.0 1e7
    set channel [open $folder/run.log w]; puts $channel ""; close $channel
} -body {
    set ::printed {}
    post squarer $folder $cases/constants.inc
    list [format %.3f [dict get $::printed gain_ratio_low]] [format %.3f [dict get $::printed gain_ratio_high]] \
        [format %.2f [dict get $::printed bw_mhz]]
} -cleanup {removeDirectory post_run} -result {2.000 2.000 10.00}

test post-squarer-flat {a response with no -3 dB point fails} -setup {
    set folder [makeDirectory post_run]
    write_pole $folder/squarer_low_mv250.txt 1.0 1e12
    set channel [open $folder/run.log w]; puts $channel ""; close $channel
} -body {
    post squarer $folder $cases/constants.inc
} -cleanup {removeDirectory post_run} -returnCodes error -match glob -result {the gain never falls*}

test post-dinj-worst {the worse of two phases in either order} -setup {
    set folder [makeDirectory post_run]
    set channel [open $folder/run.log w]; puts $channel ""; close $channel
} -body {
    set result {}
    foreach {high low} {1e7 3e6 3e6 1e7} {
        write_injection $folder/dinj_high.txt [injection_rows 1000 1e4 $high {constant_ratio 0.2}]
        write_injection $folder/dinj_low.txt [injection_rows 1000 1e4 $low {constant_ratio 0.2}]
        set ::printed {}
        post dinj $folder $cases/constants.inc
        lappend result [close_to [dict get $::printed pm_deg] [two_pole_margin [expr {1000 / 1.2}] 1e4 3e6] 1.0]
    }
    set result
} -cleanup {removeDirectory post_run} -result {1 1}

test post-dinj-missing {no injection file fails} -setup {
    set folder [makeDirectory post_run]
    set channel [open $folder/run.log w]; puts $channel ""; close $channel
} -body {
    post dinj $folder $cases/constants.inc
} -cleanup {removeDirectory post_run} -returnCodes error -match glob -result {no dinj_*}

proc run_noise {log high low} {
    set ::printed {}
    set folder [makeDirectory post_run]
    set channel [open [file join $folder run.log] w]
    puts $channel $log
    close $channel
    foreach phase {high low} name [list $high $low] {
        if {$name ne ""} {
            file copy -force $::cases/noise_summary_$name.txt [file join $folder summary_$phase.txt]
        }
    }
    post noise $folder $::cases/constants.inc
    return $::printed
}

set noise_log "out_zero_high = 0.0001\nout_tone_high = 0.0021\nout_zero_low = -2e-4\nout_tone_low = 0.0038"

test post-noise-worse {each phase's share of its own signal, and the worse phase in either order} -body {
    set result {}
    foreach {high low} {classes classes_large classes_large classes} {
        set figures [run_noise $noise_log $high $low]
        foreach name {noise_pct_high noise_pct_low white_pct_high white_pct_low noise_pct white_pct} {
            lappend result [format %.3f [dict get $figures $name]]
        }
    }
    set result
} -cleanup {removeDirectory post_run} -result {50.000 75.000 40.000 60.000 75.000 60.000 150.000 25.000 120.000 20.000 150.000 120.000}

test post-noise-missing {a missing summary or operating point fails} -body {
    list [catch {run_noise $noise_log classes ""} message] [string match {missing input*summary_low.txt} $message] \
        [catch {run_noise "out_zero_high = 0.0001\nout_tone_high = 0.0021\nout_zero_low = -2e-4" classes classes} message] $message
} -cleanup {removeDirectory post_run} -result {1 1 1 {no value 'out_tone_low' in the log}}

test post-noise-sign {an output that falls with the tone fails} -body {
    run_noise "out_zero_high = 0.0021\nout_tone_high = 0.0001\nout_zero_low = -2e-4\nout_tone_low = 0.0038" classes classes
} -cleanup {removeDirectory post_run} -returnCodes error -result {signal must be positive}

test post-noise-garbled {a garbled summary fails} -body {
    run_noise $noise_log classes garbled
} -cleanup {removeDirectory post_run} -returnCodes error -match glob -result {*garbled line*}

test post-noise-classes {each class's white noise in mV and as a share of its phase's signal} -body {
    set figures [run_noise $noise_log classes classes_swapped]
    set result {}
    foreach phase {high low} {
        foreach class {loads quads correction input_pair resistors other} {
            lappend result [format %.3f [dict get $figures white_${class}_mv_$phase]] \
                [format %.2f [dict get $figures white_${class}_pct_$phase]]
        }
    }
    set result
} -cleanup {removeDirectory post_run} -result {0.600 30.00 0.400 20.00 0.280 14.00 0.160 8.00 0.120 6.00 0.040 2.00\
    0.400 10.00 0.600 15.00 0.280 7.00 0.160 4.00 0.120 3.00 0.040 1.00}

test post-noise-unbalanced {classes that do not add up to the phase's total fail} -body {
    run_noise $noise_log classes classes_unbalanced
} -cleanup {removeDirectory post_run} -returnCodes error -match glob -result {*adds up to 1000 uV against 1100 uV}

cleanupTests
