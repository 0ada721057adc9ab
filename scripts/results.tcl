# figures of a signoff run, of its configuration and of the sweep records
source [file join [file dirname [info script]] measure.tcl]
namespace eval results {}

# configuration files
proc results::skip_space {text index} {
    while {[string index $text $index] in {" " "\t"}} {
        incr index
    }
    return $index
}

proc results::toml_string {text index} {
    set value ""
    incr index
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\""} {
            return [list $value [expr {$index + 1}]]
        }
        if {$char eq "\\"} {
            incr index
            set escaped [string index $text $index]
            switch -- $escaped {
                n { append value \n }
                t { append value \t }
                \" - \\ { append value $escaped }
                default { error "unknown escape '\\$escaped'" }
            }
        } else {
            append value $char
        }
        incr index
    }
    error "unterminated string"
}

# value and the index after it
proc results::toml_value {text index} {
    set index [skip_space $text $index]
    set char [string index $text $index]
    if {$char eq "\""} {
        return [toml_string $text $index]
    }
    if {$char eq "'"} {
        set close [string first ' $text [expr {$index + 1}]]
        if {$close < 0} {
            error "unterminated string"
        }
        return [list [string range $text [expr {$index + 1}] [expr {$close - 1}]] [expr {$close + 1}]]
    }
    if {$char eq "\["} {
        set items {}
        set index [skip_space $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\]"} {
            lassign [toml_value $text $index] item index
            lappend items $item
            set index [skip_space $text $index]
            set separator [string index $text $index]
            if {$separator eq ","} {
                set index [skip_space $text [expr {$index + 1}]]
            } elseif {$separator ne "\]"} {
                error "expected ',' or '\]' in an array"
            }
        }
        return [list $items [expr {$index + 1}]]
    }
    if {$char eq "\{"} {
        set table {}
        set index [skip_space $text [expr {$index + 1}]]
        while {[string index $text $index] ne "\}"} {
            if {![regexp {^([A-Za-z0-9_-]+)\s*=} [string range $text $index end] match key]} {
                error "expected a key in an inline table"
            }
            lassign [toml_value $text [expr {$index + [string length $match]}]] item index
            dict set table $key $item
            set index [skip_space $text $index]
            set separator [string index $text $index]
            if {$separator eq ","} {
                set index [skip_space $text [expr {$index + 1}]]
            } elseif {$separator ne "\}"} {
                error "expected ',' or '\}' in an inline table"
            }
        }
        return [list $table [expr {$index + 1}]]
    }
    if {[regexp {^(true|false)\M} [string range $text $index end] word]} {
        return [list $word [expr {$index + [string length $word]}]]
    }
    if {[regexp {^[-+]?[0-9][0-9_.eE+-]*} [string range $text $index end] word]} {
        set number [string map {_ {}} $word]
        if {![string is double -strict $number]} {
            error "not a number: '$word'"
        }
        return [list [expr {double($number)}] [expr {$index + [string length $word]}]]
    }
    error "no value"
}

