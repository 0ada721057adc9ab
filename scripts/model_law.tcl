# model_law: fits the Verilog-A model to block runs at this corner, then compares its row-1 law with
# the transistors'; run by signoff from the project's root with SIGNOFF_DIR, _HEADER, _NETLIST set
source [file join [file dirname [info script]] model_fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set osdi [file join $root build/model/snr_estimator.osdi]
if {![file readable $osdi]} {
    error "no compiled model at $osdi (make model)"
}

proc print {name value} {
    puts "$name = [format %.6g $value]"
}

# the deck with its title first, the models and cells after it, relative includes made absolute,
# any extra lines just ahead of its control block, where their .param lines win, and the core's
# inner nets named as the netlist in extra's nets has them
proc compose {deck prelude extra} {
    set text [measure::read_file $deck]
    if {[dict exists $extra nets]} {
        set text [modelfit::core_nets $text [dict get $extra nets]]
    }
    set lines [split [string trimright $text] \n]
    set directory [file dirname [file normalize $deck]]
    set text [lindex $lines 0]\n[join $prelude \n]\n
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            if {[dict exists $extra replace $path]} {
                set path [dict get $extra replace $path]
            }
            set line ".include [file normalize [file join $directory $path]]"
        }
        if {[string match -nocase ".control*" [string trim $line]] && [dict exists $extra params]} {
            append text [join [dict get $extra params] \n]\n
        }
        append text $line\n
    }
    return $text
}

proc simulate {name deck prelude {extra {}} {init {}}} {
    global folder
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    foreach line $init {
        puts $channel $line
    }
    close $channel
    set channel [open [file join $run run.sp] w]
    puts -nonewline $channel [compose $deck $prelude $extra]
    close $channel

    # the cells' shared subcircuits come twice and are ignored the second time, so only errors fail
    measure::ngspice $run run.sp {^\s*error|measure.*fail|simulation\(s\) aborted|doanalyses:}
    return $run
}

set cells [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
set benches [file join $root benches]

# converter and references
set run [simulate converter $benches/model/tia_block.sp $cells]
set log [measure::read_file $run/run.log]
set parameters [modelfit::converter [measure::columns $run/tia_dc.txt 3 i-sweep]]
dict set parameters fx [measure::bandwidth [measure::response $run/tia_ac.txt] 100]
foreach name {vreft_ratio vcmy_ratio} {
    dict set parameters $name [measure::value $log $name]
}
dict set parameters r_iref [expr {[measure::value $log iref_v] / 10e-6}]

# squarer at a first load level, divider with the squarer's side current, squarer again at the
# divider's load level
set vload 1.2
set squarer [modelfit::squarer [modelfit::squarer_points [measure::read_file \
    [simulate squarer_first $benches/model/squarer_block.sp $cells [dict create params [list ".param vload=$vload"]]]/run.log]]]
set run [simulate divider $benches/model/divider_block.sp $cells \
    [dict create params [list ".param ig1=[format %.6g [dict get $squarer side_current]]"] \
        nets [measure::read_file $env(SIGNOFF_NETLIST)]]]
set sweeps {}
foreach phase {1 0} {
    foreach level {2u 5u 10u 14u 37u 100u} {
        lappend sweeps [measure::columns $run/divider_${phase}_$level.txt 4 i-sweep]
    }
}
set divider [modelfit::divider $sweeps]
set parameters [dict merge $parameters [modelfit::range [measure::columns $run/divider_range.txt 2 i-sweep]]]
dict set parameters kd [dict get $divider kd]
dict set parameters fd [measure::bandwidth [measure::response $run/divider_ac.txt] 1e3]
dict set parameters xd [modelfit::mean [modelfit::column [lindex $sweeps 0] 2]]

set vload [dict get $divider load]
set run [simulate squarer $benches/model/squarer_block.sp $cells [dict create params [list ".param vload=[format %.6g $vload]"]]]
set squarer [modelfit::squarer [modelfit::squarer_points [measure::read_file $run/run.log]]]
foreach name {kq cq r_in} {
    dict set parameters $name [dict get $squarer $name]
}
set poles {}
foreach phase {1 0} {
    lappend poles [measure::bandwidth [measure::response $run/squarer_ac_$phase.txt] 10e3]
}
dict set parameters fq [measure::worst $poles min]

# averager, with the 1 pF bench load taken out of its pole
set run [simulate averager $benches/model/averager_block.sp $cells]
set parameters [dict merge $parameters [modelfit::averager [measure::value [measure::read_file $run/run.log] r_avg] \
    [measure::bandwidth [measure::response $run/averager_ac.txt] 100] 1e-12]]

set card_name snr_$env(SIGNOFF_CORNER)
set card [modelfit::card $card_name $parameters]
set channel [open [file join $folder card.inc] w]
puts $channel $card
close $channel
set channel [open [file join $folder model_estimator.inc] w]
puts $channel ".include [file join $benches stimulus.inc]"
puts $channel ".include [file join $folder card.inc]"
puts $channel "Ndut vdd 0 pd vsp vsn iref chop outp outn $card_name"
close $channel

# the row-1 points on transistors and on the model
set transistors {}
set model {}
set bare [list ".param vdd=$env(SIGNOFF_VDD)" ".temp $env(SIGNOFF_TEMP)"]
foreach bench {law_idc law_vs} {
    set run [simulate $bench $benches/$bench.sp $cells]
    lappend transistors {*}[measure::points [measure::read_file $run/run.log]]
    set run [simulate ${bench}_model $benches/$bench.sp $bare \
        [dict create replace [dict create estimator.inc [file join $folder model_estimator.inc]]] [list "osdi $osdi"]]
    lappend model {*}[measure::points [measure::read_file $run/run.log]]
}

dict for {name value} $parameters {
    print $name $value
}
print divider_spread_db [dict get $divider spread_db]
print side_current [dict get $squarer side_current]
print load_level $vload
set differences [modelfit::law_differences $model $transistors]
foreach difference $differences {
    lassign $difference idc vs db
    puts "model against transistors: idc [format %g $idc] vs [format %g $vs] [format %+.3f $db] dB"
}
print diff_db [modelfit::worst_difference $differences]
