# figures of the estimator's benches, computed from ngspice logs and wrdata files
namespace eval measure {}

proc measure::number {text} {
    set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    return [expr {$mantissa * [dict get $suffixes [string tolower $suffix]]}]
}

proc measure::read_file {path} {
    if {![file readable $path]} {
        error "missing input: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# lines "point: idc 2u vs 0.5 out 0.401" written by the law and function benches
proc measure::points {text} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "point:*" [string trim $line]]} {
            continue
        }
        set words [lrange [string trim $line] 1 end]
        if {[llength $words] != 6 || [lindex $words 0] ne "idc" || [lindex $words 2] ne "vs" || [lindex $words 4] ne "out"} {
            error "garbled point line: '$line'"
        }
        lappend found [dict create \
            idc [number [lindex $words 1]] vs [number [lindex $words 3]] out [number [lindex $words 5]]]
    }
    if {![llength $found]} {
        error "no point lines in the log"
    }
    return $found
}

# one batch run of DECK in FOLDER, logged to run.log there; a failed run, or a log line that
# matches REFUSED, fails
proc measure::ngspice {folder deck refused} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b -o run.log $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $output"
    }
    set log [read_file [file join $folder run.log]]
    foreach line [split $log \n] {
        if {[regexp -nocase $refused $line]} {
            error "ngspice in $folder: $line"
        }
    }
    return $log
}

# values printed as "name = number" by meas and print
proc measure::value {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string tolower $name]\\s*=\\s*(\\S+)" [string tolower $line] -> word]} {
            lappend found [number $word]
        }
    }
    if {![llength $found]} {
        error "no value '$name' in the log"
    }
    return [lindex $found end]
}

proc measure::zero_output {points idc} {
    foreach point $points {
        if {[dict get $point vs] == 0 && abs([dict get $point idc] - $idc) <= 1e-6 * $idc} {
            return [dict get $point out]
        }
    }
    error "no zero-vs point at idc $idc"
}

# error in dB of out - out(vs = 0) against k vs^2 / idc; nan where the difference has the wrong sign
proc measure::law_errors {points k} {
    if {$k <= 0} {
        error "k must be positive"
    }
    set errors {}
    foreach point $points {
        dict with point {
            if {$vs == 0} {
                continue
            }
            set signal [expr {$out - [zero_output $points $idc]}]
            set expected [expr {$k * $vs * $vs / $idc}]
            if {$signal <= 0} {
                lappend errors [list $idc $vs nan]
            } else {
                lappend errors [list $idc $vs [expr {abs(20.0 * log10($signal / $expected))}]]
            }
        }
    }
    if {![llength $errors]} {
        error "no signal points"
    }
    return $errors
}

# k that minimises the summed squared dB error of the signal points
proc measure::fit_k {points} {
    set sum 0.0
    set count 0
    foreach point $points {
        dict with point {
            if {$vs == 0} {
                continue
            }
            set signal [expr {$out - [zero_output $points $idc]}]
            if {$signal <= 0} {
                error "signal at idc $idc and vs $vs is not positive"
            }
            set sum [expr {$sum + log($signal * $idc / ($vs * $vs))}]
            incr count
        }
    }
    if {!$count} {
        error "no signal points"
    }
    return [expr {exp($sum / $count)}]
}

proc measure::signal {points idc vs} {
    foreach point $points {
        if {abs([dict get $point idc] - $idc) <= 1e-6 * $idc && abs([dict get $point vs] - $vs) <= 1e-6 * $vs} {
            return [expr {[dict get $point out] - [zero_output $points $idc]}]
        }
    }
    error "no point at idc $idc and vs $vs"
}

# ratio errors of the main function: a tenth of the ambient and half the amplitude
proc measure::function_errors {points} {
    set base [signal $points 10e-6 0.5]
    set bright [signal $points 100e-6 0.5]
    set half [signal $points 10e-6 0.25]
    set result {}
    foreach {numerator denominator expected} [list $base $bright 20.0 $base $half [expr {20.0 * log10(4.0)}]] {
        if {$numerator <= 0 || $denominator <= 0} {
            lappend result nan
        } else {
            lappend result [expr {abs(20.0 * log10($numerator / $denominator) - $expected)}]
        }
    }
    return $result
}

