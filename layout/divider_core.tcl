# divider core layout from the kit's device generators
# run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/divider_core.tcl

# device sizes as drawn: finger width, length, fingers for each device
set chop_inv_n    {0.84 0.15 1}
set chop_inv_p    {1.68 0.15 1}
set chop_switch_n {1 0.15 1}
set chop_switch_p {2 0.15 1}
set chopper_pitch 1.7
set chopper_spines 3.2

set g2_bias       {10 1 2}
set g2_tail       {10 1 10}
set g2_sink_bias  {10 1 1}
set g2_sink_ref   {2 2 1}
set g2_fold       {11 2 5}
set g2_x          {10 0.5 4}
set g2_quad       {7 10 2}
set g2_degen      {1 44 2}

set load_p        {9.5 2 8}
set load_ref      {3.25 2 1}
set load_mirror   {10 1 1}
set load_sink     {2 2 1}
set load_r_l      39
set divider_r_l   36
set feedforward_c {16 16 1}
set output_r      {1 2}

set ota_bias      {4 2 2}
set ota_fold_p    {4 2 9}
set ota_stage2_p  {4 2 12}
set ota_tail_p    {4 2 1}
set ota_cas_ref_p {2 2 1}
set ota_pk_ref_n  {1 2 1}
set ota_pk_p      {0.5 8 1}
set ota_tail_ref  {2 2 1}
set ota_nk_ref    {0.42 12 1}
set ota_tail      {2 2 14}
set ota_input     {5 0.5 2}
set ota_cas_p     {8 2 8}
set ota_cas_n     {4 2 2}
set ota_mirror    {4 8 2}
set ota_stage2_n  {4 0.5 4}
set ota_null_r_l  20
set ota_miller_c  {12.5 12.5 4}
set ota_sense_c   {1.6 6.4 1}
set ota_pump_c    {21.5 21.5}
set ota_filter_r  {0.35 57 8}
set ota_pseudo_r  {0.42 1 1}
set ota_rr_tail   {8 2 1}
set ota_rr_pair   {4 2 2}
set hold_probe_h  {4 0.5 1}
set hold_probe_l  {0.42 1 1}
set hold_pull_h   {0.42 4 1}
set hold_pull_l   {4 2 1}
set hold_starve   {0.42 8 1}
set hold_gate     {0.42 0.5 1}
set hold_c        {16 16 1}

# pitches
set track_pitch 0.8
set spine_pitch 1.6

# the pump nodes integrate any charge that a CHOP edge couples into them unequally, and
# their difference reaches the loads through the correction pair, so their tracks get a
# spare track on each side and a supply track between them and the rest of the channel,
# and their spines keep other spines 4 um away
set quiet_nets {o_ip o_in o_ipf o_inf}
set sense_nets {o_sa o_sb}
set quiet_clear 2.7
set switch_clear 6.0

# yo beside the tail's bias feeds the output back into the tail current, and LP beside LN
# couples the loads across; both cost the divider loop phase at the fast crossing, so the
# second spine of each pair stands off the first
set spines_apart {yo o_nb LP LN}
set apart_clear 4.0

# the loads' wiring costs the divider loop the most phase per fF, so their tracks stand half a
# track off their neighbours
set spread_nets {LP LN}

# CHOP and the two phases of each chopper
set clock_pattern {^CHOP$|_chb?$}
set device_gap  0.6
set well_gap    2.0
set divider_x    56
set load_r_x     51.6

# the pump spines stand off the sense capacitors, between them and the capacitor array, past a
# lane where the chopped pairs' spines rise beside the choppers
set pump_offset 6.0
set chopped_lane 21.0
set pump_corridor 50.0

# the sense links stand this far apart, each with its capacitor on its far side
set sense_gap 4.8

set out_dir build/layout
file mkdir $out_dir/cells
file delete $out_dir/divider_core.gds
set grid 0.005

