# resonator_core drawn from the kit's device generators, written to resonator_core.gds

# device sizes: kind, total W, L, fingers (res: W, L)
# LVS compares every size with the OTA schematics, so a resize there fails LVS
# until this table follows it.
set sizes {
    tail_source    {pfet 3    0.5  1}
    pair           {nfet 2    2    1}
    tail           {nfet 16   2    4}
    fold_cascode   {pfet 4    0.15 1}
    n_cascode      {nfet 1    0.25 1}
    n_mirror       {nfet 1    0.5  1}
    p_source       {pfet 4    0.5  1}
    p_cascode      {pfet 2    0.25 1}
    n_switch       {nfet 0.5  0.15 1}
    p_switch       {pfet 0.5  0.15 1}
    degeneration   {res  0.35 10.8 1}
    mirror_degeneration {res 0.35 5.38 1}
}

# MIM unit side, unit counts and the array of units inside its dummy ring
set unit_side 11.99
set c_c2_units 5
set c_l2_units 44
set array_rows 7
set array_columns 7

# routing grid
set track_pitch 0.8
set track_width 0.4
set slot_pitch 0.8
set m3_width 0.3

# helpers
proc snapped {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snapped [expr {min($x1, $x2)}]]
    set right [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top [snapped [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [snapped $x]um [snapped $y]um
}

# device cells, one per size
array set generated {}

proc device_cell {role {split 1}} {
    global sizes generated
    if {[info exists generated($role,$split)]} {
        return $generated($role,$split)
    }
    lassign [dict get $sizes $role] kind width length fingers
    if {$kind eq "res"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $width l $length]
    } else {
        set finger [expr {double($width) / $fingers / $split}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
            w $finger l $length nf $fingers guard 1 topc 1 botc 0]
    }
    set generated($role,$split) $cell
    return $cell
}

# Outline and terminals of a generated device about its origin, from the
# generators' fixed offsets. Each terminal is {net side x y}: gates (and a
# resistor's first end) leave upwards, the rest downwards.
proc device_shape {role split nets} {
    global sizes
    lassign [dict get $sizes $role] kind width length fingers
    set terminals {}

    if {$kind eq "res"} {
        # Stood upright, six resistors cost 12 um of row width, not 99. The
        # tracks may cross a resistor's body, so it does not set the row height.
        lassign $nets first second body
        set half_height [expr {$length / 2.0 + 2.855}]
        set end [expr {$length / 2.0 + 1.0}]
        lappend terminals [list $first top 0.0 $end]
        lappend terminals [list $second bottom 0.0 [expr {-$end}]]
        lappend terminals [list $body tap -0.74 0.0]
        return [list res 0.95 $half_height $terminals]
    }

    lassign $nets drain gate source body
    if {$length < 0.185 && $fingers > 1} {
        error "$role: the generator stretches the finger pitch below L = 0.185 um, which these offsets do not follow"
    }
    set pitch [expr {$length + 0.29}]
    set finger [expr {double($width) / $fingers / $split}]
    if {$kind eq "nfet"} {
        set diff_center -0.155
        set gate_gap 0.16
        set half_width [expr {$fingers * $pitch / 2.0 + 0.78}]
        set half_height [expr {$finger / 2.0 + 0.84}]
    } else {
        set diff_center -0.18
        set gate_gap 0.205
        set half_width [expr {$fingers * $pitch / 2.0 + 0.835}]
        set half_height [expr {$finger / 2.0 + 0.92}]
    }
    set diff_bottom [expr {$diff_center - $finger / 2.0}]
    set gate_bottom [expr {$diff_center + $finger / 2.0 + $gate_gap}]

    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {($strip - $fingers / 2.0) * $pitch}]
        set net [expr {$strip % 2 == 0 ? $drain : $source}]
        lappend terminals [list $net bottom $x $diff_bottom]
    }
    for {set finger_index 0} {$finger_index < $fingers} {incr finger_index} {
        set x [expr {($finger_index + 0.5 - $fingers / 2.0) * $pitch}]
        lappend terminals [list $gate top $x [expr {$gate_bottom + 0.115}]]
    }
    set ring_x [expr {-($fingers * $pitch / 2.0 + 0.57)}]
    lappend terminals [list $body tap $ring_x $diff_center]
    return [list [string index $kind 0] $half_width $half_height $terminals]
}

