# stimulus and figures of the long records on the model
source [file join [file dirname [info script]] measure.tcl]

namespace eval records {
    variable state 1
}

# park and miller's minimal standard generator, kept here so that a seed gives
# the same stream whatever else has called rand()
proc records::seed {value} {
    variable state
    if {![string is entier -strict $value] || $value < 1 || $value >= 2147483647} {
        error "seed must be an integer from 1 to 2147483646"
    }
    set state $value
}

proc records::uniform {} {
    variable state
    set state [expr {($state * 16807) % 2147483647}]
    return [expr {double($state) / 2147483647.0}]
}

proc records::normal {} {
    set first [uniform]
    set second [uniform]
    return [expr {sqrt(-2.0 * log($first)) * cos(2.0 * acos(-1) * $second)}]
}

# piecewise-linear waveforms as flat lists of time and value
proc records::check_points {points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "a waveform needs at least two pairs of time and value"
    }
    set last ""
    foreach {time value} $points {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "garbled waveform point '$time $value'"
        }
        if {$last ne "" && $time <= $last} {
            error "waveform times do not rise at $time"
        }
        set last $time
    }
}

proc records::interpolate {points time} {
    lassign $points last_time last_value
    if {$time <= $last_time} {
        return $last_value
    }
    foreach {next_time next_value} [lrange $points 2 end] {
        if {$time <= $next_time} {
            return [expr {$last_value + ($next_value - $last_value) * ($time - $last_time) / ($next_time - $last_time)}]
        }
        set last_time $next_time
        set last_value $next_value
    }
    return $last_value
}

# exact mean square over the waveform's own span
proc records::mean_square {points} {
    check_points $points
    lassign $points start last_value
    set last_time $start
    set sum 0.0
    foreach {time value} [lrange $points 2 end] {
        set sum [expr {$sum + ($time - $last_time) * ($last_value * $last_value + $last_value * $value + $value * $value) / 3.0}]
        set last_time $time
        set last_value $value
    }
    return [expr {$sum / ($last_time - $start)}]
}

# 4-PPM: one pulse a symbol, placed in the slot that the symbol's two bits
# select, with its edges inside the chip
proc records::ppm_stream {symbols period slot chip edge amplitude} {
    if {$symbols < 1 || $edge <= 0 || $chip < 2 * $edge || 3 * $slot + $chip >= $period} {
        error "the pulse does not fit its symbol"
    }
    set points {0.0 0.0}
    set data {}
    for {set index 0} {$index < $symbols} {incr index} {
        set value [expr {int(4 * [uniform])}]
        lappend data $value
        set start [expr {$index * $period + $value * $slot}]
        if {$start > 0} {
            lappend points $start 0.0
        }
        lappend points [expr {$start + $edge}] $amplitude [expr {$start + $chip - $edge}] $amplitude \
            [expr {$start + $chip}] 0.0
    }
    lappend points [expr {$symbols * $period}] 0.0
    return [dict create points $points data $data]
}

proc records::pwl {points} {
    check_points $points
    set words {}
    foreach {time value} $points {
        lappend words [format %.10g $time] [format %.8g $value]
    }
    set lines {}
    for {set index 0} {$index < [llength $words]} {incr index 16} {
        lappend lines "+ [join [lrange $words $index [expr {$index + 15}]]]"
    }
    return "pwl(\n[join $lines \n] )"
}

# the one ".model NAME snr_estimator_model name=value ..." card of a parameter file
# the card named on the command line, or the tt card, and the compiled model
proc records::start {script arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh scripts/$script ?CARD?"
        exit 2
    }
    set card_path [expr {[llength $arguments] ? [lindex $arguments 0] : "model/params/tt.inc"}]
    set osdi [file normalize build/model/snr_estimator.osdi]
    if {![file readable $osdi]} {
        error "missing input: $osdi (make model)"
    }
    return [list $card_path $osdi [card $card_path]]
}