proc q {v} {
    global grid
    return [expr {round($v / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $kind]
    box values [q [expr {$x - $half}]]um [q [expr {$y - $half}]]um \
        [q [expr {$x + $half}]]um [q [expr {$y + $half}]]um
    sky130::via${kind}_draw
}

# via1 on a vertical m1 stub and a horizontal m2 track, each metal extended along its own wire
proc stub_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# generated cell geometry, read back from its saved view
proc shapes {cell} {
    global out_dir shape_cache
    if {[info exists shape_cache($cell)]} {
        return $shape_cache($cell)
    }
    cellname filepath $cell $out_dir/cells
    writeall force $cell
    set file [open $out_dir/cells/$cell.mag]
    set layer ""
    set result [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    set shape_cache($cell) $result
    return $result
}

proc extent {shapes} {
    set box {1e9 1e9 -1e9 -1e9}
    dict for {layer rects} $shapes {
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    return $box
}

# rows: each element is recorded with its pins, then placed once the channels are sized
proc row {name body} {
    global rows row cursor elements well_net last_tap untapped
    set row $name
    lappend rows $name
    set cursor 0
    set last_tap -100
    set untapped 0
    set elements($row) {}
    set well_net ""
    uplevel 1 $body
    if {$untapped} {
        tap
    }
}

proc record {name cell shapes down up} {
    global row cursor elements well_net device_gap
    lassign [extent $shapes] x1 y1 x2 y2
    lappend elements($row) [list $name $cell $cursor [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {-$x1}] [expr {-$y1}] $down $up $well_net]
    set cursor [expr {$cursor + $x2 - $x1 + $device_gap}]
}

# a mos device: nets of the source and drain strips from left to right, then each finger's gate;
# one wider than 26 um is drawn as pieces of whole ABBA groups with taps between them
proc fet {name model size strips gates} {
    global row cursor elements last_tap untapped
    lassign $size w l nf
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
        guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100 full_metal 1]
    set s [shapes $cell]
    lassign [extent $s] x1 y1 x2 y2
    if {$x2 - $x1 > 26.0 && $nf > 1} {
        set pieces [expr {int(ceil(($x2 - $x1) / 26.0))}]
        set step [expr {int(ceil(double($nf) / $pieces))}]
        foreach group {4 2 1} {
            set size [expr {(($step + $group - 1) / $group) * $group}]
            if {$nf % $group == 0 && $size < $nf} break
        }
        set step $size
        for {set first 0; set k 0} {$first < $nf} {incr first $step; incr k} {
            set last [expr {min($first + $step, $nf)}]
            fet ${name}_$k $model [list $w $l [expr {$last - $first}]] \
                [lrange $strips $first $last] [lrange $gates $first [expr {$last - 1}]]
        }
        return
    }
    # every diffusion lies within 15 um of a tap, so a device that would reach past 14 um gets one first
    if {$cursor + $x2 - $x1 - $last_tap > 14.0 && [lindex $elements($row) end 1] ne "tap"} {
        tap
    }
    set untapped 1

    set gate_rects [dict get $s polycont]
    set contacts {}
    set gate_pins {}
    foreach r [dict get $s viali] {
        if {[lsearch -exact $gate_rects $r] >= 0} {
            lappend gate_pins $r
        } else {
            lappend contacts $r
        }
    }
    set contacts [lsort -real -index 0 $contacts]
    set gate_pins [lsort -real -index 0 $gate_pins]
    if {[llength $contacts] != [llength $strips] || [llength $gate_pins] != [llength $gates]} {
        error "$name: [llength $contacts] strips and [llength $gate_pins] gates drawn"
    }
    set down {}
    foreach r $contacts net $strips {
        lassign $r x1 y1 x2 y2
        lappend down [list $net [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.1}]]
    }
    set up {}
    foreach r $gate_pins net $gates {
        lassign $r x1 y1 x2 y2
        lappend up [list $net [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    record $name $cell $s $down $up
}

# a poly resistor standing upright; "-" leaves an end for a link
proc res {name w l top bottom} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $w l $l \
        guard 0 wmax $w]
    set s [shapes $cell]
    lassign [lsort -real -index 1 [dict get $s viali]] low high
    set down {}
    set up {}
    lassign $low x1 y1 x2 y2
    lappend down [list $bottom [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.1}] $y1 $y2]
    lassign $high x1 y1 x2 y2
    lappend up [list $top [expr {($x1 + $x2) / 2}] [expr {$y2 - 0.1}] $y1 $y2]
    record $name $cell $s $down $up
}

# a tap: n tap to the well being drawn, or p tap to VSS outside wells
proc tap {} {
    global row cursor elements well_net device_gap last_tap untapped
    set untapped 0
    set net [expr {$well_net eq "" ? "VSS" : $well_net}]
    lappend elements($row) [list tap_$net tap $cursor 0.6 1.6 0 0 \
        [list [list $net 0.3 0.2]] {} $well_net]
    set last_tap $cursor
    set cursor [expr {$cursor + 0.6 + $device_gap}]
}

proc skip_to {x} {
    global cursor
    set cursor [expr {max($cursor, $x)}]
}

proc well {net body} {
    global well_net cursor well_gap last_tap
    set cursor [expr {$cursor + $well_gap / 2}]
    set well_net $net
    set last_tap -100
    uplevel 1 $body
    set well_net ""
    set last_tap -100
    set cursor [expr {$cursor + $well_gap / 2}]
}

# interdigitated pair on a common strip: ABBA ABBA ...
proc pair {a b common gate_a gate_b n} {
    set strips {}
    set gates {}
    for {set i 0} {$i <= 2 * $n} {incr i} {
        if {$i % 2} {
            lappend strips $common
        } elseif {($i / 2) % 2 == 0} {
            lappend strips $a
        } else {
            lappend strips $b
        }
    }
    for {set j 0} {$j < 2 * $n} {incr j} {
        lappend gates [expr {(($j + 1) / 2) % 2 == 0 ? $gate_a : $gate_b}]
    }
    return [list $strips $gates]
}

proc fingers {drain source gate n} {
    set strips {}
    set gates {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend strips [expr {$i % 2 ? $source : $drain}]
    }
    for {set j 0} {$j < $n} {incr j} {
        lappend gates $gate
    }
    return [list $strips $gates]
}

proc twice {size} {
    lassign $size w l nf
    return [list $w $l [expr {2 * $nf}]]
}

proc half {size} {
    lassign $size w l nf
    return [list $w $l [expr {$nf / 2}]]
}

proc unit {size} {
    lassign $size w l nf
    return [list $w $l 1]
}

# a chopper device in its column, the same for the nfet and the pfet
proc chopper_fet {args} {
    global cursor chopper_pitch
    set start $cursor
    fet {*}$args
    skip_to [expr {$start + $chopper_pitch}]
}

# one chopper's switches, mirrored about their middle and between two taps, so that each
# side sees the same neighbours; the pfets take the other clock phase
proc chopper {side prefix ap an bp bn} {
    global chop_inv_n chop_switch_n chop_inv_p chop_switch_p quiet_nets row cursor quiet_switches
    global chopper_switches chopper_spines clock_target
    set inv [set chop_inv_[string tolower $side]]
    set switch [set chop_switch_[string tolower $side]]
    if {$side eq "N"} {
        lassign [list nfet_01v8 VSS ${prefix}_ch ${prefix}_chb] model rail straight crossed
    } else {
        lassign [list pfet_01v8 VDD ${prefix}_chb ${prefix}_ch] model rail straight crossed
    }
    # room beside the inverters for this chopper's two clock spines
    set clock_target($prefix) [expr {$cursor + $chopper_spines / 2}]
    skip_to [expr {$cursor + $chopper_spines}]
    chopper_fet ${prefix}_I1$side $model $inv [list $rail ${prefix}_chb] {CHOP}
    chopper_fet ${prefix}_I2$side $model $inv [list ${prefix}_ch $rail] [list ${prefix}_chb]
    tap
    set first $cursor
    chopper_fet ${prefix}_C1$side $model $switch [list $bn $ap] [list $crossed]
    chopper_fet ${prefix}_S1$side $model $switch [list $ap $bp] [list $straight]
    chopper_fet ${prefix}_S2$side $model $switch [list $bn $an] [list $straight]
    chopper_fet ${prefix}_C2$side $model $switch [list $an $bp] [list $crossed]
    if {$bp in $quiet_nets} {
        lappend quiet_switches [list $row $first $cursor $prefix]
    }
    lappend chopper_switches [list $first $cursor]
    tap
}

snap internal
load divider_core
set rows {}
set quiet_switches {}
set chopper_switches {}

# ripple-loop low-pass, the two chains side by side and mirrored, their ends at the top, then
# g2's degeneration and the load resistors, under the spines of the rows above
row filter {
    lassign $ota_filter_r w l units
    for {set i $units} {$i > 0} {incr i -1} {
        res o_RFP$i $w $l [expr {$i == 1 ? "o_ip" : $i == $units ? "o_ipf" : "-"}] -
    }
    for {set i 1} {$i <= $units} {incr i} {
        res o_RFN$i $w $l [expr {$i == 1 ? "o_in" : $i == $units ? "o_inf" : "-"}] -
    }
    lassign $g2_degen w l segments
    for {set i 0} {$i < $segments} {incr i} {
        res g2_RD$i $w $l [expr {$i == 0 ? "g2_sa" : $i == $segments - 1 ? "g2_sb" : "-"}] -
    }
    skip_to $load_r_x
    res RLP 0.35 $load_r_l LP VDD
    res RLN 0.35 $load_r_l LN VDD
}

# g2's x pair in its own wells (ABBA, dummies outside), the pseudo-resistors and the correction pair
row wells {
    well g2_sa {
        tap
        fet g2_DX1 pfet_01v8 [unit $g2_x] {g2_sa g2_sa} {g2_sa}
        fet g2_XA1 pfet_01v8 [half $g2_x] {*}[fingers g2_fa g2_sa xg2p [expr {[lindex $g2_x 2] / 2}]]
    }
    well g2_sb {
        tap
        fet g2_XB pfet_01v8 $g2_x {*}[fingers g2_fb g2_sb xg2n [lindex $g2_x 2]]
        tap
    }
    well g2_sa {
        fet g2_XA2 pfet_01v8 [half $g2_x] {*}[fingers g2_fa g2_sa xg2p [expr {[lindex $g2_x 2] / 2}]]
        fet g2_DX2 pfet_01v8 [unit $g2_x] {g2_sa g2_sa} {g2_sa}
        tap
    }
    well o_ip {
        tap
        fet o_PR1 pfet_01v8 $ota_pseudo_r {o_pr1 o_ip} {o_ip}
    }
    well o_nk {
        tap
        fet o_PR2 pfet_01v8 $ota_pseudo_r {o_nk o_pr1} {o_nk}
        fet o_PR4 pfet_01v8 $ota_pseudo_r {o_pr2 o_nk} {o_nk}
    }
    well o_in {
        fet o_PR3 pfet_01v8 $ota_pseudo_r {o_in o_pr2} {o_in}
        tap
    }
    fet o_MRT nfet_01v8 $ota_rr_tail {o_rt VSS} {o_nb}
    fet o_MR nfet_01v8 [twice $ota_rr_pair] {*}[pair LN LP o_rt o_ipf o_inf [lindex $ota_rr_pair 2]]
}

# g2 quad, common centroid over two rows with dummies
row quad_a {
    fet g2_DQ1 nfet_01v8_lvt [unit $g2_quad] {VSS VSS} {VSS}
    fet g2_QA nfet_01v8_lvt $g2_quad {LN g2_fa LP} {qp VCMY}
    fet g2_QB nfet_01v8_lvt $g2_quad {LP g2_fb LN} {qp VCMY}
    fet g2_DQ2 nfet_01v8_lvt [unit $g2_quad] {VSS VSS} {VSS}
}

row quad_b {
    fet g2_DQ3 nfet_01v8_lvt [unit $g2_quad] {VSS VSS} {VSS}
    fet g2_QB2 nfet_01v8_lvt $g2_quad {LN g2_fb LP} {VCMY qp}
    fet g2_QA2 nfet_01v8_lvt $g2_quad {LP g2_fa LN} {VCMY qp}
    fet g2_DQ4 nfet_01v8_lvt [unit $g2_quad] {VSS VSS} {VSS}
}

# pmos on VDD: g2's mirrors and the loads, the loads' reference between their two halves, then
# the loads' and g2's sinks; the ota's sources and cascodes above the choppers
row pmos_g2 {
    well VDD {
        tap
        fet g2_PB pfet_01v8 $g2_bias {*}[fingers IBG VDD IBG [lindex $g2_bias 2]]
        fet g2_PT pfet_01v8 [twice $g2_tail] {*}[pair g2_sa g2_sb VDD IBG IBG [lindex $g2_tail 2]]
        fet g2_PN pfet_01v8 $g2_sink_bias {*}[fingers g2_nb VDD IBG [lindex $g2_sink_bias 2]]
        fet PLM pfet_01v8 $load_mirror {nl VDD} {IBG}
        fet ML_0 pfet_01v8 $load_p {*}[pair LP LN VDD lg lg [expr {[lindex $load_p 2] / 2}]]
        fet MLB pfet_01v8 $load_ref {lg VDD} {lg}
        fet ML_1 pfet_01v8 $load_p {*}[pair LN LP VDD lg lg [expr {[lindex $load_p 2] / 2}]]
        tap
    }
    fet g2_NB nfet_01v8 $g2_sink_ref {g2_nb VSS} {g2_nb}
    fet NLD nfet_01v8 $load_sink {nl VSS} {nl}
    fet NLS nfet_01v8 [twice $load_sink] {*}[fingers lg VSS nl 2]
    fet g2_NF nfet_01v8 [twice $g2_fold] {*}[pair g2_fa g2_fb VSS g2_nb g2_nb [lindex $g2_fold 2]]
}

# nmos: ota tail, input pair, cascodes, mirrors and output stage
row nmos {
    fet o_MNB nfet_01v8 $ota_tail_ref {o_nb VSS} {o_nb}
    fet o_MNP nfet_01v8 $ota_pk_ref_n {o_pk VSS} {o_nb}
    fet o_MNK nfet_01v8 $ota_nk_ref {o_nk VSS} {o_nk}
    fet o_MT nfet_01v8 $ota_tail {*}[fingers o_tail VSS o_nb [lindex $ota_tail 2]]
    fet o_DM1 nfet_01v8 [unit $ota_input] {VSS VSS} {VSS}
    fet o_M12 nfet_01v8 [twice $ota_input] {*}[pair o_f1 o_f2 o_tail LP LN [lindex $ota_input 2]]
    fet o_DM2 nfet_01v8 [unit $ota_input] {VSS VSS} {VSS}
    fet o_MC3 nfet_01v8 $ota_cas_n {*}[fingers o_o1 o_s1 o_nk [lindex $ota_cas_n 2]]
    fet o_MC4 nfet_01v8 $ota_cas_n {*}[fingers o_o2 o_s2 o_nk [lindex $ota_cas_n 2]]
    fet o_M34 nfet_01v8 [twice $ota_mirror] {*}[pair o_m1 o_m2 VSS o_o1 o_o1 [lindex $ota_mirror 2]]
    fet o_M6 nfet_01v8 $ota_stage2_n {*}[fingers yo VSS o_o2 [lindex $ota_stage2_n 2]]
}

# chopper switches, each nfet under its pfet, between the ota's nmos and pmos rows so that
# its chopped nodes stay short
row chopper_n {
    skip_to [expr {$well_gap / 2}]
    tap
    chopper N chx XP XN xg2p xg2n
    chopper N chf o_f1 o_f2 o_c1 o_c2
    chopper N chm o_m1 o_m2 o_s1 o_s2
    chopper N chr o_sa o_sb o_ip o_in
}

row chopper_p {
    well VDD {
        tap
        chopper P chx XP XN xg2p xg2n
        chopper P chf o_f1 o_f2 o_c1 o_c2
        chopper P chm o_m1 o_m2 o_s1 o_s2
        chopper P chr o_sa o_sb o_ip o_in
    }
}

row pmos_ota {
    well VDD {
        tap
        fet o_MPB pfet_01v8 $ota_bias {*}[fingers IBO VDD IBO [lindex $ota_bias 2]]
        fet o_MPF pfet_01v8 [twice $ota_fold_p] {*}[pair o_f1 o_f2 VDD IBO IBO [lindex $ota_fold_p 2]]
        fet o_MC1 pfet_01v8 $ota_cas_p {*}[fingers o_o1 o_c1 o_pk [lindex $ota_cas_p 2]]
        fet o_MC2 pfet_01v8 $ota_cas_p {*}[fingers o_o2 o_c2 o_pk [lindex $ota_cas_p 2]]
        fet o_MPS pfet_01v8 $ota_stage2_p {*}[fingers yo VDD IBO [lindex $ota_stage2_p 2]]
        fet o_MPN pfet_01v8 $ota_tail_p {o_nb VDD} {IBO}
        fet o_MPK pfet_01v8 $ota_cas_ref_p {o_nk VDD} {IBO}
        fet o_MPP pfet_01v8 $ota_pk_p {o_pk VDD} {o_pk}
        tap
    }
}

# resistors: divider d, nulling and output
row resistors {
    skip_to $divider_x
    res RD1 0.35 $divider_r_l Y -
    for {set i 2} {$i < 7} {incr i} {
        res RD$i 0.35 $divider_r_l - -
    }
    res RD7 0.35 $divider_r_l qp -
    res RD8 0.35 $divider_r_l VCMY -
    res o_RZ 0.35 $ota_null_r_l o_o2 o_z
    res RY {*}$output_r yo Y
}

# pump hold: o2 comparators, the starved nand and the switches to nk, nfets then pfets
row hold_n {
    fet o_DH1 nfet_01v8 $hold_probe_h {o_dh VSS} {o_o2}
    fet o_DL1 nfet_01v8 $hold_probe_l {o_dl VSS} {o_o2}
    fet o_DI1 nfet_01v8 $hold_gate {o_dhb VSS} {o_dh}
    fet o_HN1 nfet_01v8 $hold_gate {o_hs VSS} {o_dhb}
    fet o_HN2 nfet_01v8 $hold_gate {o_hold o_hs} {o_dl}
    fet o_HI1 nfet_01v8 $hold_gate {o_holdb VSS} {o_hold}
    fet o_HI3 nfet_01v8 $hold_gate {o_holdd VSS} {o_holdb}
    fet o_SPN nfet_01v8 $hold_gate {o_ip o_nk} {o_holdd}
    fet o_SNN nfet_01v8 $hold_gate {o_in o_nk} {o_holdd}
}

row hold_p {
    well VDD {
        tap
        fet o_DH2 pfet_01v8 $hold_pull_h {o_dh VDD} {IBO}
        fet o_DL2 pfet_01v8 $hold_pull_l {o_dl VDD} {IBO}
        fet o_DI2 pfet_01v8 $hold_gate {o_dhb VDD} {o_dh}
        fet o_HS pfet_01v8 $hold_starve {o_hp VDD} {IBO}
        fet o_HP1 pfet_01v8 $hold_gate {o_hold o_hp} {o_dhb}
        fet o_HP2 pfet_01v8 $hold_gate {o_hold o_hp} {o_dl}
        fet o_HI2 pfet_01v8 $hold_gate {o_holdb VDD} {o_hold}
        fet o_HI4 pfet_01v8 $hold_gate {o_holdd VDD} {o_holdb}
        fet o_SPP pfet_01v8 $hold_gate {o_ip o_nk} {o_holdb}
        fet o_SNP pfet_01v8 $hold_gate {o_in o_nk} {o_holdb}
        tap
    }
}

# resistor ends joined in chains
set links {}
for {set i 1} {$i < [lindex $g2_degen 2]} {incr i} {
    lappend links [list g2_RD[expr {$i - 1}] g2_RD$i [expr {$i % 2 ? "bottom" : "top"}]]
}
lappend links {RD1 RD2 bottom} {RD2 RD3 top} {RD3 RD4 bottom} {RD4 RD5 top} {RD5 RD6 bottom}
lappend links {RD6 RD7 top} {RD7 RD8 bottom}
for {set i 1} {$i < [lindex $ota_filter_r 2]} {incr i} {
    foreach side {P N} {
        lappend links [list o_RF$side$i o_RF$side[expr {$i + 1}] [expr {$i % 2 ? "bottom" : "top"}]]
    }
}

# nets in the order in which their spines are set, each near the middle of its pins
# the chopped pairs first, side by side, the ota's before g2's, so that they take the places
# beside the choppers; the ota's mirrored about the middle, so that f1 and f2 lie apart
set spine_order {
    o_ip o_in o_sa o_sb o_f1 o_c1 o_s1 o_m1 o_m2 o_s2 o_c2 o_f2 XP XN xg2p xg2n
    chx_ch chx_chb chf_ch chf_chb chm_ch chm_chb chr_ch chr_chb
    LP LN VDD VSS CHOP IBG g2_nb g2_sa g2_sb g2_fa g2_fb
    qp VCMY lg nl IBO Y yo o_nb o_nk o_pk o_tail o_o1 o_o2
    o_ipf o_inf o_rt o_pr1 o_pr2 o_z
    o_dh o_dl o_dhb o_hs o_hp o_hold o_holdb o_holdd
}

# place rows over channels sized by their tracks
proc nets_of {pins} {
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net ne "-" && [lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    return $nets
}

proc pins_of {r side} {
    global elements
    set pins {}
    foreach e $elements($r) {
        lappend pins {*}[lindex $e [expr {$side eq "down" ? 7 : 8}]]
    }
    return $pins
}

# quiet nets lie next to the row that holds their pins, with a supply or nk track between
# them and the rest of the channel; clock tracks lie farthest from that row, with a supply track
# between them and the signals, so that a clock track runs beside no signal track
proc channel_order {side nets} {
    global quiet_nets clock_pattern
    set quiet {}
    set clocks {}
    set rest {}
    foreach net $nets {
        if {$net in $quiet_nets} {
            lappend quiet $net
        } elseif {[regexp $clock_pattern $net]} {
            lappend clocks $net
        } else {
            lappend rest $net
        }
    }
    set clock_shield {}
    if {[llength $clocks] && [llength $rest]} {
        foreach net {VSS VDD} {
            if {$net in $rest} {
                set clock_shield $net
                set rest [lsearch -all -inline -exact -not $rest $net]
                break
            }
        }
    }
    set shield {}
    foreach net {VSS VDD o_nk} {
        if {$net in $rest && [llength $quiet]} {
            set shield $net
            set rest [lsearch -all -inline -exact -not $rest $net]
            break
        }
    }
    if {$side eq "up"} {
        return [concat $quiet $shield $rest $clock_shield $clocks]
    }
    return [concat $clocks $clock_shield $rest $shield $quiet]
}

# in the chopper channels the sense tracks lie between the two pump tracks, each beside one
# of them, and the pfet row's in the other order, so that over both channels sa and sb each
# run beside ip once and beside in once
proc sense_between {order swap} {
    set order [lsearch -all -inline -not -regexp $order {^o_s[ab]$}]
    set p [lsearch -exact $order o_ip]
    set n [lsearch -exact $order o_in]
    if {$p < 0 || $n < 0 || abs($p - $n) != 1} {
        error "the pump tracks are not side by side in a chopper channel: $order"
    }
    set sense [expr {$swap ? {o_sb o_sa} : {o_sa o_sb}}]
    return [linsert $order [expr {max($p, $n)}] {*}$sense]
}

# where one row's clock tracks meet the other row's signal tracks in a shared channel, the
# signal side gives up a supply track to stand between them
proc clock_boundary {lower upper} {
    global clock_pattern
    if {![llength $lower] || ![llength $upper]} {
        return [list $lower $upper]
    }
    set below [regexp $clock_pattern [lindex $lower end]]
    set above [regexp $clock_pattern [lindex $upper 0]]
    if {$below == $above} {
        return [list $lower $upper]
    }
    set signals [expr {$below ? $upper : $lower}]
    foreach net {VSS VDD} {
        if {$net in $signals} {
            set signals [lsearch -all -inline -exact -not $signals $net]
            if {$below} {
                return [list $lower [linsert $signals 0 $net]]
            }
            return [list [concat $signals $net] $upper]
        }
    }
    error "no supply track between clock and signal tracks: $lower | $upper"
}

proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.13}]
    stub_via $x $y2
}

