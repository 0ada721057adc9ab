# the datasheet's table of results from the signoff runs of both configurations
source [file join [file dirname [info script]] results.tcl]
namespace eval datasheet {}

proc datasheet::escape {text} {
    string map {\\ \\\\ * \\* | \\| ` \\` _ \\_} $text
}

proc datasheet::figure {value} {
    if {$value eq "nan"} {
        return nan
    }
    return [format %.4g $value]
}

proc datasheet::limit {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "[figure [dict get $row min]] to [figure [dict get $row max]]"
    } elseif {[dict exists $row max]} {
        set text "at most [figure [dict get $row max]]"
    } else {
        set text "at least [figure [dict get $row min]]"
    }
    if {[dict exists $row samples]} {
        set count [expr {int([dict get $row samples])}]
        set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : ""}]
        switch -- $statistic {
            3sigma {
                set side [expr {[dict exists $row max] ? "plus" : "minus"}]
                append text ", mean $side 3 sigma of $count samples"
            }
            "" { append text ", every one of $count samples" }
            default { append text ", $statistic of $count samples" }
        }
    }
    return $text
}

# rows of one run
proc datasheet::rows {config folder} {
    set values [results::values [file join $folder spec values.csv]]
    set views [results::cell_views $folder]
    set report [results::report [file join $folder report.json]]
    if {[dict get $report name] ne [dict get $config name]} {
        error "$folder holds a run of [dict get $report name], not of [dict get $config name]"
    }
    set names {}
    foreach row [dict get $config rows] {
        lappend names [dict get $row name]
    }
    set by_row {}
    foreach value $values {
        if {[dict get $value row] ni $names} {
            error "$folder: values.csv has row [dict get $value row], which [dict get $config name] lacks"
        }
        if {[dict get $value corner] ni [dict get $config corners]} {
            error "$folder: values.csv has corner [dict get $value corner], which [dict get $config name] lacks"
        }
        dict lappend by_row [dict get $value row] $value
    }
    set statuses [dict get $report statuses]

    set table {}
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set row_values [expr {[dict exists $by_row $name] ? [dict get $by_row $name] : {}}]
        set sources {}
        foreach value $row_values {
            if {$unit ne "" && [dict get $value unit] ne $unit} {
                error "row $name is in '$unit', but values.csv gives '[dict get $value unit]'"
            }
            set source [results::source [dict get $value netlist] $views]
            if {$source ni $sources} {
                lappend sources $source
            }
        }
        set summary [results::summary $row [results::figures $row $row_values]]
        set status [dict get $summary status]

        # met and unmet are the run's own verdict on the row
        if {$status ne "not run"} {
            if {![dict exists $statuses $name]} {
                error "the run's report has no verdict on row $name"
            }
            set status [expr {[dict get $statuses $name] eq "pass" ? "met" : "unmet"}]
        }

        if {$status eq "not run"} {
            lassign {"not run" "not run" "not run" "not run"} minimum typical maximum source
        } else {
            set minimum [figure [dict get $summary minimum]]
            set maximum [figure [dict get $summary maximum]]
            set typical [dict get $summary typical]
            if {$typical ne ""} {
                set typical [figure $typical]
            } elseif {[dict exists $row corners] && "tt" ni [dict get $row corners]} {
                set typical "not at tt"
            } else {
                set typical "not run"
            }
            set source [join $sources {; }]
            if {$status eq "unmet"} {
                lassign [dict get $summary worst] corner worst where
                set status "unmet, [figure $worst] at $where"
            }
        }
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            append status " (stretch, gates nothing)"
        }
        set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
        lappend table [list $name $about [limit $row] $minimum $typical $maximum $unit $source $status]
    }
    return $table
}

proc datasheet::list_table {caption rows} {
    set text ".. list-table:: [escape $caption]\n   :header-rows: 1\n   :widths: 10 34 12 7 7 7 7 8 8\n"
    set header {Row About Limit Minimum "Typical (tt)" Maximum Unit Source Status}
    foreach row [linsert $rows 0 $header] {
        append text \n
        set prefix "   * - "
        foreach cell $row {
            append text "$prefix[escape $cell]\n"
            set prefix "     - "
        }
    }
    return $text
}

proc datasheet::document {runs} {
    set described {}
    set introduction {}
    set tables {}
    foreach {config_path folder} $runs {
        set config [results::config $config_path]
        set report [results::report [file join $folder report.json]]
        set stamp [results::stamp $folder]
        lappend described "$folder (report of $stamp)"
        append introduction "The rows of $config_path come from its ``signoff run`` in $folder,\n"
        append introduction "whose report of $stamp gives the verdict [dict get $report verdict].\n"
        append tables \n [list_table "[dict get $config name], signoff run in $folder" [rows $config $folder]]
    }
    set text ".. generated by scripts/datasheet.tcl (make datasheet-table) from the signoff runs in [join $described { and }], do not edit\n\n"
    append text $introduction
    append text "Minimum and maximum are taken over the corners and over every operating point of a row,\n"
    append text "and the typical column gives the row's worst figure at tt. A row with samples gives\n"
    append text "mean plus 3 sigma at each corner, and a row without values in the run reads \"not run\".\n"
    return $text$tables
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/datasheet.tcl ?RUN? ?CORE_RUN?"
        exit 2
    }
    set run build/signoff/snr_estimator
    set core_run build/signoff/divider_core
    if {[llength $argv] > 0} {
        set run [lindex $argv 0]
    }
    if {[llength $argv] > 1} {
        set core_run [lindex $argv 1]
    }
    set runs [list signoff/snr_estimator.toml $run signoff/divider_core.toml $core_run]
    if {[catch {datasheet::document $runs} text]} {
        puts stderr "error: $text"
        exit 1
    }
    file mkdir doc
    set channel [open doc/datasheet_table.rst w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote doc/datasheet_table.rst"
}