proc records::card {path} {
    set statements {}
    foreach line [split [measure::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path: continuation line with nothing to continue"
            }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    set cards {}
    foreach statement $statements {
        if {[string match -nocase ".model *" $statement]} {
            lappend cards $statement
        }
    }
    if {[llength $cards] != 1} {
        error "$path: [llength $cards] .model cards, expected one"
    }
    regsub -all {\s*=\s*} [string map {( " " ) " "} [lindex $cards 0]] = card
    set words [regexp -all -inline {\S+} $card]
    if {[llength $words] < 3 || [string tolower [lindex $words 2]] ne "snr_estimator_model"} {
        error "$path: the card is not of snr_estimator_model"
    }
    set parameters {}
    foreach word [lrange $words 3 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> name text] || [catch {measure::number $text} value]} {
            error "$path: garbled parameter '$word'"
        }
        dict set parameters [string tolower $name] $value
    }
    if {![dict size $parameters]} {
        error "$path: the card sets no parameter"
    }
    return [dict create name [lindex $words 1] parameters $parameters]
}

proc records::card_line {name parameters} {
    set words [list .model $name snr_estimator_model]
    dict for {parameter value} $parameters {
        lappend words $parameter=[format %.8g $value]
    }
    return [join $words]
}

# a wrdata file written with wr_singlescale and wr_vecnames, as one list a column
proc records::samples {path names} {
    set lines [split [string trim [measure::read_file $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [concat time $names]
    if {$header ne $expected} {
        error "$path: header '$header' is not '$expected'"
    }
    set count [llength $expected]
    set columns [lrepeat $count {}]
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "$path: garbled row '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$path: garbled row '$line'"
            }
        }
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index end+1 [lindex $words $index]
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path: fewer than two samples"
    }
    set last ""
    foreach time [lindex $columns 0] {
        if {$last ne "" && $time <= $last} {
            error "$path: sample times do not rise at $time"
        }
        set last $time
    }
    return $columns
}

# indices of the sample times outside every excluded {start end} window
proc records::kept {times excluded} {
    set indices {}
    set index 0
    foreach time $times {
        set keep 1
        foreach window $excluded {
            lassign $window start end
            if {$time >= $start && $time < $end} {
                set keep 0
                break
            }
        }
        if {$keep} {
            lappend indices $index
        }
        incr index
    }
    if {![llength $indices]} {
        error "every sample time is excluded"
    }
    return $indices
}

proc records::same_length {args} {
    set count [llength [lindex $args 0]]
    if {!$count} {
        error "no samples"
    }
    foreach list $args {
        if {[llength $list] != $count} {
            error "sample lists of unequal length"
        }
    }
}

# 20 log10 of output over ideal; an output that is not positive has no error in dB
proc records::error_db {output ideal} {
    if {![string is double -strict $output] || ![string is double -strict $ideal]} {
        error "not a number: '$output' or '$ideal'"
    }
    if {$ideal <= 0} {
        error "ideal $ideal is not positive"
    }
    if {$output <= 0} {
        return Inf
    }
    return [expr {20.0 * log10($output / $ideal)}]
}

# largest magnitude of the error in dB, with its sign and time; Inf where the
# output is not positive
proc records::worst_error {times outputs ideals excluded} {
    same_length $times $outputs $ideals
    set worst ""
    foreach index [kept $times $excluded] {
        set error [error_db [lindex $outputs $index] [lindex $ideals $index]]
        if {$worst eq "" || abs($error) > abs([dict get $worst signed])} {
            set worst [dict create db [expr {abs($error)}] signed $error time [lindex $times $index]]
        }
    }
    return $worst
}