set rows_count [llength $rows]
set base 0
for {set k 0} {$k <= $rows_count} {incr k} {
    set lower [expr {$k > 0 ? [nets_of [pins_of [lindex $rows [expr {$k - 1}]] up]] : {}}]
    set upper [expr {$k < $rows_count ? [nets_of [pins_of [lindex $rows $k] down]] : {}}]
    set y [expr {$base + 0.8}]
    set orders {}
    foreach side {up down} nets [list $lower $upper] {
        set order [channel_order $side $nets]
        if {$side eq "down" && [lindex $rows $k] in {chopper_n chopper_p}} {
            set order [sense_between $order [expr {[lindex $rows $k] eq "chopper_p"}]]
        }
        lappend orders $order
    }
    set orders [clock_boundary {*}$orders]
    foreach side {up down} order $orders {
        foreach net $order {
            set gap [expr {$net in $quiet_nets || $net in $sense_nets ? $track_pitch :
                $net in $spread_nets ? $track_pitch / 2 : 0}]
            set y [expr {$y + $gap}]
            set track_y($k,$side,$net) $y
            set y [expr {$y + $track_pitch + $gap}]
        }
    }
    set base [expr {max($base + 4.0, $y + 0.8)}]
    if {$k == $rows_count} break
    set r [lindex $rows $k]
    set height 0
    foreach e $elements($r) {
        set height [expr {max($height, [lindex $e 4])}]
    }
    set row_base($r) $base
    set base [expr {$base + $height}]
    set row_top($r) $base
}
set channels_top $base

