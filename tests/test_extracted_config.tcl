package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts extracted_config.tcl]

set config {include = "signoff/snr_estimator.limits.toml"

[[cell]]
name = "squarer"
schematic = ["cells/squarer.spice"]

[[cell]]
name = "divider_core"
schematic = ["cells/divider_core.spice"]

[[bench]]
name = "noise"
deck = "benches/noise.sp"
}

test config-keys {the layout key and the ports go into divider_core's cell alone, the name after the include} -body {
    set text [extracted::config $config snr_estimator_extracted]
    list [regexp {name = "divider_core"\nlayout = "build/layout/divider_core.gds"\nports = "VDD VSS XP XN LP LN CHOP VCMY IBG IBO Y"\nschematic} $text] \
        [regexp {^include = "signoff/snr_estimator.limits.toml"\nname = "snr_estimator_extracted"\n\n\[\[cell\]\]\nname = "squarer"\nschematic} $text] \
        [regexp -all {layout = } $text]
} -result {1 1 1}

test config-no-core {a configuration without the divider core fails} -body {
    extracted::config [string map {divider_core bias} $config] x
} -returnCodes error -result {the configuration has no single divider_core cell}

test config-layout-twice {a configuration that names a layout already fails} -body {
    extracted::config [string map {"name = \"divider_core\"\n" "name = \"divider_core\"\nlayout = \"a.gds\"\n"} $config] x
} -returnCodes error -result {the configuration already names a layout}

test config-no-include {a configuration without its limits file fails} -body {
    extracted::config [string map {include inclued} $config] x
} -returnCodes error -result {the configuration includes no limits file}

test deck-names {inner nets of the core's subcircuits are flattened, the core's own nets kept} -body {
    extracted::deck "Cholp xdut.xdivider.xota.ip 0 1\nCx xdut.xdivider.xota.xchr.ch xdut.xdivider.qp 1f\nv(xdut.xdivider.yo) v(xdut.lp)" /b
} -result "Cholp xdut.xdivider.xota_ip 0 1\nCx xdut.xdivider.xota_xchr_ch xdut.xdivider.qp 1f\nv(xdut.xdivider.yo) v(xdut.lp)"

test deck-include {a relative include is made absolute from the deck's folder, an absolute one kept} -body {
    extracted::deck ".include estimator.inc\n.include /a/b.inc" /p/benches
} -result ".include /p/benches/estimator.inc\n.include /a/b.inc"

test decks-missing {a deck that the configuration names and that is missing fails} -body {
    extracted::decks {deck = "benches/none.sp"} [makeDirectory empty]
} -returnCodes error -match glob -result {missing input: *none.sp}

test includes-renamed {an included file that names inner nets is renamed, and its deck is copied} -body {
    set root [makeDirectory inc_root]
    file mkdir [file join $root benches]
    set f [open [file join $root benches offset.inc] w]
    puts $f "meas tran h find v(xdut.xdivider.xota.hold) at=0"
    close $f
    set f [open [file join $root benches duty.sp] w]
    puts $f ".include offset.inc\nV1 a 0 1"
    close $f
    set f [open [file join $root benches plain.sp] w]
    puts $f ".include other.inc\nV1 a 0 1"
    close $f
    set f [open [file join $root benches other.inc] w]
    puts $f "R1 a 0 1k"
    close $f
    set config "deck = \"benches/duty.sp\"\ndeck = \"benches/plain.sp\""
    set renamed [extracted::includes $config $root]
    list [dict size $renamed] [string trim [lindex [dict values $renamed] 0]] \
        [lindex [extracted::decks $config $root] 0]
} -cleanup {removeDirectory inc_root} -result {1 {meas tran h find v(xdut.xdivider.xota_hold) at=0} benches/duty.sp}

test includes-missing {a missing included file fails} -body {
    set root [makeDirectory inc_root]
    set f [open [file join $root duty.sp] w]
    puts $f ".include none.inc"
    close $f
    extracted::includes {deck = "duty.sp"} $root
} -cleanup {removeDirectory inc_root} -returnCodes error -match glob -result {missing input: *none.inc}

cleanupTests