# sections {kind name table} in order
proc results::toml {path} {
    set sections {}
    set kind top
    set name ""
    set table {}
    set lines [split [measure::read_file $path] \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set number [expr {$i + 1}]
        set line [string trimright [lindex $lines $i] \r]
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {[regexp {^\s*\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> header]} {
            lappend sections [list $kind $name $table]
            lassign [list array $header {}] kind name table
            continue
        }
        if {[regexp {^\s*\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> header]} {
            lappend sections [list $kind $name $table]
            lassign [list table $header {}] kind name table
            continue
        }
        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=} $line match key]} {
            error "$path:$number: unparsed line '$line'"
        }
        set start [skip_space $line [string length $match]]
        if {[string range $line $start [expr {$start + 2}]] eq "'''"} {
            # a multi-line literal string runs to the next ''', a newline right after the
            # opening delimiter left out
            set first $number
            set pieces {}
            set piece [string range $line [expr {$start + 3}] end]
            while {[set close [string first "'''" $piece]] < 0} {
                lappend pieces $piece
                incr i
                if {$i >= [llength $lines]} {
                    error "$path:$first: unterminated string in '$line'"
                }
                set piece [string trimright [lindex $lines $i] \r]
            }
            lappend pieces [string range $piece 0 [expr {$close - 1}]]
            set value [join $pieces \n]
            if {[string index $value 0] eq "\n"} {
                set value [string range $value 1 end]
            }
            set line $piece
            set rest [expr {$close + 3}]
        } elseif {[catch {toml_value $line [string length $match]} result]} {
            error "$path:$number: $result in '$line'"
        } else {
            lassign $result value rest
        }
        if {![regexp {^\s*(#.*)?$} [string range $line $rest end]]} {
            error "$path:$number: unparsed text after the value in '$line'"
        }
        if {[dict exists $table $key]} {
            error "$path:$number: key '$key' given twice"
        }
        dict set table $key $value
    }
    lappend sections [list $kind $name $table]
    return $sections
}

# name, corners and rows
proc results::config {path} {
    set root [file dirname [file dirname $path]]
    set name [file rootname [file tail $path]]
    set corners {}
    set rows {}
    foreach section [toml $path] {
        lassign $section kind header table
        if {$kind eq "top"} {
            if {[dict exists $table name]} {
                set name [dict get $table name]
            }
            if {[dict exists $table include]} {
                foreach included [dict get $table include] {
                    set inner [config [file join $root $included]]
                    lappend corners {*}[dict get $inner corners]
                    lappend rows {*}[dict get $inner rows]
                }
            }
        } elseif {$kind eq "array" && $header eq "corner"} {
            if {![dict exists $table name]} {
                error "$path: a corner has no name"
            }
            lappend corners [dict get $table name]
        } elseif {$kind eq "array" && $header eq "spec"} {
            foreach key {name figure} {
                if {![dict exists $table $key]} {
                    error "$path: a spec row has no $key"
                }
            }
            if {![dict exists $table min] && ![dict exists $table max]} {
                error "$path: row [dict get $table name] has neither min nor max"
            }
            lappend rows $table
        }
    }
    set seen {}
    foreach row $rows {
        if {[dict get $row name] in $seen} {
            error "$path: row [dict get $row name] is given twice"
        }
        lappend seen [dict get $row name]
    }
    return [dict create name $name corners $corners rows $rows]
}

# values.csv of a run
proc results::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set closed 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$index + 1}]] eq "\""} {
                append field \"
                incr index
            } else {
                set quoted 0
                set closed 1
            }
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
            set closed 0
        } elseif {$closed} {
            error "text after a closing quote in '$line'"
        } elseif {$char eq "\""} {
            if {$field ne ""} {
                error "stray quote in '$line'"
            }
            set quoted 1
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote in '$line'"
    }
    lappend fields $field
    return $fields
}

proc results::corner {where} {
    if {![regexp {^([A-Za-z0-9_]+)(?:[ ,]|$)} $where -> corner]} {
        error "no corner in '$where'"
    }
    return $corner
}

proc results::number_or_nan {word} {
    if {[string equal -nocase $word nan]} {
        return nan
    }
    if {![string is double -strict $word]} {
        error "not a number: '$word'"
    }
    return [expr {double($word)}]
}

proc results::values {path} {
    set lines [split [string trim [measure::read_file $path]] \n]
    if {[string trimright [lindex $lines 0] \r] ne "row,where,value,unit,netlist"} {
        error "$path: the header is not 'row,where,value,unit,netlist'"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            error "$path:$number: garbled line '$line'"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $netlist eq "" || [catch {corner $where} corner] || [catch {number_or_nan $value} value]} {
            error "$path:$number: garbled line '$line'"
        }
        lappend found [dict create row $row where $where corner $corner value $value unit $unit netlist $netlist]
    }
    if {![llength $found]} {
        error "$path: no values"
    }
    return $found
}