# the choppers' clock tracks, from the lowest to the channel above the pfet row
set clock_low 1e9
foreach key [array names track_y] {
    if {[regexp $clock_pattern [lindex [split $key ,] 2]]} {
        set clock_low [expr {min($clock_low, $track_y($key) - 0.5)}]
    }
}
set clock_high [expr {$row_base([lindex $rows [expr {[lsearch -exact $rows chopper_p] + 1}]]) - 1.0}]

set right 0
foreach r $rows {
    set k [lsearch -exact $rows $r]
    set wells {}
    foreach e $elements($r) {
        lassign $e name cell left width height dx dy down up well
        set ox [expr {$left + $dx}]
        set oy [expr {$row_base($r) + $dy}]
        set right [expr {max($right, $left + $width)}]
        if {$cell eq "tap"} {
            set kind [expr {$well eq "" ? "psubdiff" : "nsubdiff"}]
            set h [expr {max(1.6, $row_top($r) - $row_base($r) - 0.4)}]
            rect $kind $ox $oy [expr {$ox + 0.6}] [expr {$oy + $h}]
            rect ${kind}cont [expr {$ox + 0.215}] [expr {$oy + 0.2}] [expr {$ox + 0.385}] [expr {$oy + $h - 0.2}]
            rect locali [expr {$ox + 0.135}] [expr {$oy + 0.12}] [expr {$ox + 0.465}] [expr {$oy + $h - 0.12}]
            rect viali [expr {$ox + 0.215}] [expr {$oy + 0.3}] [expr {$ox + 0.385}] [expr {$oy + $h - 0.3}]
            rect metal1 [expr {$ox + 0.17}] [expr {$oy + 0.24}] [expr {$ox + 0.43}] [expr {$oy + $h - 0.24}]
        } else {
            box values 0 0 0 0
            getcell $cell child 0 0 parent [q $ox]um [q $oy]um
            identify $name
        }
        if {$well ne ""} {
            if {[llength $wells] && [lindex $wells end 0] eq $well && [lindex $wells end 2] > $left - 1.0} {
                lset wells end 2 [expr {$left + $width}]
                lset wells end 3 [expr {max([lindex $wells end 3], $height)}]
            } else {
                lappend wells [list $well $left [expr {$left + $width}] $height]
            }
        }
        foreach pin $down {
            lassign $pin net x y y1 y2
            set x [expr {$ox + $x}]
            if {$y1 ne ""} {
                set pad($name,bottom) [list $x [expr {$oy + $y1}] [expr {$oy + $y2}]]
            }
            if {$net eq "-"} continue
            set ty $track_y($k,down,$net)
            stub $x [expr {$oy + $y}] $ty
            lappend track_x($k,down,$net) $x
        }
        foreach pin $up {
            lassign $pin net x y y1 y2
            set x [expr {$ox + $x}]
            if {$y1 ne ""} {
                set pad($name,top) [list $x [expr {$oy + $y1}] [expr {$oy + $y2}]]
            }
            if {$net eq "-"} continue
            set c [expr {$k + 1}]
            set ty $track_y($c,up,$net)
            stub $x [expr {$oy + $y}] $ty
            lappend track_x($c,up,$net) $x
        }
    }
    foreach w $wells {
        lassign $w net x1 x2 height
        rect nwell [expr {$x1 - 0.4}] [expr {$row_base($r) - 0.2}] [expr {$x2 + 0.4}] \
            [expr {$row_top($r) + 0.2}]
    }
}

