package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts model_fit.tcl]
set cases [file join [file dirname [info script]] cases]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test line-known {slope and intercept of a known line} -body {
    lassign [modelfit::line {0 1 2 3} {-2 1 4 7}] slope intercept
    list [near $slope 3] [near $intercept -2]
} -result {1 1}

test line-falling {a falling line keeps its sign} -body {
    lindex [modelfit::line {1 2 3} {3 1 -1}] 0
} -result -2.0

test line-short {one pair is no line} -body {
    modelfit::line {1} {2}
} -returnCodes error -match glob -result {a line needs two or more pairs*}

test line-flat {equal abscissae are no line} -body {
    modelfit::line {2 2 2} {1 2 3}
} -returnCodes error -result {a line needs two distinct abscissae}

proc converter_rows {gain offset drop} {
    set rows {}
    for {set step 1} {$step <= 100} {incr step} {
        set idc [expr {$step * 1e-6}]
        lappend rows [list $idc [expr {$gain * $idc + $offset}] [expr {27e-6 - $drop * $idc}]]
    }
    return $rows
}

test converter-known {gain, offset and input resistance of the converter} -body {
    set fit [modelfit::converter [converter_rows 3000 1e-4 5.0]]
    list [near [dict get $fit gx] 3000] [near [dict get $fit x0] 1e-4] [near [dict get $fit r_pd] 5.0]
} -result {1 1 1}

test converter-floor {an input resistance under an ohm is taken as one ohm} -body {
    dict get [modelfit::converter [converter_rows 3000 0 0.7]] r_pd
} -result 1.0

test converter-falling {x that falls with Idc fails} -body {
    modelfit::converter [converter_rows -3000 0 0.7]
} -returnCodes error -result {x falls as Idc rises}

# squarer log lines with product kq v^2 (1 - cq v^2) that changes sign with CHOP, and a static part
proc squarer_log {kq cq static {swap 0}} {
    set lines {}
    foreach phase {1 0} {
        set sign [expr {($phase ^ $swap) ? 1 : -1}]
        foreach v {0 0.1 0.2 0.3 0.4 0.5} {
            set product [expr {$kq * $v * $v * (1 - $cq * $v * $v)}]
            set num [expr {$sign * $product + $static}]
            lappend lines "squarer: phase $phase vpin $v num $num common 4.8e-05 iin [expr {$v / 2.9e5}]"
        }
    }
    return [join $lines \n]
}

test squarer-known {gain, compression, input resistance and side current of the squarer} -body {
    set fit [modelfit::squarer [modelfit::squarer_points [squarer_log 2.9e-7 0.5 3e-9]]]
    list [near [dict get $fit kq] 2.9e-7] [near [dict get $fit cq] 0.5] [near [dict get $fit r_in] 2.9e5] \
        [near [dict get $fit side_current] 2.4e-5]
} -result {1 1 1 1}