# One row of devices between two channels of metal2 tracks. Metal1 stubs
# bring every terminal to its net's track, and metal3 joins a net's two
# channels. Each port leaves on metal3 through the cell's lower edge, and its
# pin point is kept in pins($cell). A quiet net gets the outermost track below
# the row and a free slot on each side of its metal3.
proc row_cell {cell devices ports {quiet {}}} {
    global track_pitch track_width slot_pitch m3_width pins outline
    load $cell -silent
    box values 0 0 0 0

    # place devices, one well over each run of PMOS
    set cursor 0.0
    set previous ""
    set placed {}
    set tallest 0.0
    set overhang 0.0
    set wells {}
    foreach device $devices {
        lassign $device role nets split
        if {$split eq ""} {set split 1}
        lassign [device_shape $role $split $nets] kind half_width half_height terminals
        if {$previous ne "" && $kind ne $previous} {
            set cursor [expr {$cursor + 1.4}]
        } elseif {$previous ne ""} {
            set cursor [expr {$cursor + 0.1}]
        }
        set center [expr {$cursor + $half_width}]
        set cursor [expr {$center + $half_width}]
        if {$kind eq "p"} {
            if {$previous eq "p"} {
                lassign [lindex $wells end] well_left well_right well_height
                lset wells end [list $well_left $cursor [expr {max($well_height, $half_height)}]]
            } else {
                lappend wells [list [expr {$center - $half_width}] $cursor $half_height]
            }
        }
        set previous $kind
        place [device_cell $role $split] $center 0.0
        if {$kind eq "res"} {
            set overhang [expr {max($overhang, $half_height)}]
        } else {
            set tallest [expr {max($tallest, $half_height)}]
        }
        foreach terminal $terminals {
            lassign $terminal net side x y
            lappend placed [list $net $side [expr {$center + $x}] $y $kind]
        }
    }
    set width $cursor
    foreach well $wells {
        lassign $well well_left well_right well_height
        rect nwell $well_left -$well_height $well_right $well_height
    }

    # tracks: gate nets above the row, source, drain and body nets below
    set above {}
    set below {}
    foreach terminal $placed {
        lassign $terminal net side
        if {$side eq "top"} {
            if {$net ni $above} {lappend above $net}
        } elseif {$net ni $below} {
            lappend below $net
        }
    }
    foreach net $quiet {
        set index [lsearch -exact $below $net]
        if {$index >= 0} {
            set below [concat [lreplace $below $index $index] [list $net]]
        }
    }
    set first_above [expr {$tallest + 1.0}]
    set first_below [expr {-$tallest - 1.0}]
    array set track_y {}
    set index 0
    foreach net $above {
        set track_y($net,top) [expr {$first_above + $index * $track_pitch}]
        incr index
    }
    set index 0
    foreach net $below {
        set track_y($net,bottom) [expr {$first_below - $index * $track_pitch}]
        incr index
    }
    set lower_edge [expr {$first_below - [llength $below] * $track_pitch - 0.6}]
    set upper_edge [expr {$first_above + [llength $above] * $track_pitch}]
    set lower_edge [expr {min($lower_edge, -$overhang - 0.6)}]
    set upper_edge [expr {max($upper_edge, $overhang)}]

    # stubs and via1
    array set span {}
    foreach terminal $placed {
        lassign $terminal net side x y kind
        set half_stub 0.115
        if {$kind eq "res" && $side ne "tap"} {
            # A track can end beside a resistor's end contact. As wide as the
            # via, the stub leaves no met1 notch between them.
            set half_stub 0.16
        }
        if {$side eq "tap"} {
            rect mcon [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
            set y [expr {$y + 0.145}]
            set side bottom
        }
        set track $track_y($net,$side)
        set reach [expr {$side eq "top" ? $track + 0.16 : $track - 0.16}]
        rect metal1 [expr {$x - $half_stub}] $y [expr {$x + $half_stub}] $reach
        square m2c $x $track 0.32
        lappend span($net,$side) $x
    }

    # metal3 for nets in both channels and for ports
    set slot 0
    set pins($cell) {}
    foreach net [lsort -unique [concat $above $below $ports]] {
        set levels {}
        foreach side {top bottom} {
            if {[info exists track_y($net,$side)]} {lappend levels $track_y($net,$side)}
        }
        set is_port [expr {$net in $ports}]
        if {[llength $levels] < 2 && !$is_port} {continue}
        if {[llength $levels] == 0} {
            error "$cell: port $net has no terminal"
        }
        if {$net in $quiet} {incr slot}
        set x [expr {0.6 + $slot * $slot_pitch}]
        incr slot
        if {$net in $quiet} {incr slot}
        set high [tcl::mathfunc::max {*}$levels]
        set low [expr {$is_port ? $lower_edge : [tcl::mathfunc::min {*}$levels]}]
        rect metal3 [expr {$x - $m3_width / 2}] [expr {$high + 0.2}] [expr {$x + $m3_width / 2}] $low
        foreach side {top bottom} {
            if {[info exists track_y($net,$side)]} {
                square via2 $x $track_y($net,$side) 0.4
                lappend span($net,$side) $x
            }
        }
        if {$is_port} {
            dict set pins($cell) $net $x
        }
    }
    if {0.6 + $slot * $slot_pitch > $width} {
        set width [expr {0.6 + $slot * $slot_pitch}]
    }

    # tracks
    foreach key [array names span] {
        lassign [split $key ,] net side
        set xs $span($key)
        set y $track_y($net,$side)
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $track_width / 2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $track_width / 2}]
    }

    set outline($cell) [list $width $lower_edge $upper_edge]
}