# margin inside the bounds
proc results::margin {row value} {
    if {$value eq "nan"} {
        return nan
    }
    set margins {}
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
        # a lone max met only by being negative fails, as signoff judges it
        if {![dict exists $row min] && $value < 0} {
            lappend margins $value
        }
    }
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# a 3sigma row gives mean - 3 sigma and mean + 3 sigma at each corner, and only the bound on
# the side of its limit is judged
proc results::figures {row values} {
    set figures {}
    set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : ""}]
    if {![dict exists $row samples] || $statistic ne "3sigma"} {
        foreach value $values {
            lappend figures [list [dict get $value corner] [dict get $value value] [dict get $value where]]
        }
        return $figures
    }
    set pairs {}
    foreach value $values {
        dict lappend pairs [dict get $value corner] [dict get $value value]
    }
    dict for {corner pair} $pairs {
        if {[llength $pair] != 2} {
            error "row [dict get $row name] has [llength $pair] values at $corner, not the two bounds of 3 sigma"
        }
        if {"nan" in $pair} {
            lassign {nan nan} low high
        } else {
            set low [tcl::mathfunc::min {*}$pair]
            set high [tcl::mathfunc::max {*}$pair]
        }
        if {[dict exists $row max]} {
            lappend figures [list $corner $high $corner]
        }
        if {[dict exists $row min]} {
            lappend figures [list $corner $low $corner]
        }
    }
    return $figures
}

# worst figure, nan first
proc results::worst {row figures} {
    if {![llength $figures]} {
        error "no figures"
    }
    set worst {}
    foreach figure $figures {
        set margin [margin $row [lindex $figure 1]]
        if {$margin eq "nan"} {
            return $figure
        }
        if {![llength $worst] || $margin < $least} {
            set worst $figure
            set least $margin
        }
    }
    return $worst
}

proc results::extreme {figures direction} {
    set values {}
    foreach figure $figures {
        lappend values [lindex $figure 1]
    }
    return [measure::worst $values $direction]
}

# row summary
proc results::summary {row figures} {
    if {![llength $figures]} {
        return [dict create status "not run"]
    }
    set typical {}
    foreach figure $figures {
        if {[lindex $figure 0] eq "tt"} {
            lappend typical $figure
        }
    }
    set worst [worst $row $figures]
    set margin [margin $row [lindex $worst 1]]
    set status [expr {$margin ne "nan" && $margin >= 0 ? "met" : "unmet"}]
    set summary [dict create status $status worst $worst \
        minimum [extreme $figures min] maximum [extreme $figures max] typical ""]
    if {[llength $typical]} {
        dict set summary typical [lindex [worst $row $typical] 1]
    }
    return $summary
}

# schematic and extracted cells
proc results::cell_views {folder} {
    set files [lsort [glob -nocomplain -directory [file join $folder netlists] *.spice]]
    if {![llength $files]} {
        error "no netlists in [file join $folder netlists]"
    }
    set views [dict create schematic {} extracted {}]
    foreach path $files {
        set tail [file tail $path]
        if {[string match *.schematic.spice $tail]} {
            dict lappend views schematic [string range $tail 0 end-15]
        } else {
            dict lappend views extracted [file rootname $tail]
        }
    }
    return $views
}

proc results::views_label {views} {
    set extracted [dict get $views extracted]
    if {![llength [dict get $views schematic]]} {
        return extracted
    }
    if {![llength $extracted]} {
        return schematic
    }
    return "schematic, extracted [join $extracted {, }]"
}

# source of a row's values
proc results::source {netlist views} {
    switch -- $netlist {
        layout {
            if {[llength [dict get $views schematic]]} {
                error "values on the layout, but the run simulated [join [dict get $views schematic] {, }] from the schematic"
            }
            return extracted
        }
        schematic {
            if {![llength [dict get $views schematic]]} {
                error "values on the schematic, but the run has no schematic netlist"
            }
            return [views_label $views]
        }
        model {
            return model
        }
        default {
            error "unknown netlist '$netlist'"
        }
    }
}

# time of the report
proc results::stamp {folder} {
    set path [file join $folder report.json]
    if {![file exists $path]} {
        error "missing input: $path"
    }
    clock format [file mtime $path] -gmt 1 -format {%Y-%m-%d %H:%M UTC}
}

# row statuses of report.json
proc results::report {path} {
    package require json
    if {[catch {json::json2dict [measure::read_file $path]} report]} {
        error "$path: $report"
    }
    foreach key {name verdict checks} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "$path has no spec check"
    }
    set statuses {}
    foreach item [dict get $report checks spec items] {
        dict set statuses [dict get $item name] [dict get $item status]
    }
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\S+), (met|missed)} $note -> name word]} {
                dict set statuses $name [expr {$word eq "met" ? "pass" : "fail"}]
            }
        }
    }
    return [dict create name [dict get $report name] verdict [dict get $report verdict] statuses $statuses]
}

