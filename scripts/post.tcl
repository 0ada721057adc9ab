# figures of one bench run, from the files that ngspice left in SIGNOFF_DIR
source [file join [file dirname [info script]] measure.tcl]

proc print {name value} {
    puts "$name = $value"
}

proc responses {folder pattern} {
    set files [lsort [glob -nocomplain -directory $folder $pattern]]
    if {![llength $files]} {
        error "no $pattern in $folder"
    }
    set result {}
    foreach path $files {
        dict set result [file rootname [file tail $path]] [measure::response $path]
    }
    return $result
}

# margin at each loop's first unity crossing, logged with any later crossing
proc worst_margin {loops} {
    set margins {}
    dict for {name rows} $loops {
        set crossing [measure::crossover $rows]
        set margin [dict get $crossing margin]
        puts "loop $name: crossover [format %.4g [dict get $crossing frequency]] Hz, margin [format %.2f $margin] deg"
        foreach frequency [dict get $crossing later] {
            puts "loop $name: |T| rises through unity again at [format %.4g $frequency] Hz"
        }
        lappend margins $margin
    }
    return [measure::worst $margins min]
}

# device classes of the noise bench by ngspice device name, checked in order; a resistor is
# known by its element letter, and the rest is "other"
set noise_classes {
    loads {*.xdivider.xml[pn].*}
    quads {*.xsquarer.xg1.xq[ab][12].* *.xdivider.xg2.xq[ab][12].*}
    correction {*.xdivider.xota.xmr[12].*}
    input_pair {*.xdivider.xota.xm[12].*}
    resistors {r*}
}