foreach l $links {
    lassign $l a b side
    lassign $pad($a,$side) xa y1 y2
    lassign $pad($b,$side) xb
    rect metal1 [expr {min($xa, $xb) - 0.125}] $y1 [expr {max($xa, $xb) + 0.125}] $y2
}

# capacitors: top plate to m5, bottom plate to m4, each brought to its spine
proc cap_cell {w l} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    return [list $cell [shapes $cell]]
}

proc center {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

set bars {}

# small capacitors stacked beside the resistors; both plates leave on m4, the top plate
# above the capacitor and the bottom plate below it
set small_caps [list \
    [list CC $ota_miller_c o_z yo] \
    [list CD $feedforward_c Y qp] \
    [list CH $hold_c o_hold VSS]]
set chopper_right 0
foreach r {chopper_n chopper_p} {
    foreach e $elements($r) {
        set chopper_right [expr {max($chopper_right, [lindex $e 2] + [lindex $e 3])}]
    }
}

# sense capacitors right of the sense chopper, between the chopper rows' channels
# every CHOP edge swaps sa and sb between the pump nodes, so any capacitance on them leaks
# charge between the pumps; each therefore takes a short link of its own from its two switch
# tracks through its capacitor's bottom plate, the links apart and mirrored, and no pump
# wire beside them
lassign $ota_sense_c w l
lassign [cap_cell $w $l] sense_cell s
lassign [extent $s] sx1 sy1 sx2 sy2
lassign [center [lindex [dict get $s mimcapcontact] 0]] spx spy
lassign [center [lindex [dict get $s via3] 0]] svx svy
set sense_bottom [expr {$row_top(chopper_n) + 2.0}]
set sense_top [expr {$sense_bottom + $sy2 - $sy1}]
set sense_oy [expr {$sense_bottom - $sy1}]
set spine_x(o_sa) [q [expr {$chopper_right + 1.0 + $svx - $sx1}]]
set spine_x(o_sb) [q [expr {$spine_x(o_sa) + $sense_gap}]]
set sense_ox(o_sa) [expr {$spine_x(o_sa) - $svx}]
set sense_ox(o_sb) [expr {$spine_x(o_sb) - 0.2 - $sx1}]
set sense_right [expr {$sense_ox(o_sb) + $sx2}]
foreach net {o_sa o_sb} name {CS1 CS2} {
    box values 0 0 0 0
    getcell $sense_cell child 0 0 parent [q $sense_ox($net)]um [q $sense_oy]um
    identify ${name}_0
    set spine_y($net) [list [expr {($sense_bottom + $sense_top) / 2}]]
}

# CS1's top plate to yo, on m2 above both capacitors; CS2's to VSS, on m4 below them
set yo_route_y [expr {$sense_top + 1.5}]
set yo_route_x [expr {$sense_ox(o_sa) + $spx}]
rect metal4 [expr {$yo_route_x - 0.25}] [expr {$sense_oy + $spy}] [expr {$yo_route_x + 0.25}] [expr {$yo_route_y + 0.25}]
rect metal3 [expr {$yo_route_x - 0.3}] [expr {$yo_route_y - 0.25}] [expr {$yo_route_x + 0.3}] [expr {$yo_route_y + 0.25}]
via 3 $yo_route_x $yo_route_y
via 2 $yo_route_x $yo_route_y
set x [expr {$sense_ox(o_sb) + $spx}]
set y [expr {$sense_bottom - 1.5}]
rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$sense_oy + $spy}]
lappend bars [list metal4 VSS $x $y]
if {$yo_route_y + 1.0 > $row_base(chopper_p) - 17.0} {
    error "no room for the sense capacitors between the chopper rows"
}