# subcells
row_cell ota_core {
    {pair         {vss vss vss vss} 2}
    {pair         {f1 inp tail vss} 2}
    {pair         {f2 inn tail vss} 2}
    {pair         {f2 inn tail vss} 2}
    {pair         {f1 inp tail vss} 2}
    {pair         {vss vss vss vss} 2}
    {tail         {tail vbn vss vss}}
    {p_cascode    {gp1 vbpc y1 vdd}}
    {p_source     {y1 gp1 vdd vdd}}
    {fold_cascode {gn1 vbpf f1 vdd}}
    {tail_source  {f1 vbp sp1 vdd}}
    {tail_source  {f2 vbp sp2 vdd}}
    {fold_cascode {gn2 vbpf f2 vdd}}
    {p_source     {y2 gp2 vdd vdd}}
    {p_cascode    {gp2 vbpc y2 vdd}}
    {n_cascode    {gp1 vbnc x1 vss}}
    {n_mirror     {x1 gn1 e3 vss}}
    {n_cascode    {gn1 vbnc d1 vss}}
    {n_mirror     {d1 gn1 e1 vss}}
    {n_mirror     {d2 gn2 e2 vss}}
    {n_cascode    {gn2 vbnc d2 vss}}
    {n_mirror     {x2 gn2 e4 vss}}
    {n_cascode    {gp2 vbnc x2 vss}}
    {mirror_degeneration {vss e3 vss}}
    {mirror_degeneration {vss e1 vss}}
    {mirror_degeneration {vss e2 vss}}
    {mirror_degeneration {vss e4 vss}}
    {degeneration {vdd sp1 vss}}
    {degeneration {vdd sp2 vss}}
} {vdd vss inp inn vbn vbp vbpc vbpf vbnc gn1 gn2 gp1 gp2}

row_cell ota_output {
    {p_source  {s1 gp vdd vdd}}
    {p_cascode {out vbpc s1 vdd}}
    {n_cascode {out vbnc s2 vss}}
    {n_mirror  {s2 gn s3 vss}}
    {mirror_degeneration {vss s3 vss}}
} {vdd vss out gp gn vbpc vbnc} {out}