# wrdata file with a header line "frequency ..." and the given number of columns
proc measure::columns {path count {scale frequency}} {
    set rows {}
    set lines [split [string trim [read_file $path]] \n]
    set header [lindex $lines 0]
    if {[llength $header] != $count || [lindex $header 0] ne $scale} {
        error "$path: header is not '$scale' and [expr {$count - 1}] columns"
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $count} {
            error "$path: garbled row '$line'"
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                error "$path: garbled row '$line'"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return $rows
}

# frequency real(x) imag(x)
proc measure::response {path} {
    columns $path 3
}

# frequency real(vx) imag(vx) real(vy) imag(vy) real(ix) imag(ix)
proc measure::injection {path} {
    columns $path 7
}

proc measure::complex_divide {a b c d} {
    set magnitude [expr {$c * $c + $d * $d}]
    if {$magnitude == 0} {
        error "division by zero in the loop gain"
    }
    list [expr {($a * $c + $b * $d) / $magnitude}] [expr {($b * $c - $a * $d) / $magnitude}]
}

# Middlebrook's combination of a series voltage injection (vy - vx = 1) and a
# current injection of 1 A into the load side y, where ix flows from y into the
# driver side: Tv = -vx/vy, Ti = ix/(1 - ix), T = (Tv Ti - 1)/(Tv + Ti + 2)
proc measure::double_injection {rows} {
    set result {}
    foreach row $rows {
        lassign $row frequency vx_re vx_im vy_re vy_im ix_re ix_im
        lassign [complex_divide [expr {-$vx_re}] [expr {-$vx_im}] $vy_re $vy_im] tv_re tv_im
        lassign [complex_divide $ix_re $ix_im [expr {1.0 - $ix_re}] [expr {-$ix_im}]] ti_re ti_im
        set top_re [expr {$tv_re * $ti_re - $tv_im * $ti_im - 1.0}]
        set top_im [expr {$tv_re * $ti_im + $tv_im * $ti_re}]
        set bottom_re [expr {$tv_re + $ti_re + 2.0}]
        set bottom_im [expr {$tv_im + $ti_im}]
        lappend result [concat $frequency [complex_divide $top_re $top_im $bottom_re $bottom_im]]
    }
    return $result
}

proc measure::phase_deg {real imaginary} {
    return [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
}

# gain crossover (the first fall of |T| through unity): its frequency, its phase
# margin, and the frequencies where |T| rises through unity again above it
proc measure::crossover {rows} {
    set previous {}
    set unwrapped ""
    set found {}
    foreach row $rows {
        lassign $row frequency real imaginary
        set gain [expr {hypot($real, $imaginary)}]
        set phase [phase_deg $real $imaginary]
        if {$unwrapped ne ""} {
            while {$phase - $unwrapped > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $unwrapped < -180} { set phase [expr {$phase + 360}] }
        }
        set unwrapped $phase
        if {$previous ne ""} {
            lassign $previous last_frequency last_gain last_phase
            if {![dict exists $found margin] && $last_gain >= 1.0 && $gain < 1.0} {
                set fraction [expr {log($last_gain) / (log($last_gain) - log($gain))}]
                set margin [expr {180.0 + $last_phase + $fraction * ($phase - $last_phase)}]
                while {$margin > 180} { set margin [expr {$margin - 360}] }
                while {$margin <= -180} { set margin [expr {$margin + 360}] }
                dict set found margin $margin
                dict set found frequency [expr {exp(log($last_frequency) + $fraction * (log($frequency) - log($last_frequency)))}]
                dict set found later {}
            } elseif {[dict exists $found margin] && $last_gain < 1.0 && $gain >= 1.0} {
                dict lappend found later $frequency
            }
        }
        set previous [list $frequency $gain $phase]
    }
    if {![dict exists $found margin]} {
        error "|T| never crosses unity"
    }
    return $found
}

proc measure::phase_margin {rows} {
    return [dict get [crossover $rows] margin]
}

# first frequency above the reference where the gain is 3 dB below its value there
proc measure::bandwidth {rows reference} {
    set reference_gain ""
    set previous {}
    foreach row $rows {
        lassign $row frequency real imaginary
        set gain [expr {hypot($real, $imaginary)}]
        if {$reference_gain eq ""} {
            if {$frequency < $reference * (1 - 1e-9)} {
                set previous [list $frequency $gain]
                continue
            }
            if {![llength $previous] && $frequency > $reference * (1 + 1e-9)} {
                error "the response starts above the reference frequency"
            }
            set reference_gain $gain
            if {$reference_gain == 0} {
                error "zero gain at the reference frequency"
            }
            set limit [expr {$reference_gain / sqrt(2.0)}]
            set previous [list $frequency $gain]
            continue
        }
        lassign $previous last_frequency last_gain
        if {$gain < $limit && $last_gain >= $limit} {
            set fraction [expr {log($last_gain / $limit) / log($last_gain / $gain)}]
            return [expr {exp(log($last_frequency) + $fraction * (log($frequency) - log($last_frequency)))}]
        }
        set previous [list $frequency $gain]
    }
    error "the gain never falls 3 dB below its value at $reference Hz"
}

# mean of a sampled waveform {time value} over each whole period from time zero, with the
# samples interpolated at the period edges
proc measure::period_means {rows period} {
    if {$period <= 0} {
        error "the period must be positive"
    }
    set means {}
    set edge $period
    set area 0.0
    set previous {}
    foreach row $rows {
        lassign $row time value
        if {[llength $previous]} {
            lassign $previous last_time last_value
            if {$time <= $last_time} {
                error "time does not rise at $time"
            }
            while {$time >= $edge} {
                set at [expr {$last_value + ($value - $last_value) * ($edge - $last_time) / ($time - $last_time)}]
                set area [expr {$area + ($edge - $last_time) * ($last_value + $at) / 2.0}]
                lappend means [expr {$area / $period}]
                set area 0.0
                set last_time $edge
                set last_value $at
                set edge [expr {$edge + $period}]
            }
            set area [expr {$area + ($time - $last_time) * ($last_value + $value) / 2.0}]
        } elseif {$time != 0} {
            error "the waveform starts at $time, not at zero"
        }
        set previous $row
    }
    return $means
}

# settling of a step response from its period means: the largest deviation from the final
# value after the step (the mean of the last eight periods), the time from the step until the
# means stay within BAND of the final value, and two shares of the peak (or of the band,
# whichever is larger, so that a response already inside the band does not read its noise):
# tail_pct, the first period of the opposite sign after the peak, and ring_pct, how far the
# opposite lobe grows beyond that first period; a response that crosses its final value once
# and returns monotonically (a fast kick followed by a slow integrator's tail) has a tail but
# no ring, while an underdamped loop builds its opposite lobe after the crossing
proc measure::settling {rows period step band} {
    if {$band <= 0} {
        error "the band must be positive"
    }
    set means [period_means $rows $period]
    set first [expr {int(ceil($step / $period - 1e-9))}]
    if {[llength $means] - $first < 16} {
        error "fewer than 16 whole periods after the step"
    }
    set final [expr {[tcl::mathop::+ {*}[lrange $means end-7 end]] / 8.0}]
    set deviations {}
    foreach mean [lrange $means $first end] {
        lappend deviations [expr {$mean - $final}]
    }
    set peak 0.0
    set peak_at 0
    set index 0
    set last_out -1
    foreach deviation $deviations {
        if {abs($deviation) > abs($peak)} {
            set peak $deviation
            set peak_at $index
        }
        if {abs($deviation) > $band} {
            set last_out $index
        }
        incr index
    }
    set opposite 0.0
    set tail {}
    foreach deviation [lrange $deviations $peak_at end] {
        if {$deviation * $peak < 0} {
            if {$tail eq {}} {
                set tail [expr {abs($deviation)}]
            }
            set opposite [expr {max($opposite, abs($deviation))}]
        }
    }
    if {$tail eq {}} {
        set tail 0.0
    }
    set scale [expr {max(abs($peak), $band)}]
    set settle [expr {($first + $last_out + 1) * $period - $step}]
    dict create peak $peak settle [expr {max($settle, 0.0)}] \
        tail_pct [expr {100.0 * $tail / $scale}] ring_pct [expr {100.0 * ($opposite - $tail) / $scale}]
}

# zero-amplitude output as a share of full scale, a magnitude
proc measure::offset_pct {out full_scale} {
    if {$full_scale <= 0} {
        error "full scale must be positive"
    }
    return [expr {abs($out) / $full_scale * 100.0}]
}

# supply current of each block in A, from the power deck's branch currents; BLOCKS pairs each
# block with its branch, and PHOTO_BRANCH carries the photocurrent, which is taken off it
proc measure::block_currents {text blocks photo_branch} {
    set photo [value $text photo_amps]
    set supply [expr {[value $text supply_amps] - $photo}]
    if {$supply <= 0} {
        error "supply current less the photocurrent is not positive"
    }
    set result {}
    set sum 0.0
    foreach {block branch} $blocks {
        set amps [value $text ${branch}_amps]
        if {$branch eq $photo_branch} {
            set amps [expr {$amps - $photo}]
        }
        if {$amps <= 0} {
            error "$block draws no current from its branch"
        }
        dict set result $block $amps
        set sum [expr {$sum + $amps}]
    }

    # a branch left out of the deck or counted twice shows here
    if {abs($sum - $supply) > 0.01 * $supply} {
        error [format "the blocks draw %.4g uA in all against %.4g uA from the supply" \
            [expr {$sum * 1e6}] [expr {$supply * 1e6}]]
    }
    return $result
}

proc measure::worst {values direction} {
    if {![llength $values]} {
        error "no values"
    }
    set worst ""
    foreach value $values {
        if {[string equal -nocase $value nan]} {
            return nan
        }
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
        if {$worst eq "" || ($direction eq "max" && $value > $worst) || ($direction eq "min" && $value < $worst)} {
            set worst $value
        }
    }
    return $worst
}

# "name = value" lines of a noise2 summary written by print all, as a dict
proc measure::noise_entries {path} {
    set entries {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name word] || ![string is double -strict $word]} {
            error "$path: garbled line '$line'"
        }
        dict set entries $name [expr {double($word)}]
    }
    return $entries
}