set pump_x [expr {$sense_right + $pump_offset + $chopped_lane}]
lappend taken [list [expr {$chopper_right + 0.5}] [expr {$sense_right + 0.5}] $clock_low $row_base(chopper_p)]

# yo carries the ripple triangle, so its spine keeps clear of the pump and sense wiring
lappend taken [list $chopper_right [expr {$pump_x + 12.0}] -10.0 1e4 [lsearch -all -inline -not -exact $spine_order yo]]

# ripple-loop capacitors: one array of 21.5 um units right of the lower rows, the positive side's
# units on the left and the negative side's on the right, pump units in the lower four rows and
# filter units in the upper four; each top plate goes to its spine on m5, the right units' bars
# 6 um above the left units' so that they pass over them
lassign $ota_pump_c unit_w unit_l
lassign [cap_cell $unit_w $unit_l] unit_cell s
lassign [extent [dict create metal3 [dict get $s metal3]]] ux1 uy1 ux2 uy2
set pitch_x [expr {$ux2 - $ux1 + 1.5}]
set pitch_y [expr {$uy2 - $uy1 + 1.5}]
lassign [center [lindex [dict get $s mimcapcontact] 0]] plate_x plate_y
set sheet_y 7.0
set array_y [expr {$sheet_y + 2.5}]
set array_top [expr {$array_y + 8 * $pitch_y}]
set array_left 0
foreach r $rows {
    if {$row_base($r) < $array_top + 4.0} {
        set gap [expr {$r in {chopper_n chopper_p} ? $pump_corridor : 8.0}]
        foreach e $elements($r) {
            set array_left [expr {max($array_left, [lindex $e 2] + [lindex $e 3] + $gap)}]
        }
    }
}
set array_right [expr {$array_left + 2 * $pitch_x - 1.5}]
lappend taken [list [expr {$array_left - 1.0}] [expr {$array_right + 1.0}] [expr {$sheet_y - 1.0}] [expr {$array_top + 1.0}]]
for {set r 0} {$r < 8} {incr r} {
    set oy [expr {$array_y + $r * $pitch_y - $uy1}]
    foreach c {0 1} net [expr {$r < 4 ? {o_ip o_in} : {o_ipf o_inf}}] lift {0 6.0} {
        set ox [expr {$array_left + $c * $pitch_x - $ux1}]
        box values 0 0 0 0
        getcell $unit_cell child 0 0 parent [q $ox]um [q $oy]um
        identify C_${r}_$c
        set x [expr {$ox + $plate_x}]
        set y [expr {$oy + $plate_y + $lift}]
        via 4 $x $y
        lappend bars [list metal5 $net $x $y]
    }
}
rect metal3 [expr {$array_left - 0.5}] $sheet_y [expr {$array_right + 0.5}] [expr {$array_top + 1.0}]
via 3 [expr {$array_left + 1.0}] $array_top
lappend bars [list metal4 o_nk [expr {$array_left + 1.0}] $array_top]