proc post {mode folder constants_file} {
    global noise_classes
    set log [measure::read_file [file join $folder run.log]]
    switch -- $mode {
        law {
            set constants [measure::constants $constants_file]
            foreach row [measure::law_errors [measure::points $log] [dict get $constants k_fit]] {
                lassign $row idc vs error
                puts "law point: idc $idc vs $vs error $error dB"
                print error_db $error
            }
        }
        function {
            foreach error [measure::function_errors [measure::points $log]] {
                print ratio_error_db $error
            }
        }
        dinj {
            set loops {}
            foreach path [lsort [glob -nocomplain -directory $folder dinj_*.txt]] {
                dict set loops [file rootname [file tail $path]] [measure::double_injection [measure::injection $path]]
            }
            if {![dict size $loops]} {
                error "no dinj_*.txt in $folder"
            }
            print pm_deg [worst_margin $loops]
        }
        bandwidth {
            set widths {}
            dict for {name rows} [responses $folder gain_*.txt] {
                set width [measure::bandwidth $rows 1e3]
                puts "gain $name: -3 dB at [format %.4g $width] Hz"
                lappend widths [expr {$width / 1e3}]
            }
            print bw_khz [measure::worst $widths min]
        }
        squarer {
            set widths {}
            set gains {}
            dict for {name rows} [responses $folder squarer_*.txt] {
                set width [measure::bandwidth $rows 1e4]
                puts "squarer $name: -3 dB at [format %.4g $width] Hz"
                lappend widths [expr {$width / 1e6}]
                dict set gains $name [lindex [lindex $rows 0] 1]
            }
            foreach phase {low high} {
                if {[dict exists $gains squarer_${phase}_mv250] && [dict exists $gains squarer_${phase}_mv500]} {
                    set ratio [expr {[dict get $gains squarer_${phase}_mv500] / [dict get $gains squarer_${phase}_mv250]}]
                    print gain_ratio_$phase $ratio
                }
            }
            print bw_mhz [measure::worst $widths min]
        }
        offset {
            set constants [measure::constants $constants_file]
            set out [measure::value $log out_settled]
            foreach name {swing_highest swing_lowest} {
                set swing [measure::value $log $name]
                if {abs($swing) > 0.6} {
                    error "y did not settle inside its range: $name is [format %.3f $swing] V from VCMY"
                }
            }
            print out_pct [measure::offset_pct $out [dict get $constants full_scale]]
        }
        power {
            set supply [measure::value $log supply_volts]
            set total [measure::value $log supply_amps]
            set photo [measure::value $log photo_amps]
            if {$total <= 0 || $supply <= 0} {
                error "supply current or voltage is not positive"
            }
            print supply_uw [expr {($total - $photo) * $supply * 1e6}]

            # the specification's budget in uA; the averager is passive, so its share goes to bias
            set budgets {bias 30 converter 40 squarer 50 divider 50}
            set currents [measure::block_currents $log {bias bias converter tia squarer squarer divider divider} tia]
            set sum 0.0
            dict for {block amps} $currents {
                set microamps [expr {$amps * 1e6}]
                set budget [dict get $budgets $block]
                set over [expr {$microamps - $budget}]
                puts [format "%s: %.1f uA against a budget of %g uA, %.1f uA %s" $block $microamps $budget \
                    [expr {abs($over)}] [expr {$over > 0 ? "over" : "under"}]]
                print ${block}_amps_ua $microamps
                print ${block}_budget_ua $budget
                print ${block}_over_ua $over
                set sum [expr {$sum + $microamps}]
            }
            set budget [tcl::mathop::+ {*}[dict values $budgets]]
            print blocks_amps_ua $sum
            print blocks_budget_ua $budget
            print blocks_over_ua [expr {$sum - $budget}]
        }
        startup {
            set ramped [measure::value $log out_ramped]
            set settled [measure::value $log out_settled]
            if {$ramped <= 0 || $settled <= 0} {
                print error_db nan
            } else {
                print error_db [expr {abs(20.0 * log10($ramped / $settled))}]
            }
        }
        noise {
            set totals {}
            set whites {}
            foreach phase {high low} {
                set signal [expr {[measure::value $log out_tone_$phase] - [measure::value $log out_zero_$phase]}]
                set noise [measure::noise_summary [file join $folder summary_$phase.txt]]
                set total [measure::noise_pct [dict get $noise total] $signal]
                set white [measure::noise_pct [dict get $noise white] $signal]
                puts [format "phase %s: signal %.4g mV, noise %.4g uV rms, %.4g uV of it flicker" $phase \
                    [expr {$signal * 1e3}] [expr {[dict get $noise total] * 1e6}] [expr {[dict get $noise flicker] * 1e6}]]
                print noise_pct_$phase $total
                print white_pct_$phase $white
                lappend totals $total
                lappend whites $white

                # white noise of each device class beside the signal
                dict for {class figures} [measure::noise_classes [file join $folder summary_$phase.txt] $noise_classes] {
                    set rms [dict get $figures white]
                    puts [format "phase %s, %s: %d devices, %.4g mV white, %.4g mV with flicker, %.3g%% of the white power" \
                        $phase $class [dict get $figures devices] [expr {$rms * 1e3}] [expr {[dict get $figures total] * 1e3}] \
                        [expr {100.0 * ($rms / [dict get $noise white]) ** 2}]]
                    print white_${class}_mv_$phase [expr {$rms * 1e3}]
                    print white_${class}_pct_$phase [measure::noise_pct $rms $signal]
                }
            }
            print noise_pct [measure::worst $totals max]
            print white_pct [measure::worst $whites max]
        }
        settle {
            set constants [measure::constants $constants_file]
            set period [expr {1.0 / [measure::value $log fchop_hz]}]
            set step [measure::value $log step_s]
            set band [expr {0.01 * [dict get $constants full_scale]}]
            set figures [measure::settling [measure::columns [file join $folder settle.txt] 2 time] $period $step $band]
            print peak_mv [expr {abs([dict get $figures peak]) * 1e3}]
            print settle_us [expr {[dict get $figures settle] * 1e6}]
            print tail_pct [dict get $figures tail_pct]
            print ring_pct [dict get $figures ring_pct]
        }
        default {
            error "unknown mode '$mode'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/post.tcl MODE"
        exit 2
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {post [lindex $argv 0] $env(SIGNOFF_DIR) benches/constants.inc} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
