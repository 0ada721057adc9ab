# block benches whose deck computes its own figure, run on ideal stand-ins with known answers
package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts measure.tcl]

# the bench's deck under a title line, with VDD and the stand-in cell and its parameters
proc run_x_offset {cell params} {
    set folder [makeDirectory x_offset]
    set deck [measure::read_file [file join $::root benches blocks gilbert_x_offset.sp]]
    set body [join [lrange [split $deck \n] 1 end] \n]
    set channel [open [file join $folder run.sp] w]
    puts $channel "x-offset bench on a stand-in"
    if {$cell ne ""} {
        puts $channel ".include [file join $::cases $cell]"
    }
    puts $channel ".param vdd=1.8 $params"
    puts $channel $body
    close $channel
    set status [catch {measure::ngspice $folder run.sp {^\s*error|not available|unknown subckt}} log]
    removeDirectory x_offset
    if {$status} {
        error $log
    }
    if {![regexp -line {^x_offset_mv = (\S+)$} $log -> value]} {
        error "no x_offset_mv in the log"
    }
    return [measure::number $value]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test x-offset-known {a multiplier with 3 mV of x offset reads 3 mV, and one with -2 mV reads -2 mV} -body {
    list [close_to [run_x_offset gilbert_ideal.spice {xos=3m}] 3.0 0.05] \
        [close_to [run_x_offset gilbert_ideal.spice {xos=-2m}] -2.0 0.05]
} -result {1 1}

test x-offset-no-x {a product that does not follow x fails instead of giving a figure} -body {
    run_x_offset gilbert_ideal.spice {xos=3m nox=1}
} -returnCodes error -match glob -result {ngspice in *error: the product does not follow x*}

test x-offset-no-cell {a deck without the cell fails} -body {
    run_x_offset "" {}
} -returnCodes error -match glob -result {ngspice*}

cleanupTests