# total output noise in V rms and its flicker part from a noise2 summary, where flicker
# generators have names ending in 1overf
proc measure::noise_summary {path} {
    set total ""
    set flicker 0.0
    set count 0
    dict for {name value} [noise_entries $path] {
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[string match onoise_total* $name] && [string match *1overf $name]} {
            set flicker [expr {$flicker + $value * $value}]
            incr count
        }
    }
    if {$total eq ""} {
        error "$path: no onoise_total"
    }
    if {$total <= 0} {
        error "$path: onoise_total is not positive"
    }
    if {!$count} {
        error "$path: no flicker generators"
    }
    set flicker [expr {sqrt($flicker)}]
    if {$flicker > $total * (1 + 1e-6)} {
        error "$path: flicker noise exceeds the total"
    }
    set white [expr {sqrt(max(0.0, $total * $total - $flicker * $flicker))}]
    return [dict create total $total flicker $flicker white $white]
}

proc measure::device_class {classes device} {
    dict for {class patterns} $classes {
        foreach pattern $patterns {
            if {[string match -nocase $pattern $device]} {
                return $class
            }
        }
    }
    return other
}

# output noise of each device class in V rms, total and white, from a noise2 summary.
# ngspice names a device's integrated noise onoise_total.DEVICE for BSIM models and
# onoise_total_DEVICE for the others, and each of its generators by one more ".source" or
# "_source" (m.xdut.xdivider.xmlp.msky130_fd_pr__pfet_01v8.id, r.xdut.xaverager.xrp1.rbody_thermal).
# CLASSES pairs each class with glob patterns over DEVICE; a device goes to the first class that
# matches and to "other" when none does
proc measure::noise_classes {path classes} {
    set entries [noise_entries $path]
    set summary [noise_summary $path]

    # device totals and their flicker generators
    set devices {}
    set flickers {}
    dict for {name value} $entries {
        if {$name eq "onoise_total" || ![regexp {^onoise_total[._](.+)$} $name -> device]} {
            continue
        }
        if {$value < 0} {
            error "$path: negative noise at '$name'"
        }
        if {[regexp {^(.+)[._]([^._]+)$} $name -> parent source] && $parent ne "onoise_total"
                && [dict exists $entries $parent]} {
            if {[string match *1overf $source]} {
                dict set flickers $parent $value
            }
            continue
        }
        dict set devices $name $device
    }
    if {![dict size $devices]} {
        error "$path: no device noise"
    }

    set powers {}
    foreach class [concat [dict keys $classes] other] {
        dict set powers $class {0.0 0.0 0}
    }
    dict for {name device} $devices {
        set class [device_class $classes $device]
        set power [expr {[dict get $entries $name] ** 2}]
        set flicker [expr {[dict exists $flickers $name] ? [dict get $flickers $name] ** 2 : 0.0}]
        if {$flicker > $power * (1 + 1e-6)} {
            error "$path: flicker noise of $device exceeds its total"
        }
        lassign [dict get $powers $class] total white count
        dict set powers $class [list [expr {$total + $power}] [expr {$white + max(0.0, $power - $flicker)}] \
            [incr count]]
    }

    # powers add; a class that finds no device means a renamed instance
    set result {}
    set total_power 0.0
    set white_power 0.0
    dict for {class figures} $powers {
        lassign $figures total white count
        if {!$count && $class ne "other"} {
            error "$path: no device in class $class"
        }
        set total_power [expr {$total_power + $total}]
        set white_power [expr {$white_power + $white}]
        dict set result $class [dict create total [expr {sqrt($total)}] white [expr {sqrt($white)}] devices $count]
    }
    foreach {name power} [list total $total_power white $white_power] {
        set expected [expr {[dict get $summary $name] ** 2}]
        if {abs($power - $expected) > 1e-4 * [dict get $summary total] ** 2} {
            error [format "%s: the classes' %s noise adds up to %.4g uV against %.4g uV" $path $name \
                [expr {sqrt($power) * 1e6}] [expr {sqrt($expected) * 1e6}]]
        }
    }
    return $result
}

# rms noise as a share of the signal, in percent
proc measure::noise_pct {rms signal} {
    if {$signal <= 0} {
        error "signal must be positive"
    }
    if {$rms < 0} {
        error "noise must not be negative"
    }
    return [expr {$rms / $signal * 100.0}]
}

# design constants: ".param name = value" lines of the generated file
proc measure::constants {path} {
    set found {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name word]} {
            dict set found $name [number $word]
        }
    }
    foreach name {k_fit full_scale} {
        if {![dict exists $found $name]} {
            error "$path has no $name"
        }
    }
    return $found
}