row_cell ota_output_gated {
    {p_switch  {gc en vdd vdd}}
    {p_source  {s1 gp vdd vdd}}
    {p_cascode {out gc s1 vdd}}
    {n_cascode {out nc s2 vss}}
    {n_mirror  {s2 gn s3 vss}}
    {n_switch  {gc en vbpc vss}}
    {p_switch  {nc enb vbnc vdd}}
    {n_switch  {nc enb vss vss}}
    {mirror_degeneration {vss s3 vss}}
} {vdd vss out gp gn vbpc vbnc en enb} {out}

set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side]

# top cell
load resonator_core -silent
box values 0 0 0 0

# INT2 and its copies sit in a row above the shared tracks, DIF2 and its
# copies below, turned upside down so that their pins face the tracks. Each
# OTA has its pins at its left end, next to its copies. The copies onto the
# A and I nodes come first and in the same order in both rows, so that each
# such node is one short line, because every femtofarad there costs gain at
# 8 MHz.
set row_above {
    {xint2_i1 ota_output       {vdd vdd vss vss out i1 gp int2_gp1 gn int2_gn2 vbpc vbpc vbnc vbnc}}
    {xint2_a1 ota_output       {vdd vdd vss vss out a1 gp int2_gp1 gn int2_gn2 vbpc vbpc vbnc vbnc}}
    {xint2_i3 ota_output       {vdd vdd vss vss out i3 gp int2_gp2 gn int2_gn1 vbpc vbpc vbnc vbnc}}
    {xint2_a3 ota_output       {vdd vdd vss vss out a3 gp int2_gp2 gn int2_gn1 vbpc vbpc vbnc vbnc}}
    {xint2_c2 ota_output_gated {vdd vdd vss vss out c2 gp int2_gp2 gn int2_gn1 vbpc vbpc vbnc vbnc en test_en enb run}}
    {xint2    ota_core         {vdd vdd vss vss inp i2 inn vcm vbn vbn vbp vbp vbpc vbpc vbpf vbpf vbnc vbnc gn1 int2_gn1 gn2 int2_gn2 gp1 int2_gp1 gp2 int2_gp2}}
}
set row_below {
    {xdif2_i1 ota_output       {vdd vdd vss vss out i1 gp dif2_gp1 gn dif2_gn2 vbpc vbpc vbnc vbnc}}
    {xdif2_a1 ota_output       {vdd vdd vss vss out a1 gp dif2_gp1 gn dif2_gn2 vbpc vbpc vbnc vbnc}}
    {xdif2_i3 ota_output       {vdd vdd vss vss out i3 gp dif2_gp2 gn dif2_gn1 vbpc vbpc vbnc vbnc}}
    {xdif2_a3 ota_output       {vdd vdd vss vss out a3 gp dif2_gp2 gn dif2_gn1 vbpc vbpc vbnc vbnc}}
    {xdif2_c2 ota_output_gated {vdd vdd vss vss out c2 gp dif2_gp2 gn dif2_gn1 vbpc vbpc vbnc vbnc en run enb test_en}}
    {xdif2_i2 ota_output_gated {vdd vdd vss vss out i2 gp dif2_gp2 gn dif2_gn1 vbpc vbpc vbnc vbnc en test_en enb run}}
    {xdif2_a2 ota_output_gated {vdd vdd vss vss out a2 gp dif2_gp2 gn dif2_gn1 vbpc vbpc vbnc vbnc en run enb test_en}}
    {xdif2    ota_core         {vdd vdd vss vss inp a2 inn c2 vbn vbn vbp vbp vbpc vbpc vbpf vbpf vbnc vbnc gn1 dif2_gn1 gn2 dif2_gn2 gp1 dif2_gp1 gp2 dif2_gp2}}
}
set ports {vdd vss i2 a2 c2 i1 a1 i3 a3 vcm vbn vbp vbpc vbpf vbnc run test_en}

# Signal tracks alternate with supply and bias tracks, which shield them.
set track_order {
    vdd c2 vss a2 vbn i2 vbp vbpc vbpf vbnc vcm run
    int2_gn1 int2_gn2 int2_gp1 int2_gp2 test_en dif2_gn1 dif2_gn2 dif2_gp1 dif2_gp2
}
set channel_pitch 0.8
set shared_width 0.2

