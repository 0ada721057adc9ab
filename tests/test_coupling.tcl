package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts coupling.tcl]
set cases [file join [file dirname [info script]] cases]
set script [file join [file dirname [info script]] .. scripts coupling.tcl]

proc figures_of {file clocks pumps} {
    set result {}
    foreach {name value} [coupling::figures [coupling::read_file $::cases/$file] core $clocks $pumps] {
        lappend result $name [format %.2f $value]
    }
    return $result
}

test farads-forms {values as Magic and signoff write them} -body {
    list [coupling::farads 0.13285f] [coupling::farads 1.2e-16] [coupling::farads 30a] [coupling::farads 2fF] [coupling::farads 0]
} -result {1.3285e-16 1.2e-16 3e-17 2e-15 0.0}

test farads-garbled {a value that is no capacitance fails} -body {
    coupling::farads 0.1q
} -returnCodes error -result {not a capacitance: '0.1q'}

test coupling-known {each clock to each pump, summed over lines and both node orders, other cells left out} -body {
    figures_of coupling_core.spice {CHOP ch chb} {ip in}
} -result {chop_ip_af 0.00 chop_in_af 0.00 ch_ip_af 120.00 ch_in_af 250.00 chb_ip_af 190.00 chb_in_af 30.00\
    chop_ip_minus_in_af 0.00 ch_ip_minus_in_af -130.00 chb_ip_minus_in_af 160.00 worst_imbalance_af 160.00}

test coupling-sign {the imbalance turns over with the pump pair} -body {
    set figures [figures_of coupling_core.spice {ch chb} {in ip}]
    list [dict get $figures ch_in_minus_ip_af] [dict get $figures chb_in_minus_ip_af]
} -result {130.00 -160.00}

test coupling-worst {the worst magnitude whichever clock comes first and whatever its sign} -body {
    list [dict get [figures_of coupling_core.spice {ch chb} {ip in}] worst_imbalance_af] \
        [dict get [figures_of coupling_core.spice {chb ch} {ip in}] worst_imbalance_af] \
        [dict get [figures_of coupling_core.spice {ch chb} {in ip}] worst_imbalance_af] \
        [dict get [figures_of coupling_core.spice {chb ch} {in ip}] worst_imbalance_af]
} -result {160.00 160.00 160.00 160.00}

test coupling-pairs {each pump pair gives its own imbalance} -body {
    set figures [figures_of coupling_core.spice {ch chb} {ip in fp fn}]
    list [dict get $figures ch_fn_af] [dict get $figures ch_fp_minus_fn_af] [dict get $figures chb_fp_minus_fn_af] \
        [dict get $figures chb_ip_minus_in_af] [dict get $figures worst_imbalance_af]
} -result {15.00 25.00 -70.00 160.00 160.00}

test coupling-missing {a missing netlist fails} -body {
    coupling::read_file $cases/coupling_none.spice
} -returnCodes error -match glob -result {missing input:*}

test coupling-garbled {an unreadable capacitor value fails} -body {
    figures_of coupling_garbled.spice {ch chb} {ip in}
} -returnCodes error -result {cannot read the capacitor line 'C0 ch ip 0.1q': not a capacitance: '0.1q'}

test coupling-short {a capacitor line without its value fails} -body {
    figures_of coupling_short.spice {ch chb} {ip in}
} -returnCodes error -result {cannot read the capacitor line 'C1 chb in'}

test coupling-schematic {a netlist without capacitors fails} -body {
    figures_of coupling_schematic.spice {ch chb} {ip in}
} -returnCodes error -match glob -result {no capacitor in the subcircuit*}

test coupling-unended {a subcircuit without .ends fails} -body {
    figures_of coupling_unended.spice {ch chb} {ip in}
} -returnCodes error -result {subcircuit core has no .ends}

test coupling-cell {a cell that the netlist lacks fails} -body {
    coupling::figures [coupling::read_file $cases/coupling_core.spice] divider_core {ch chb} {ip in}
} -returnCodes error -result {no subcircuit divider_core in the netlist}

test coupling-unknown-clock {a clock net that the cell lacks fails} -body {
    figures_of coupling_core.spice {ch chx} {ip in}
} -returnCodes error -result {no net chx in subcircuit core}

test coupling-unknown-pump {a pump net that the cell lacks fails} -body {
    figures_of coupling_core.spice {ch chb} {ip gn}
} -returnCodes error -result {no net gn in subcircuit core}

test coupling-odd-pumps {pump nets that do not pair up fail} -body {
    figures_of coupling_core.spice {ch chb} {ip in sa}
} -returnCodes error -match glob -result {pump nets come in pairs*}

test coupling-twice {a net named both as clock and pump fails} -body {
    figures_of coupling_core.spice {ch ip} {ip in}
} -returnCodes error -result {a net is named twice among the clocks and pumps}

test command-known {the command prints the figures} -body {
    set lines [split [exec [info nameofexecutable] $script -netlist $cases/coupling_core.spice -cell core \
        -clocks "ch chb" -pumps "ip in"] \n]
    list [llength $lines] [lindex $lines 1] [lindex $lines end]
} -result {7 {ch_in_af = 250.00} {worst_imbalance_af = 160.00}}

test command-missing {the command exits non-zero without its netlist} -body {
    list [catch {exec [info nameofexecutable] $script -netlist $cases/coupling_none.spice -cell core \
        -clocks "ch chb" -pumps "ip in"} message] [string match "*missing input*" $message]
} -result {1 1}

test command-option {an unknown or missing option fails} -body {
    list [catch {exec [info nameofexecutable] $script -netlist $cases/coupling_core.spice -cell core -clock "ch" -pumps "ip in"}] \
        [catch {exec [info nameofexecutable] $script -netlist $cases/coupling_core.spice -cell core -pumps "ip in"}]
} -result {1 1}

cleanupTests