# sample statistics
proc results::mean_sigma {values} {
    if {[llength $values] < 2} {
        error "fewer than two samples"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value] || [string equal -nocase $value nan]} {
            error "not a number: '$value'"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ([llength $values] - 1))}]]
}

# histogram bins {left count}
proc results::histogram {values width} {
    if {$width <= 0} {
        error "bin width must be positive"
    }
    set least [measure::worst $values min]
    set greatest [measure::worst $values max]
    if {$least eq "nan" || $greatest eq "nan"} {
        error "nan among the samples"
    }
    set first [expr {int(floor($least / $width))}]
    set last [expr {int(floor($greatest / $width))}]
    set counts [lrepeat [expr {$last - $first + 1}] 0]
    foreach value $values {
        set bin [expr {int(floor($value / $width)) - $first}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set bins {}
    foreach count $counts {
        lappend bins [list [expr {$first * $width}] $count]
        incr first
    }
    return $bins
}

# one figure of each sample
proc results::sample_figures {folder corner name} {
    set samples {}
    foreach path [glob -nocomplain -directory $folder -types d ${corner}_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $path -> number]} {
            error "unexpected sample folder $path"
        }
        lappend samples [list $number $path]
    }
    if {![llength $samples]} {
        error "no samples at $corner in $folder"
    }
    set values {}
    foreach sample [lsort -integer -index 0 $samples] {
        set path [lindex $sample 1]
        set text [measure::read_file [file join $path run.log]]
        if {[file exists [file join $path post.log]]} {
            append text \n [measure::read_file [file join $path post.log]]
        }
        if {[catch {measure::value $text $name} value]} {
            error "$path: $value"
        }
        lappend values $value
    }
    return $values
}

# gain against a reference
proc results::normalised_db {rows reference} {
    set reference_gain ""
    foreach row $rows {
        lassign $row frequency real imaginary
        if {abs($frequency - $reference) <= 1e-9 * $reference} {
            set reference_gain [expr {hypot($real, $imaginary)}]
        }
    }
    if {$reference_gain eq ""} {
        error "no row at the reference frequency $reference Hz"
    }
    if {$reference_gain == 0} {
        error "zero gain at the reference frequency"
    }
    set result {}
    foreach row $rows {
        lassign $row frequency real imaginary
        lappend result [list $frequency [expr {20.0 * log10(hypot($real, $imaginary) / $reference_gain)}]]
    }
    return $result
}

# figures of a sweep record
proc results::sweep_figures {text bench figure} {
    set lines [split $text \n]
    if {![regexp {^generated by scripts/sweep.tcl} [lindex $lines 0]]} {
        error "not a sweep record"
    }
    if {![regexp {^exit status (\d+)} [lindex $lines 1] -> status]} {
        error "the sweep record has no exit status"
    }
    if {$status != 0} {
        error "the sweep ended with exit status $status"
    }
    set found {}
    foreach line [lrange $lines 2 end] {
        if {![string match "$bench *" $line]} {
            continue
        }
        if {![regexp {^\S+ ([A-Za-z0-9_]+)((?: [A-Za-z0-9_]+=\S+)*): (.*)$} $line -> corner at rest]} {
            error "garbled sweep line '$line'"
        }
        set parameters {}
        foreach pair [string trim $at] {
            lassign [split $pair =] key word
            dict set parameters $key [measure::number $word]
        }
        set value ""
        foreach pair [split $rest ,] {
            if {[regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $pair -> key word] && $key eq $figure} {
                set value [number_or_nan $word]
            }
        }
        if {$value eq ""} {
            error "no $figure in '$line'"
        }
        lappend found [list $corner $parameters $value]
    }
    if {![llength $found]} {
        error "no $bench lines in the sweep record"
    }
    return $found
}

# netlists of a sweep record
proc results::sweep_label {text} {
    if {![regexp -line {^Not a sign-off\. Schematic of [^;]+; runs in} $text]} {
        error "the sweep record does not name its netlists"
    }
    return schematic
}