# shift of the output against the ideal, in whole samples of a uniform grid, that
# minimises the rms error in dB of output(t + shift) against ideal(t); a shift that
# meets an output that is not positive scores Inf
proc records::best_lag {times outputs ideals excluded steps} {
    same_length $times $outputs $ideals
    set count [llength $times]
    set period [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    for {set index 1} {$index < $count} {incr index} {
        set step [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($step - $period) > 1e-6 * $period} {
            error "sample times are not uniform at [lindex $times $index]"
        }
    }
    set logs {}
    foreach output $outputs {
        if {![string is double -strict $output]} {
            error "not a number: '$output'"
        }
        lappend logs [expr {$output > 0 ? 20.0 * log10($output) : "Inf"}]
    }
    set ideal_logs {}
    foreach ideal $ideals {
        if {![string is double -strict $ideal] || $ideal <= 0} {
            error "ideal '$ideal' is not a positive number"
        }
        lappend ideal_logs [expr {20.0 * log10($ideal)}]
    }
    set indices [kept $times $excluded]
    set best ""
    set shifts 0
    for {set shift 1} {$shift <= $steps} {incr shift} {
        lappend shifts $shift [expr {-$shift}]
    }
    foreach shift $shifts {
        set sum 0.0
        set used 0
        foreach index $indices {
            set other [expr {$index + $shift}]
            if {$other < 0 || $other >= $count} {
                continue
            }
            set error [expr {[lindex $logs $other] - [lindex $ideal_logs $index]}]
            set sum [expr {$sum + $error * $error}]
            incr used
        }
        if {!$used} {
            continue
        }
        set rms [expr {sqrt($sum / $used)}]
        if {$best eq "" || $rms < [dict get $best rms]} {
            set best [dict create steps $shift rms $rms]
        }
    }
    if {$best eq ""} {
        error "no shift leaves samples to compare"
    }
    set shift [dict get $best steps]
    set first [expr {max(0, -$shift)}]
    set last [expr {min($count, $count - $shift) - 1}]
    set shifted [lrange $outputs [expr {$first + $shift}] [expr {$last + $shift}]]
    set worst [worst_error [lrange $times $first $last] $shifted [lrange $ideals $first $last] $excluded]
    dict set best lag [expr {$shift * $period}]
    dict set best worst $worst
    return $best
}

# index of the largest value, the first of equal ones
proc records::best_pick {values} {
    if {![llength $values]} {
        error "no values to pick from"
    }
    set best ""
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [string equal -nocase $value nan]} {
            error "not a number: '$value'"
        }
        if {$best eq "" || $value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# picks from the outputs against picks from the ideals at each kept sample time:
# the share that is wrong, and the largest snr given up, as 10 log10 of the ideal
# best over the ideal of the sector picked
proc records::pick_errors {times output_rows ideal_rows excluded} {
    same_length $times $output_rows $ideal_rows
    set wrong 0
    set loss 0.0
    set loss_time ""
    set indices [kept $times $excluded]
    foreach index $indices {
        set outputs [lindex $output_rows $index]
        set ideals [lindex $ideal_rows $index]
        if {[llength $outputs] != [llength $ideals]} {
            error "unequal sector counts at [lindex $times $index]"
        }
        set pick [best_pick $outputs]
        set ideal_pick [best_pick $ideals]
        if {$pick == $ideal_pick} {
            continue
        }
        incr wrong
        set best [lindex $ideals $ideal_pick]
        set chosen [lindex $ideals $pick]
        if {$chosen <= 0} {
            error "ideal $chosen of a picked sector is not positive"
        }
        set given_up [expr {10.0 * log10($best / $chosen)}]
        if {$given_up > $loss} {
            set loss $given_up
            set loss_time [lindex $times $index]
        }
    }
    return [dict create share [expr {double($wrong) / [llength $indices]}] wrong $wrong count [llength $indices] \
        loss_db $loss loss_time $loss_time]
}

# runs of equal picks as {start end pick}, end being the last sample time of the run
proc records::pick_runs {times picks} {
    same_length $times $picks
    set runs {}
    foreach time $times pick $picks {
        if {[llength $runs] && [lindex $runs end 2] eq $pick} {
            lset runs end 1 $time
        } else {
            lappend runs [list $time $time $pick]
        }
    }
    return $runs
}

# one ngspice run in its own folder; a failed run or an incomplete data file stops the record
proc records::simulate {folder deck data names stop} {
    # ngspice drops a garbled element line with only a warning and falls back
    # from a failed operating point on its own, so both stop the record here
    measure::ngspice $folder $deck {^\s*error|timestep too small|aborted|ignored|singular matrix|stepping failed|no such vector}
    set columns [samples [file join $folder $data] $names]
    if {abs([lindex $columns 0 end] - $stop) > 1e-9 * $stop} {
        error "$folder: the samples end at [lindex $columns 0 end] s, not at $stop s"
    }
    return $columns
}

proc records::gnuplot {folder script} {
    set path [file join $folder plot.gp]
    set channel [open $path w]
    puts $channel $script
    close $channel
    exec gnuplot $path
}

proc records::write_record {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
