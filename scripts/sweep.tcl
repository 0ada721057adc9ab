# runs one bench over corners or samples and records what signoff sim printed, failures too
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh scripts/sweep.tcl NAME CONFIG BENCH ?signoff sim options?"
    exit 2
}
set arguments [lassign $argv name config bench]
file mkdir sweeps
set status [catch {exec signoff sim $config $bench {*}$arguments 2>@1} output]
set channel [open sweeps/$name.txt w]
puts $channel "signoff sim $config $bench $arguments"
puts $channel "exit status $status, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
puts $channel $output
close $channel
puts $output
exit $status