# Each row has a channel of its own, so that pins from above and below never
# meet on metal3. Joiners at the left end tie a net's two tracks. The A and I
# nodes have no tracks: their two copies sit one above the other, and one
# metal3 line joins their pins straight across both channels.
set direct_nets {i1 a1 i3 a3}
proc row_nets {entries {more {}}} {
    global pins track_order
    set used $more
    foreach entry $entries {
        lassign $entry name cell map
        foreach pin [dict keys $pins($cell)] {
            lappend used [dict get $map $pin]
        }
    }
    set nets {}
    foreach net $track_order {
        if {$net in $used} {lappend nets $net}
    }
    return $nets
}
set above_nets [row_nets $row_above]
set below_nets [row_nets $row_below {c2 i2 vss}]

set row_left 3.0
set channel_top -2.0
foreach entry $row_above {
    lassign $outline([lindex $entry 1]) width lower upper
    set channel_top [expr {min($channel_top, $lower - 1.0)}]
}
array set above_y {}
array set below_y {}
set y $channel_top
foreach net $above_nets {
    set above_y($net) $y
    set y [expr {$y - $channel_pitch}]
}
set y [expr {$y - 1.2}]
foreach net $below_nets {
    set below_y($net) $y
    set y [expr {$y - $channel_pitch}]
}
set channel_bottom [expr {$y + $channel_pitch}]

# both rows and their pins
array set track_end {}
array set direct_pins {}
array set track_start {}
proc place_row {entries x y_origin flip track} {
    global outline pins m3_width track_end track_start direct_nets direct_pins
    upvar $track track_y
    set extent $x
    foreach entry $entries {
        lassign $entry name cell map
        lassign $outline($cell) width lower upper
        place $cell $x $y_origin [expr {$flip ? "v" : 0}]
        identify $name
        dict for {pin x_pin} $pins($cell) {
            set net [dict get $map $pin]
            set y_pin [expr {$flip ? $y_origin - $lower : $y_origin + $lower}]
            set x_net [expr {$x + $x_pin}]
            if {$net in $direct_nets} {
                lappend direct_pins($net) [list $x_net $y_pin]
                continue
            }
            rect metal3 [expr {$x_net - $m3_width / 2}] $y_pin [expr {$x_net + $m3_width / 2}] $track_y($net)
            square via2 $x_net $track_y($net) 0.4
            set key $track,$net
            if {![info exists track_end($key)] || $track_end($key) < $x_net} {
                set track_end($key) $x_net
            }
            if {![info exists track_start($key)] || $track_start($key) > $x_net} {
                set track_start($key) $x_net
            }
        }
        set extent [expr {$x + $width}]
        set x [expr {$x + $width + 1.0}]
    }
    return $extent
}

set right_above [place_row $row_above $row_left 0.0 0 above_y]
set highest_below -1e9
foreach entry $row_below {
    lassign $outline([lindex $entry 1]) width lower upper
    set highest_below [expr {max($highest_below, -$lower)}]
}
set origin_below [expr {$channel_bottom - 1.0 - $highest_below}]
set right_below [place_row $row_below $row_left $origin_below 1 below_y]

set lowest_below 1e9
foreach entry $row_below {
    lassign $outline([lindex $entry 1]) width lower upper
    set lowest_below [expr {min($lowest_below, $origin_below - $upper)}]
}

# MIM array. Each column's i2 track runs left of its plates, in the gap
# between columns, down to a bar below the array. The c2 track runs between
# the plates and their bottom-plate contacts, up to a bar above. A dummy's top
# plate is tied to a bottom-plate contact beside it, on the side that no track
# passes. One metal3 sheet joins the bottom plates.
set frame [expr {$unit_side + 1.86}]
set pitch_x [expr {$unit_side + 2.9}]
set pitch_y [expr {$unit_side + 1.6}]
set columns [expr {$array_columns + 2}]
set rows [expr {$array_rows + 2}]
set plate_left [expr {-$unit_side / 2.0 - 0.535}]
set plate_right [expr {$unit_side / 2.0 - 0.925}]
set contact_left [expr {$unit_side / 2.0 + 0.43}]
set contact_right [expr {$unit_side / 2.0 + 0.91}]