# right of the resistors, over the array's columns, so that the spines that cross the choppers'
# rows keep the room between the pump spines and the array on their way to the upper rows
set cap_x $array_left
foreach e $elements(resistors) {
    set cap_x [expr {max($cap_x, [lindex $e 2] + [lindex $e 3] + 4.0)}]
}
set cap_y [expr {$row_base(resistors) + 1.0}]
set cap_right $cap_x
foreach c $small_caps {
    lassign $c name size top_net bottom_net
    lassign $size w l units
    lassign [cap_cell $w $l] cell s
    lassign [extent $s] x1 y1 x2 y2
    lassign [center [lindex [dict get $s mimcapcontact] 0]] px py
    lassign [lindex [dict get $s via3] 0] vx1 vy1 vx2 vy2
    set oy [expr {$cap_y + 2.0 - $y1}]
    for {set u 0} {$u < $units} {incr u} {
        set ox [expr {$cap_x + $u * ($x2 - $x1 + 1.5) - $x1}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [q $ox]um [q $oy]um
        identify ${name}_$u
        set tx [expr {$ox + $px}]
        set ty [expr {$oy + $y2 + 1.5}]
        rect metal4 [expr {$tx - 0.25}] [expr {$oy + $py}] [expr {$tx + 0.25}] [expr {$ty + 0.25}]
        lappend bars [list metal4 $top_net $tx $ty]
        set sx [expr {$ox + ($vx1 + $vx2) / 2}]
        set by [expr {$oy + $y1 - 1.5}]
        rect metal4 [expr {$sx - 0.25}] [expr {$by - 0.25}] [expr {$sx + 0.25}] [expr {$oy + $vy1 + 0.5}]
        lappend bars [list metal4 $bottom_net $sx $by]
        set cap_right [expr {max($cap_right, $ox + $x2)}]
    }
    set cap_y [expr {$oy + $y2 + 3.5}]
}
lappend taken [list [expr {$cap_x - 0.5}] [expr {$cap_right + 0.5}] $row_base(resistors) $cap_y]

# spines: one vertical metal3 line for each net that joins more than one track or a capacitor
foreach key [array names track_x] {
    lassign [split $key ,] k side net
    dict lappend joins $net $key
}
foreach b $bars {
    dict lappend joins [lindex $b 1] bar
}

# a spine beside the pump chopper's switches couples into the nearer pump node alone, so only the
# pump nets, the sense nets and that chopper's own clocks have spines within 6 um of those
# switches, and no clock spine stands over them, less than 4 um to their left, or between them and
# the array
set unclocked [lsearch -all -inline -not -regexp [dict keys $joins] $clock_pattern]
foreach group $quiet_switches {
    lassign $group r x1 x2 prefix
    set y1 [expr {$row_base($r) - 1.0}]
    set y2 [expr {$row_top($r) + 1.0}]
    lappend taken [list [expr {$x1 - $switch_clear}] [expr {$x2 + $switch_clear}] $y1 $y2 \
        [concat $quiet_nets o_sa o_sb ${prefix}_ch ${prefix}_chb]]
    lappend taken [list [expr {$x1 - $quiet_clear}] [expr {$array_left - 1.0}] $y1 $y2 $unclocked]
}
dict for {net list} $joins {
    if {[lsearch -exact $spine_order $net] < 0} {
        error "net $net has no place in the spine order"
    }
}
set spine_limit [expr {$right + 3.0}]

# the clock tracks span the choppers in the channels below, between and above their rows, and a
# signal spine that crosses them there takes charge from the clocks it happens to cross; so the
# chopped nets' spines leave the choppers sideways, to the right, where each pair crosses only
# the clock spines, both phases of each
set clock_nets [lsearch -all -inline -regexp $spine_order $clock_pattern]
lappend taken [list -10.0 [expr {$chopper_right + 0.5}] $clock_low $clock_high \
    [concat $clock_nets VDD VSS]]
# and a chopper's clock spines stand beside its inverters, left of its switches, where the
# chopped tracks, which leave to the right, do not cross them
foreach group $chopper_switches {
    lassign $group x1 x2
    lappend taken [list [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] $clock_low $clock_high {VDD VSS}]
}

foreach net $spine_order {
    if {![dict exists $joins $net]} continue
    set keys [dict get $joins $net]
    if {[llength $keys] < 2 && [lsearch -exact $keys bar] < 0} continue
    if {$net in {o_sa o_sb}} continue
    set xs {}
    set ys {}
    foreach key $keys {
        if {$key eq "bar"} continue
        lappend xs {*}$track_x($key)
        lappend ys $track_y([join [lrange [split $key ,] 0 2] ,])
    }
    foreach b $bars {
        if {[lindex $b 1] eq $net} {
            lappend ys [lindex $b 3]
        }
    }
    if {$net eq "VSS"} {
        lappend ys -3.0
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    set y1 [expr {[lindex $ys 0] - 1.0}]
    set y2 [expr {[lindex $ys end] + 1.0}]
    set target [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $spine_pitch) * $spine_pitch}]
    if {$net in $quiet_nets} {
        set target [expr {round($pump_x / $spine_pitch) * $spine_pitch}]
    }
    if {[regexp {^(.*)_chb?$} $net -> prefix]} {
        set target [expr {round($clock_target($prefix) / $spine_pitch) * $spine_pitch}]
    }
    for {set i 0} {$i < 400} {incr i} {
        set x [expr {$target + ($i % 2 ? 1 : -1) * (($i + 1) / 2) * $spine_pitch}]
        if {$x < 0 || $x > $spine_limit} continue
        set free 1
        foreach t $taken {
            lassign $t tx1 tx2 ty1 ty2 allowed
            if {$net ni $allowed && $x + $spine_pitch - 0.25 > $tx1 && $x - $spine_pitch + 0.25 < $tx2 && $y1 < $ty2 && $ty1 < $y2} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    if {!$free} {
        error "no room for the spine of $net"
    }
    set clear [expr {$net in $quiet_nets ? $quiet_clear : 0.2}]
    lappend taken [list [expr {$x - $clear}] [expr {$x + $clear}] $y1 $y2]

    if {[dict exists $spines_apart $net]} {
        lappend taken [list [expr {$x - $apart_clear}] [expr {$x + $apart_clear}] $y1 $y2 \
            [lsearch -all -inline -not -exact $spine_order [dict get $spines_apart $net]]]
    }
    set spine_x($net) $x
    set spine_y($net) {}
}

foreach key [array names track_x] {
    lassign [split $key ,] k side net
    set y $track_y($k,$side,$net)
    set xs [lsort -real $track_x($key)]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {[info exists spine_x($net)]} {
        set x1 [expr {min($x1, $spine_x($net))}]
        set x2 [expr {max($x2, $spine_x($net))}]
        via 2 $spine_x($net) $y
        lappend spine_y($net) $y
    }
    rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.15}] [expr {$x2 + 0.18}] [expr {$y + 0.15}]
}

