# parameters of the Verilog-A model from block runs, and the model's law against the transistors'
source [file join [file dirname [info script]] measure.tcl]
namespace eval modelfit {}

# least-squares line, {slope intercept}
proc modelfit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more pairs, got [llength $xs] and [llength $ys] values"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant <= 1e-30 * $sxx * $count} {
        error "a line needs two distinct abscissae"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $determinant}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

proc modelfit::mean {values} {
    if {![llength $values]} {
        error "no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc modelfit::geometric_mean {values} {
    if {![llength $values]} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        if {$value <= 0} {
            error "a geometric mean needs positive values, got $value"
        }
        set sum [expr {$sum + log($value)}]
    }
    return [expr {exp($sum / [llength $values])}]
}

proc modelfit::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# converter rows: Idc, x, PD - VREFT
proc modelfit::converter {rows} {
    lassign [line [column $rows 0] [column $rows 1]] gx x0
    if {$gx <= 0} {
        error "x falls as Idc rises"
    }
    lassign [line [column $rows 0] [column $rows 2]] drop
    # the converter holds PD to an ohm or so; the model takes at least 1 ohm
    return [dict create gx $gx x0 $x0 r_pd [expr {max(-$drop, 1.0)}]]
}

# squarer lines "squarer: phase P vpin V num I common I iin I"; the product is the part that
# changes sign with CHOP, and kq*v^2*(1 - cq*v^2) is fitted to it from 100 mV up
proc modelfit::squarer_points {text} {
    set points {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "squarer:*" $line]} {
            continue
        }
        set words [lrange $line 1 end]
        if {[llength $words] != 10 || [lindex $words 0] ne "phase" || [lindex $words 2] ne "vpin"
                || [lindex $words 4] ne "num" || [lindex $words 6] ne "common" || [lindex $words 8] ne "iin"} {
            error "garbled squarer line: '$line'"
        }
        set phase [lindex $words 1]
        if {$phase ne "0" && $phase ne "1"} {
            error "garbled squarer line: '$line'"
        }
        set point [dict create phase $phase]
        foreach {name word} [lrange $words 2 end] {
            dict set point $name [measure::number $word]
        }
        lappend points $point
    }
    if {![llength $points]} {
        error "no squarer lines in the log"
    }
    return $points
}

proc modelfit::squarer {points} {
    set high {}
    set low {}
    foreach point $points {
        if {[dict get $point phase]} {
            lappend high $point
        } else {
            lappend low $point
        }
    }
    if {[llength $high] != [llength $low] || [llength $high] < 3} {
        error "the squarer needs the same three or more inputs in each chop phase"
    }
    set squares {}
    set ratios {}
    set inputs {}
    set currents {}
    set commons {}
    foreach a $high b $low {
        set v [dict get $a vpin]
        if {abs($v - [dict get $b vpin]) > 1e-6 + 1e-4 * abs($v)} {
            error "the chop phases were run at different inputs"
        }
        lappend inputs $v
        lappend currents [dict get $a iin]
        lappend commons [dict get $a common] [dict get $b common]
        if {$v >= 0.1} {
            set product [expr {([dict get $a num] - [dict get $b num]) / 2.0}]
            lappend squares [expr {$v * $v}]
            lappend ratios [expr {$product / ($v * $v)}]
        }
    }
    if {[llength $squares] < 2} {
        error "the squarer needs two or more inputs from 100 mV up"
    }
    lassign [line $squares $ratios] slope kq
    if {$kq <= 0} {
        error "the squarer's product has the wrong sign"
    }
    lassign [line $currents $inputs] r_in
    return [dict create kq $kq cq [expr {-$slope / $kq}] r_in $r_in side_current [expr {[mean $commons] / 2.0}]]
}