set c_c2_places {{3 3} {2 2} {4 4} {2 4} {4 2}}
set inner_dummies {}
if {[llength $c_c2_places] != $c_c2_units
        || $array_rows * $array_columns - $c_c2_units - [llength $inner_dummies] != $c_l2_units} {
    error "the array does not hold $c_c2_units and $c_l2_units units"
}
set c2_columns {}
foreach place $c_c2_places {
    lappend c2_columns [expr {[lindex $place 1] + 1}]
}

set sheet_left 0.0
set first_x [expr {$sheet_left + $frame / 2.0}]
set sheet_top [expr {$lowest_below - 6.0}]
set first_y [expr {$sheet_top - $unit_side / 2.0 - 0.2}]

array set c2_column {}
array set i2_column {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$first_x + $column * $pitch_x}]
        set y [expr {$first_y - $row * $pitch_y}]
        place $unit_cell $x $y
        set active_row [expr {$row - 1}]
        set active_column [expr {$column - 1}]
        set inside [expr {$active_row >= 0 && $active_row < $array_rows && $active_column >= 0 && $active_column < $array_columns
            && [list $active_row $active_column] ni $inner_dummies}]
        if {!$inside} {
            if {$row == 0 && $column in $c2_columns} {
                rect metal4 [expr {$x - $pitch_x + $contact_right - 0.1}] [expr {$y - 1.0}] [expr {$x + $plate_left + 0.1}] [expr {$y + 1.0}]
            } else {
                rect metal4 [expr {$x + $plate_right - 0.1}] [expr {$y - 1.0}] [expr {$x + $contact_left + 0.1}] [expr {$y + 1.0}]
            }
        } elseif {[list $active_row $active_column] in $c_c2_places} {
            rect metal4 [expr {$x + $plate_right - 0.1}] [expr {$y - 1.0}] [expr {$x + $plate_right + 1.05}] [expr {$y + 1.0}]
            lappend c2_column($column) $y
        } else {
            rect metal4 [expr {$x + $plate_left - 1.15}] [expr {$y - 1.0}] [expr {$x + $plate_left + 0.1}] [expr {$y + 1.0}]
            lappend i2_column($column) $y
        }
    }
}

# bottom-plate sheet
set sheet_right [expr {$first_x + ($columns - 1) * $pitch_x + $frame / 2.0}]
set sheet_bottom [expr {$first_y - ($rows - 1) * $pitch_y - $unit_side / 2.0 - 0.2}]
rect metal3 $sheet_left $sheet_top $sheet_right $sheet_bottom

# plate tracks and bars
set c2_bar [expr {$sheet_top + 1.0}]
set i2_bar [expr {$sheet_bottom - 1.0}]
set c2_end 0.0
set i2_end 0.0
foreach column [array names c2_column] {
    set x [expr {$first_x + $column * $pitch_x + $plate_right + 0.725}]
    set c2_end [expr {max($c2_end, $x + 0.325)}]
    set low [expr {[tcl::mathfunc::min {*}$c2_column($column)] - 1.0}]
    rect metal4 [expr {$x - 0.325}] $low [expr {$x + 0.325}] [expr {$c2_bar + 0.5}]
}
foreach column [array names i2_column] {
    set x [expr {$first_x + $column * $pitch_x + $plate_left - 0.8}]
    set i2_end [expr {max($i2_end, $x + 0.35)}]
    set high [expr {[tcl::mathfunc::max {*}$i2_column($column)] + 1.0}]
    rect metal4 [expr {$x - 0.35}] $high [expr {$x + 0.35}] [expr {$i2_bar - 0.5}]
}