test squarer-sign {a product of the wrong sign fails} -body {
    modelfit::squarer [modelfit::squarer_points [squarer_log 2.9e-7 0.5 3e-9 1]]
} -returnCodes error -result {the squarer's product has the wrong sign}

test squarer-garbled {a garbled squarer line fails} -body {
    modelfit::squarer_points "squarer: phase 1 vpin 0.1 num 2e-9 common"
} -returnCodes error -match glob -result {garbled squarer line*}

test squarer-missing {a log without squarer lines fails} -body {
    modelfit::squarer_points "Note: no such thing"
} -returnCodes error -result {no squarer lines in the log}

test squarer-one-phase {a single chop phase fails} -body {
    set lines [lrange [split [squarer_log 2.9e-7 0.5 0] \n] 0 5]
    modelfit::squarer [modelfit::squarer_points [join $lines \n]]
} -returnCodes error -match glob -result {the squarer needs the same*}

# divider sweep rows: INUM, y = 2 INUM / (kd x), x, load level
proc divider_rows {kd x} {
    set rows {}
    foreach step {-2 -1 0 1 2 3 4 5} {
        set current [expr {$step * 1e-9 * $x / 6e-3}]
        lappend rows [list $current [expr {2 * $current / ($kd * $x)}] $x 1.3]
    }
    return $rows
}

test divider-known {kd from two levels, with their spread, in both orders} -body {
    set low [divider_rows 2.2e-5 6e-3]
    set high [divider_rows [expr {1.1 * 2.2e-5}] 0.3]
    set first [modelfit::divider [list $low $high]]
    set second [modelfit::divider [list $high $low]]
    list [near [dict get $first kd] [expr {2.2e-5 * sqrt(1.1)}]] [near [dict get $first spread_db] [expr {20 * log10(1.1)}]] \
        [near [dict get $second spread_db] [dict get $first spread_db]] [near [dict get $first load] 1.3]
} -result {1 1 1 1}

test divider-sign {a y that falls with the numerator fails} -body {
    modelfit::divider [list [divider_rows -2.2e-5 6e-3]]
} -returnCodes error -match glob -result {y falls as the numerator rises*}

test range-known {y's range from a sweep past both ends} -body {
    set fit [modelfit::range {{-4e-8 -0.57} {0 0.01} {1e-7 0.64} {1.1e-7 0.64}}]
    list [dict get $fit y_max] [dict get $fit y_min]
} -result {0.64 -0.57}

test range-one-sided {a range sweep that never goes negative fails} -body {
    modelfit::range {{0 0.01} {1e-7 0.64}}
} -returnCodes error -result {the range sweep does not cross zero}

test averager-known {averager pole with its load taken out} -body {
    set bandwidth [expr {1 / (2 * acos(-1) * 11e-6)}]
    set fit [modelfit::averager 1e6 $bandwidth 1e-12]
    list [near [dict get $fit tau_avg] 10e-6] [dict get $fit r_avg]
} -result {1 1e6}

test averager-all-load {an averager pole that is all load fails} -body {
    modelfit::averager 1e6 [expr {1 / (2 * acos(-1) * 1e-6)}] 1e-12
} -returnCodes error -result {the averager's pole is all load}

proc law_points {scale100} {
    set points {}
    foreach idc {2e-6 1e-4} out0 {0.01 0.02} out {0.29 0.025} {
        lappend points [dict create idc $idc vs 0 out $out0]
        set signal [expr {$out - $out0}]
        if {$idc == 1e-4} {
            set signal [expr {$signal * $scale100}]
        }
        lappend points [dict create idc $idc vs 0.5 out [expr {$out0 + $signal}]]
    }
    return $points
}

test law-known {model against transistors, zero outputs subtracted} -body {
    set differences [modelfit::law_differences [law_points 1.1] [law_points 1.0]]
    list [near [lindex $differences 0 2] 0 1] [near [lindex $differences 1 2] [expr {20 * log10(1.1)}]]
} -result {1 1}

test law-worst-orders {the worst difference is the largest magnitude, in both orders} -body {
    set first [modelfit::worst_difference {{2e-6 0.5 0.8} {1e-4 0.5 -1.2}}]
    set second [modelfit::worst_difference {{1e-4 0.5 -1.2} {2e-6 0.5 0.8}}]
    list $first $second
} -result {1.2 1.2}

test law-missing {a transistor point the model lacks fails} -body {
    modelfit::law_differences [lrange [law_points 1.0] 0 1] [law_points 1.0]
} -returnCodes error -match glob -result {no point at idc 1e-4 and vs 0.5}

test law-negative {a signal of the wrong sign fails} -body {
    modelfit::law_differences [lreplace [law_points 1.0] 1 1 [dict create idc 2e-6 vs 0.5 out 0.0]] [law_points 1.0]
} -returnCodes error -match glob -result {the signal at idc 2e-6 and vs 0.5 is not positive}

test card-known {the model card lists its parameters in order} -body {
    modelfit::card snr_tt {kq 2.88639e-07 gx 2995.73}
} -result {.model snr_tt snr_estimator_model gx=2995.73 kq=2.88639e-07}

test columns-sweep {a dc sweep file read by its scale name} -body {
    set path [file join [tcltest::temporaryDirectory] sweep.txt]
    set channel [open $path w]
    puts $channel " i-sweep yd x load\n1e-9 0.1 0.006 1.3\n2e-9 0.2 0.006 1.3"
    close $channel
    set rows [measure::columns $path 4 i-sweep]
    file delete $path
    llength $rows
} -result 2

test columns-wrong-scale {a file with another scale fails} -body {
    set path [file join [tcltest::temporaryDirectory] sweep.txt]
    set channel [open $path w]
    puts $channel "frequency yd x load\n1e-9 0.1 0.006 1.3\n2e-9 0.2 0.006 1.3"
    close $channel
    catch {measure::columns $path 4 i-sweep} message
    file delete $path
    error $message
} -returnCodes error -match glob -result {*header is not 'i-sweep'*}

# the divider block's holds on the core's pump nets, against a schematic and a flat netlist
set hold_deck "Cholp xdut.xota.ip 0 1\nCholn xdut.xota.in 0 1\n"

test core-nets-schematic {a netlist whose divider_core holds XOTA keeps the hierarchical names} -body {
    modelfit::core_nets $hold_deck ".subckt divider_core VDD Y\nXOTA VDD ln lp chop yo ibo miller_ota\n.ends divider_core\n"
} -result "Cholp xdut.xota.ip 0 1\nCholn xdut.xota.in 0 1\n"

test core-nets-flat {a flat divider_core, as extracted, takes the flattened names} -body {
    modelfit::core_nets $hold_deck ".subckt divider_core VDD Y\nX3 xota_ip xota_nk cap\nX4 xota_in xota_nk cap\n.ends\n"
} -result "Cholp xdut.xota_ip 0 1\nCholn xdut.xota_in 0 1\n"

test core-nets-missing {a net under neither name fails, as does a netlist without divider_core} -body {
    list [catch {modelfit::core_nets $hold_deck ".subckt divider_core VDD Y\nX3 xota_ipf xota_nk cap\nX4 xota_in xota_nk cap\n.ends\n"} first] $first \
        [catch {modelfit::core_nets $hold_deck ".subckt squarer VDD Y\nXOTA a b c\n.ends\n"} second] $second
} -result {1 {the netlist has no net for xdut.xota.ip} 1 {the netlist has no divider_core}}

cleanupTests