# divider sweeps: rows of INUM (half the numerator), y - VCMY, x, load level in each file;
# kd*x is the numerator per volt of y, and kd is the geometric mean over phases and levels
proc modelfit::divider {sweeps} {
    if {![llength $sweeps]} {
        error "no divider sweeps"
    }
    set values {}
    set loads {}
    foreach rows $sweeps {
        set numerators {}
        foreach current [column $rows 0] {
            lappend numerators [expr {2.0 * $current}]
        }
        lassign [line $numerators [column $rows 1]] slope
        set x [mean [column $rows 2]]
        if {$slope <= 0 || $x <= 0} {
            error "y falls as the numerator rises, or x is not positive"
        }
        lappend values [expr {1.0 / ($slope * $x)}]
        lappend loads {*}[column $rows 3]
    }
    set kd [geometric_mean $values]
    set spread [expr {20.0 * log10([measure::worst $values max] / [measure::worst $values min])}]
    return [dict create kd $kd spread_db $spread load [mean $loads]]
}

# a block deck's inner nets of the core, xdut.INSTANCE.NET, named as NETLIST has them: kept where
# the netlist's divider_core holds INSTANCE, renamed to xdut.INSTANCE_NET where it is flat, as an
# extracted core is; a net that the netlist has under neither name fails
proc modelfit::core_nets {deck netlist} {
    if {![regexp -nocase {(?:^|\n)\s*\.subckt\s+divider_core\s(.*?)\n\s*\.ends} $netlist -> body]} {
        error "the netlist has no divider_core"
    }
    set result ""
    set from 0
    foreach {whole instance net} [regexp -all -inline -indices -nocase {xdut\.(x[a-z0-9_]+)\.([a-z0-9_]+)} $deck] {
        set name [string range $deck {*}$instance]
        set flat ${name}_[string range $deck {*}$net]
        if {[regexp -nocase -line "^\\s*${name}\\s" $body]} {
            set replacement xdut.$name.[string range $deck {*}$net]
        } elseif {[regexp -nocase "(^|\\s)${flat}(\\s|\$)" $body]} {
            set replacement xdut.$flat
        } else {
            error "the netlist has no net for [string range $deck {*}$whole]"
        }
        append result [string range $deck $from [expr {[lindex $whole 0] - 1}]] $replacement
        set from [expr {[lindex $whole 1] + 1}]
    }
    return $result[string range $deck $from end]
}

# y's range from a sweep well past full scale either way
proc modelfit::range {rows} {
    set outputs [column $rows 1]
    set high [measure::worst $outputs max]
    set low [measure::worst $outputs min]
    if {$high <= 0 || $low >= 0} {
        error "the range sweep does not cross zero"
    }
    return [dict create y_max $high y_min $low]
}

# averager: series resistance and the pole with the bench's load taken out
proc modelfit::averager {r_avg bandwidth load} {
    if {$r_avg <= 0 || $bandwidth <= 0} {
        error "the averager's resistance and bandwidth must be positive"
    }
    set tau [expr {1.0 / (2 * acos(-1) * $bandwidth) - $r_avg * $load}]
    if {$tau <= 0} {
        error "the averager's pole is all load"
    }
    return [dict create r_avg $r_avg tau_avg $tau]
}

# dB of the model's signal against the transistors' at each of their signal points
proc modelfit::law_differences {model transistors} {
    set differences {}
    foreach point $transistors {
        set idc [dict get $point idc]
        set vs [dict get $point vs]
        if {$vs == 0} {
            continue
        }
        set reference [measure::signal $transistors $idc $vs]
        set signal [measure::signal $model $idc $vs]
        if {$reference <= 0 || $signal <= 0} {
            error "the signal at idc $idc and vs $vs is not positive"
        }
        lappend differences [list $idc $vs [expr {20.0 * log10($signal / $reference)}]]
    }
    if {![llength $differences]} {
        error "no signal points"
    }
    return $differences
}

proc modelfit::worst_difference {differences} {
    set magnitudes {}
    foreach difference $differences {
        lappend magnitudes [expr {abs([lindex $difference 2])}]
    }
    return [measure::worst $magnitudes max]
}

# the .model line, parameters in a fixed order
proc modelfit::card {name parameters} {
    set words [list .model $name snr_estimator_model]
    foreach key [lsort [dict keys $parameters]] {
        lappend words "$key=[format %.6g [dict get $parameters $key]]"
    }
    return [join $words " "]
}