# spines from the lower channel to the array
set spine_i2 -3.0
set spine_c2 -1.4
set spine_vss 1.0
rect metal4 [expr {$spine_c2 - 0.3}] [expr {$c2_bar - 0.5}] $c2_end [expr {$c2_bar + 0.5}]
rect metal4 [expr {$spine_i2 - 0.5}] [expr {$i2_bar - 0.5}] $i2_end [expr {$i2_bar + 0.5}]
rect metal3 [expr {$spine_c2 - 0.2}] $below_y(c2) [expr {$spine_c2 + 0.2}] $c2_bar
square via2 $spine_c2 $below_y(c2) 0.4
square via3 $spine_c2 $c2_bar 0.4
rect metal4 [expr {$spine_i2 - 0.5}] $i2_bar [expr {$spine_i2 + 0.5}] [expr {$c2_bar + 2.0}]
rect metal3 [expr {$spine_i2 - 0.2}] $below_y(i2) [expr {$spine_i2 + 0.2}] [expr {$c2_bar + 2.0}]
square via2 $spine_i2 $below_y(i2) 0.4
square via3 $spine_i2 [expr {$c2_bar + 2.0}] 0.4
rect metal3 [expr {$spine_vss - 0.2}] $below_y(vss) [expr {$spine_vss + 0.2}] $sheet_top
square via2 $spine_vss $below_y(vss) 0.4
foreach net {c2 i2 vss} {
    set spine [set spine_$net]
    if {![info exists track_end(below_y,$net)] || $track_end(below_y,$net) < $spine} {
        set track_end(below_y,$net) $spine
    }
    set track_start(below_y,$net) $spine
}

# joiners, then each track from the left end to its last pin
set joiner_x [expr {$spine_i2 - 1.2}]
set joined {}
foreach net $above_nets {
    if {$net ni $below_nets || $net in $joined} {continue}
    lappend joined $net
    set joiner($net) $joiner_x
    rect metal3 [expr {$joiner_x - 0.15}] $above_y($net) [expr {$joiner_x + 0.15}] $below_y($net)
    square via2 $joiner_x $above_y($net) 0.4
    square via2 $joiner_x $below_y($net) 0.4
    set joiner_x [expr {$joiner_x - $slot_pitch}]
}
set channel_left [expr {$joiner_x - 0.6}]
foreach {track nets} [list above_y $above_nets below_y $below_nets] {
    foreach net $nets {
        set y [set ${track}($net)]
        set start [expr {$track_start($track,$net) - 0.2}]
        if {$net in $joined} {
            set start [expr {$joiner($net) - 0.3}]
        }
        set label_x($track,$net) $start
        rect metal2 $start [expr {$y - $shared_width / 2}] [expr {$track_end($track,$net) + 0.2}] [expr {$y + $shared_width / 2}]
    }
}

# A- and I-node lines
foreach net $direct_nets {
    lassign $direct_pins($net) upper lower
    lassign $upper x_upper y_upper
    lassign $lower x_lower y_lower
    if {abs($x_upper - $x_lower) > 0.001} {
        error "the two copies onto $net are not one above the other"
    }
    rect metal3 [expr {$x_upper - $m3_width / 2}] $y_upper [expr {$x_upper + $m3_width / 2}] $y_lower
}

# port labels on the left end of their tracks, or on the middle of a line
set index 1
foreach net $ports {
    if {$net in $direct_nets} {
        lassign [lindex $direct_pins($net) 0] x y_upper
        set y [expr {($y_upper + [lindex $direct_pins($net) 1 1]) / 2.0}]
        box values [snapped [expr {$x - 0.1}]]um [snapped [expr {$y - 0.1}]]um [snapped [expr {$x + 0.1}]]um [snapped [expr {$y + 0.1}]]um
        label $net FreeSans 0.2 0 0 0 c metal3
        port make $index
        incr index
        continue
    }
    set track [expr {$net in $above_nets ? "above_y" : "below_y"}]
    set y [set ${track}($net)]
    set x $label_x($track,$net)
    box values [snapped $x]um [snapped [expr {$y - 0.1}]]um [snapped [expr {$x + 0.2}]]um [snapped [expr {$y + 0.1}]]um
    label $net FreeSans 0.2 0 0 0 c metal2
    port make $index
    incr index
}

gds write resonator_core.gds
quit -noprompt