foreach b $bars {
    lassign $b layer net x y
    set sx $spine_x($net)
    if {$layer eq "metal5"} {
        rect metal5 [expr {min($x, $sx) - 0.8}] [expr {$y - 0.8}] [expr {max($x, $sx) + 0.8}] [expr {$y + 0.8}]
        rect metal4 [expr {$sx - 0.59}] [expr {$y - 0.59}] [expr {$sx + 0.59}] [expr {$y + 0.59}]
        via 4 $sx $y
    } else {
        rect metal4 [expr {min($x, $sx) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $sx) + 0.25}] [expr {$y + 0.25}]
    }
    via 3 $sx $y
    lappend spine_y($net) $y
}

# yo to CS1 on m2 straight across to yo's spine, which rises past the sense capacitors
rect metal2 [expr {min($yo_route_x, $spine_x(yo)) - 0.18}] [expr {$yo_route_y - 0.15}] \
    [expr {max($yo_route_x, $spine_x(yo)) + 0.18}] [expr {$yo_route_y + 0.15}]
via 2 $spine_x(yo) $yo_route_y
lappend spine_y(yo) $yo_route_y

# guard ring, the block's one substrate tie, on VSS
set ring_x1 -4.0
set ring_x2 [expr {max($right + 4.0, $cap_right + 4.0, $array_right + 4.0)}]
set ring_y1 -3.0
set ring_y2 [expr {max($channels_top, $array_top, $cap_y) + 2.0}]
lappend spine_y(VSS) [expr {$ring_y1 + 0.3}]
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.6}] \
        $ring_x1 [expr {$ring_y2 - 0.6}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] $ring_y2 \
        [expr {$ring_x2 - 0.6}] $ring_y1 $ring_x2 $ring_y2] {
    rect psubdiff $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.215}]
    set cy1 [expr {$y1 + 0.215}]
    set cx2 [expr {$x2 - 0.215}]
    set cy2 [expr {$y2 - 0.215}]
    rect psubdiffcont $cx1 $cy1 $cx2 $cy2
    rect locali [expr {$cx1 - 0.08}] [expr {$cy1 - 0.08}] [expr {$cx2 + 0.08}] [expr {$cy2 + 0.08}]
    rect viali $cx1 $cy1 $cx2 $cy2
    rect metal1 [expr {$cx1 - 0.06}] [expr {$cy1 - 0.06}] [expr {$cx2 + 0.06}] [expr {$cy2 + 0.06}]
}
via 1 $spine_x(VSS) [expr {$ring_y1 + 0.3}]
via 2 $spine_x(VSS) [expr {$ring_y1 + 0.3}]

foreach net [array names spine_x] {
    set ys [lsort -real $spine_y($net)]
    rect metal3 [expr {$spine_x($net) - 0.2}] [expr {[lindex $ys 0] - 0.25}] \
        [expr {$spine_x($net) + 0.2}] [expr {[lindex $ys end] + 0.25}]
}

# ports, and the inner nets that benches probe, labelled on their spines
set index 0
foreach net {VDD VSS XP XN LP LN CHOP VCMY IBG IBO Y qp yo} {
    set ys [lsort -real $spine_y($net)]
    set y [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]
    box values [q [expr {$spine_x($net) - 0.2}]]um [q [expr {$y - 0.2}]]um \
        [q [expr {$spine_x($net) + 0.2}]]um [q [expr {$y + 0.2}]]um
    label $net c metal3
    if {$index < 11} {
        port make [incr index]
    }
}

gds write $out_dir/divider_core.gds
quit -noprompt
