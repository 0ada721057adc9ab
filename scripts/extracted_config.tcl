# Writes the estimator's configuration on the drawn divider core: the configuration in
# signoff/snr_estimator.toml with divider_core's layout key and ports, under its own name, and
# copies of the decks that hold inner nets of the core by their schematic names, themselves or in
# a file that they include, renamed to the flattened names of the extracted netlist (xota.ip
# becomes xota_ip).
# usage: tclsh scripts/extracted_config.tcl ?CONFIG? ?OUT_DIR?

source [file join [file dirname [info script]] measure.tcl]

namespace eval extracted {
    variable layout "build/layout/divider_core.gds"
    variable ports "VDD VSS XP XN LP LN CHOP VCMY IBG IBO Y"
    # an inner net of a subcircuit inside the core: xdut.xdivider.INSTANCE.(...).NET
    variable inner {xdut\.xdivider\.((?:x[a-z0-9_]+\.)+[a-z0-9_]+)}
}

proc extracted::write_file {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# the configuration's text with the layout key, the ports and its own name
proc extracted::config {text name} {
    variable layout
    variable ports
    if {[regexp -line {^\s*layout\s*=} $text]} {
        error "the configuration already names a layout"
    }
    set cell "\[\[cell\]\]\nname = \"divider_core\"\n"
    set at [string first $cell $text]
    if {$at < 0 || [string first $cell $text [expr {$at + 1}]] >= 0} {
        error "the configuration has no single divider_core cell"
    }
    set end [expr {$at + [string length $cell]}]
    set keys "layout = \"$layout\"\nports = \"$ports\"\n"
    set text [string range $text 0 [expr {$end - 1}]]$keys[string range $text $end end]
    if {![regexp -indices -line {^include\s*=.*$} $text where]} {
        error "the configuration includes no limits file"
    }
    set after [expr {[lindex $where 1] + 1}]
    set key "\nname = \"$name\""
    return [string range $text 0 [expr {$after - 1}]]$key[string range $text $after end]
}

# a deck's text with the core's inner nets renamed, and its includes made absolute
proc extracted::deck {text directory} {
    variable inner
    set renamed ""
    set start 0
    foreach {whole path} [regexp -all -inline -indices -nocase $inner $text] {
        append renamed [string range $text $start [expr {[lindex $path 0] - 1}]]
        append renamed [string map {. _} [string range $text {*}$path]]
        set start [expr {[lindex $path 1] + 1}]
    }
    append renamed [string range $text $start end]
    set lines {}
    foreach line [split $renamed \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join $directory $path]]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# the files that a deck includes by relative paths, normalized
proc extracted::included {text directory} {
    set paths {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            lappend paths [file normalize [file join $directory $path]]
        }
    }
    return $paths
}

# the included files that name inner nets of the core, as {normalized_path text} pairs, renamed
proc extracted::includes {text root} {
    variable inner
    set result [dict create]
    foreach {match path} [regexp -all -inline -line {^deck\s*=\s*"([^"]+)"} $text] {
        set deck_path [file join $root $path]
        foreach include [included [measure::read_file $deck_path] [file dirname $deck_path]] {
            set include_text [measure::read_file $include]
            if {[regexp -nocase $inner $include_text]} {
                dict set result $include [deck $include_text [file dirname $include]]
            }
        }
    }
    return $result
}

# the decks that name inner nets of the core, themselves or in a file that they include, as
# {config_path text} pairs
proc extracted::decks {text root} {
    variable inner
    set result {}
    set renamed [includes $text $root]
    foreach {match path} [regexp -all -inline -line {^deck\s*=\s*"([^"]+)"} $text] {
        set deck_text [measure::read_file [file join $root $path]]
        set directory [file dirname [file join $root $path]]
        set named [regexp -nocase $inner $deck_text]
        foreach include [included $deck_text $directory] {
            if {[dict exists $renamed $include]} {
                set named 1
            }
        }
        if {$named} {
            lappend result $path [deck $deck_text $directory]
        }
    }
    return $result
}

proc extracted::main {arguments} {
    set config [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : "signoff/snr_estimator.toml"}]
    set out [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : "build/extracted"}]
    set name [file rootname [file tail $config]]_extracted
    set text [config [measure::read_file $config] $name]
    # renamed copies of included files, which the copied decks include in place of the originals
    set moved {}
    dict for {path include_text} [includes $text .] {
        set copy [file normalize [file join $out [file tail $path]]]
        write_file $copy $include_text
        lappend moved ".include $path\n" ".include $copy\n"
    }
    foreach {path deck_text} [decks $text .] {
        set copy [file join $out [file tail $path]]
        write_file $copy [string map $moved $deck_text\n]
        set text [string map [list "deck = \"$path\"" "deck = \"$copy\""] $text]
    }
    write_file [file join $out $name.toml] $text
    puts [file join $out $name.toml]
}

if {[info exists argv0] && [file tail $argv0] eq "extracted_config.tcl"} {
    if {[catch {extracted::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
