# coupling of clock nets into pump nets, from the capacitors of an extracted netlist
namespace eval coupling {}

proc coupling::read_file {path} {
    if {![file readable $path]} {
        error "missing input: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a SPICE capacitance, 0.123f or 1.2e-16, with an optional F after a scale
proc coupling::farads {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?(f)?$} $text -> mantissa scale unit]} {
        error "not a capacitance: '$text'"
    }
    if {$scale eq "" && $unit ne ""} {
        set scale f
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# lines of one subcircuit's body, without comments and with continuations joined
proc coupling::subcircuit {text cell} {
    set joined {}
    foreach line [split [string map {\r ""} $text] \n] {
        set line [string trim [lindex [split $line {$;}] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                error "a continuation line with nothing to continue: '$line'"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
            continue
        }
        lappend joined $line
    }

    set body {}
    set inside 0
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            lappend body $line
        } elseif {$inside && $keyword eq ".ends"} {
            return $body
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    error "no subcircuit $cell in the netlist"
}

# {nets} and {capacitance by sorted pair} of a subcircuit body, net names in lower case
proc coupling::capacitors {body} {
    set nets [lsearch -all -inline -not -glob [lrange [regexp -all -inline {\S+} [string tolower [lindex $body 0]]] 2 end] *=*]
    set pairs {}
    foreach line [lrange $body 1 end] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [string index [lindex $words 0] 0] {
            c {
                if {[llength $words] != 4} {
                    error "cannot read the capacitor line '$line'"
                }
                lassign $words -> first second value
                if {[catch {coupling::farads $value} farads]} {
                    error "cannot read the capacitor line '$line': $farads"
                }
                set key [lsort [list $first $second]]
                if {[dict exists $pairs $key]} {
                    set farads [expr {[dict get $pairs $key] + $farads}]
                }
                dict set pairs $key $farads
                lappend nets $first $second
            }
            . {
                error "unexpected '[lindex $words 0]' inside the subcircuit"
            }
            default {
                # device terminals stand before the first name=value and the model
                set end [lsearch -glob $words *=*]
                if {$end < 0} {
                    set end [llength $words]
                }
                lappend nets {*}[lrange $words 1 [expr {$end - 2}]]
            }
        }
    }
    if {![dict size $pairs]} {
        error "no capacitor in the subcircuit, so it was not extracted with capacitance"
    }
    return [list [lsort -unique $nets] $pairs]
}

proc coupling::between {pairs first second} {
    set key [lsort [list [string tolower $first] [string tolower $second]]]
    if {[dict exists $pairs $key]} {
        return [dict get $pairs $key]
    }
    return 0.0
}

proc coupling::figure_name {args} {
    regsub -all {[^a-z0-9_]} [string tolower [join $args _]] _ name
    return $name
}

# {name value} in aF: each clock net to each pump net, each clock's imbalance
# C(clock, positive) - C(clock, negative) over each pump pair, and the worst magnitude
proc coupling::figures {text cell clocks pumps} {
    if {![llength $clocks]} {
        error "no clock nets"
    }
    if {![llength $pumps] || [llength $pumps] % 2} {
        error "pump nets come in pairs, positive then negative: '$pumps'"
    }
    set named [string tolower [concat $clocks $pumps]]
    if {[llength [lsort -unique $named]] != [llength $named]} {
        error "a net is named twice among the clocks and pumps"
    }

    lassign [coupling::capacitors [coupling::subcircuit $text $cell]] nets pairs
    foreach net $named {
        if {[lsearch -exact $nets $net] < 0} {
            error "no net $net in subcircuit $cell"
        }
    }

    set result {}
    foreach clock $clocks {
        foreach pump $pumps {
            lappend result [coupling::figure_name $clock $pump af] [expr {[coupling::between $pairs $clock $pump] * 1e18}]
        }
    }
    set worst ""
    foreach clock $clocks {
        foreach {positive negative} $pumps {
            set imbalance [expr {([coupling::between $pairs $clock $positive] - [coupling::between $pairs $clock $negative]) * 1e18}]
            lappend result [coupling::figure_name $clock $positive minus $negative af] $imbalance
            if {$worst eq "" || abs($imbalance) > $worst} {
                set worst [expr {abs($imbalance)}]
            }
        }
    }
    lappend result worst_imbalance_af $worst
    return $result
}

proc coupling::main {arguments} {
    set options [dict create -netlist "" -cell "" -clocks "" -pumps ""]
    if {[llength $arguments] % 2} {
        error "usage: coupling.tcl -netlist FILE -cell NAME -clocks {NET ...} -pumps {POSITIVE NEGATIVE ...}"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "missing option $key"
        }
    }

    set text [coupling::read_file [dict get $options -netlist]]
    foreach {name value} [coupling::figures $text [dict get $options -cell] [dict get $options -clocks] [dict get $options -pumps]] {
        puts "$name = [format %.2f $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {coupling::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
