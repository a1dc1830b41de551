# lna_bias: PMOS mirror row with the follower cascode, NMOS reference row, replicas and control

source [file join [file dirname [info script]] lib.tcl]
drc off
snap internal

# Sizes that may still move
set mirror_fingers {ref 18 cg 41 sf 31 cs 19 csg 33}
set reference_fingers {ref 14 turn 6 casbias 2}
set r_pcas_length 37.0
set r_cg_length 66.9
set r_cs_length 0.88
set r_filter_cg_length 3.6
set r_filter_sf_length 9.3

# Routing grid
set track_pitch 0.62
set track_width 0.3
set spine_pitch 1.1
set spine_width 0.5
set device_gap 1.5

load lna_bias
set cells {}
set shapes {}

# Generated cells and where their terminals are

proc label_point {name} {
    box values -999um -999um -999um -999um
    findlabel $name
    lassign [box values] x y
    if {$x < -998} {
        return {}
    }
    return [list $x $y]
}

proc measure {cell} {
    load $cell
    select top cell
    set shape [dict create bbox [box values]]
    set first [label_point D0]
    set second [label_point S1]
    if {$first eq {}} {
        set first [label_point D]
        set second [label_point S]
    }
    set pitch 0
    if {$first ne {}} {
        set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    }
    dict set shape first $first
    dict set shape pitch $pitch
    dict set shape gate [label_point G]
    dict set shape ends [list [label_point R1] [label_point R2]]
    load lna_bias
    return $shape
}

proc cell {kind args} {
    global cells shapes
    set key [list $kind {*}$args]
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sg13g2::$kind {*}$args]
        dict set cells $key $name
        dict set shapes $name [measure $name]
        load lna_bias
    }
    return [dict get $cells $key]
}

proc mos {kind w l nf} {
    set options [list w $w l $l nf $nf guard 1 viagate 0 viasrc 0 viadrn 0]
    if {$nf > 1} {
        lappend options conn_gates 1
    }
    return [cell sg13_lv_$kind {*}$options]
}

# Placement. A device record holds its cell, centre, turn and outline.

proc device {name cell x y {turn 0}} {
    global devices shapes pass
    lassign [dict get $shapes $cell bbox] x0 y0 x1 y1
    if {$turn} {
        lassign [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]] x0 y0 x1 y1
    }
    dict set devices $name [dict create cell $cell x $x y $y turn $turn \
        bbox [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]]
    if {$pass == 2} {
        box values 0 0 0 0
        if {$turn} {
            getcell $cell 90 child 0 0 parent [um $x] [um $y]
        } else {
            getcell $cell child 0 0 parent [um $x] [um $y]
        }
        identify $name
    }
}

proc half_width {cell} {
    lassign [dict get $::shapes $cell bbox] x0 y0 x1 y1
    return [expr {($x1 - $x0) / 2.0}]
}

proc half_height {cell {turn 0}} {
    lassign [dict get $::shapes $cell bbox] x0 y0 x1 y1
    if {$turn} {
        return [expr {($x1 - $x0) / 2.0}]
    }
    return [expr {($y1 - $y0) / 2.0}]
}

# Strips of role D or S, as absolute x, y
proc strips {name role} {
    global devices shapes
    set record [dict get $devices $name]
    set shape [dict get $shapes [dict get $record cell]]
    lassign [dict get $shape first] x0
    set pitch [dict get $shape pitch]
    set nf [expr {round(abs(2 * $x0 / $pitch))}]
    set points {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {($k % 2 == 0) == ($role eq "D")} {
            lappend points [list [expr {[dict get $record x] + $x0 + $k * $pitch}] [dict get $record y]]
        }
    }
    return $points
}

# Channels: M3 tracks between the bands, or M2 gate lines in the PMOS rows

proc channel_net {channel net} {
    global channel_nets
    if {![dict exists $channel_nets $channel]} {
        dict set channel_nets $channel {}
    }
    if {$net ni [dict get $channel_nets $channel]} {
        dict lappend channel_nets $channel $net
    }
}

proc track_y {channel net} {
    global channel_nets channel_top channel_layer track_pitch pass
    if {$pass == 1} {
        return 0
    }
    if {[dict exists $::fixed_tracks $channel]} {
        return [dict get $::fixed_tracks $channel $net]
    }
    set index [lsearch -exact [dict get $channel_nets $channel] $net]
    return [expr {[dict get $channel_top $channel] - ($index + 0.5) * $track_pitch}]
}

proc reach {channel net x} {
    global reaches
    dict lappend reaches [list $channel $net] $x
}

# One terminal point to its track: via1 on the terminal, a Metal2 stub, via2 on the track.
# Shapes: strip (vertical M1), gate (M1 bar), post (ring tab), pad (the Metal2 pad that the
# kit's resistors carry, half width given).
proc stub {x y net channel shape {size 0}} {
    global pass
    channel_net $channel $net
    if {$pass == 1} {
        return
    }
    set ty [track_y $channel $net]
    set half 0.105
    switch $shape {
        strip {
            set along [expr {max(0.105, min(1.5, $size - 0.08))}]
            via1 [expr {$x - 0.1}] [expr {$y - $along}] [expr {$x + 0.1}] [expr {$y + $along}]
        }
        gate {
            via1 [expr {$x - 0.18}] [expr {$y - 0.1}] [expr {$x + 0.18}] [expr {$y + 0.1}]
        }
        pad {
            set half [expr {max(0.105, $size)}]
        }
        post {
            via1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
    }
    reach $channel $net $x
    if {[dict get $::channel_layer $channel] eq "metal2"} {
        return
    }
    rect metal2 [expr {$x - $half}] [expr {min($y, $ty)}] [expr {$x + $half}] [expr {max($y, $ty)}]
    if {$half > 0.2} {
        via2 [expr {$x - $half + 0.05}] [expr {$ty - 0.1}] [expr {$x + $half - 0.05}] [expr {$ty + 0.1}]
    } else {
        via2 [expr {$x - 0.1}] [expr {$ty - 0.125}] [expr {$x + 0.1}] [expr {$ty + 0.125}]
    }
}

# Ring corner on the side of the channel, tied through a Metal1 tab
proc tie {name net channel side} {
    global pass
    set record [dict get $::devices $name]
    lassign [dict get $record bbox] x0 y0 x1 y1

    # The corner, unless the middle of the bar is further from every strip stub
    set x [expr {$x0 + 0.53}]
    if {[dict exists $record strip_half]} {
        set used [lmap point [concat [strips $name D] [strips $name S]] {lindex $point 0}]
        set best 0
        foreach candidate [list $x [dict get $record x]] {
            set clearance [tcl::mathfunc::min {*}[lmap used_x $used {expr {abs($used_x - $candidate)}}]]
            if {$clearance > $best} {
                set best $clearance
                set x $candidate
            }
        }
    }
    if {$side eq "down"} {
        set y [expr {$y0 + 0.2}]
        set tab [list [expr {$x - 0.15}] [expr {$y0 + 0.05}] [expr {$x + 0.15}] [expr {$y0 + 0.54}]]
    } else {
        set y [expr {$y1 - 0.2}]
        set tab [list [expr {$x - 0.15}] [expr {$y1 - 0.54}] [expr {$x + 0.15}] [expr {$y1 - 0.05}]]
    }
    if {$pass == 2} {
        rect metal1 {*}$tab
    }
    stub $x $y $net $channel post
}

# Device terminals: D and S strips, G gate (top bar, or bottom bar with "bottom")
proc connect {name pin net channel {where top}} {
    global devices shapes
    set record [dict get $devices $name]
    set cell [dict get $record cell]
    set shape [dict get $shapes $cell]
    switch $pin {
        D - S {
            set size [expr {[dict get $record strip_half]}]
            foreach point [strips $name $pin] {
                lassign $point x y
                # Dogbone strips are short: the via moves out, clear of the gate bar ends,
                # on enough Metal1 for the area rule
                if {$size < 0.1} {
                    set x [expr {$x + ($x > [dict get $record x] ? 0.1 : -0.1)}]
                    if {$::pass == 2} {
                        rect metal1 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
                    }
                }
                stub $x $y $net $channel strip $size
            }
        }
        G {
            lassign [dict get $shape gate] gx gy
            if {$where eq "bottom"} {
                set gy [expr {-$gy}]
            }
            stub [expr {[dict get $record x] + $gx}] [expr {[dict get $record y] + $gy}] $net $channel gate
        }
    }
}

proc mos_device {name kind w l nf x y} {
    device $name [mos $kind $w $l $nf] $x $y
    set half [expr {$w < 0.3 ? 0.08 : $w / 2.0 - 0.07}]
    dict set ::devices $name strip_half $half
    gate_pads $name
}

# Metal1 on both gate bars, since a lone bar of a short single finger is under the M1 area rule
proc gate_pads {name} {
    if {$::pass == 1} {
        return
    }
    set record [dict get $::devices $name]
    lassign [dict get $::shapes [dict get $record cell] gate] gx gy
    set x [expr {[dict get $record x] + $gx}]
    foreach y [list [expr {[dict get $record y] + $gy}] [expr {[dict get $record y] - $gy}]] {
        rect metal1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
    }
}

# Resistor ends: E1 and E2 are the left and right (turned) or top and bottom contacts
proc resistor_end {name which} {
    global devices shapes
    set record [dict get $devices $name]
    lassign [dict get $shapes [dict get $record cell] ends] first second
    set offset [expr {abs([lindex $first 1])}]
    if {$which eq "E2"} {
        set offset [expr {-$offset}]
    }
    if {[dict get $record turn]} {
        return [list [expr {[dict get $record x] - $offset}] [dict get $record y]]
    }
    return [list [dict get $record x] [expr {[dict get $record y] + $offset}]]
}

proc connect_end {name which net channel {half 0.105}} {
    lassign [resistor_end $name $which] x y
    stub $x $y $net $channel pad $half
}

# End joined to the resistor's own ring (the body, VSS)
proc end_to_ring {name which half} {
    global pass
    if {$pass == 1} {
        return
    }
    lassign [resistor_end $name $which] x y
    lassign [dict get $::devices $name bbox] x0 y0 x1 y1
    if {[dict get $::devices $name turn]} {
        set edge [expr {$x < ($x0 + $x1) / 2.0 ? $x0 + 0.5 : $x1 - 0.5}]
        rect metal1 [expr {min($x, $edge)}] [expr {$y - 0.2}] [expr {max($x, $edge)}] [expr {$y + 0.2}]
    } else {
        set edge [expr {$y < ($y0 + $y1) / 2.0 ? $y0 + 0.5 : $y1 - 0.5}]
        rect metal1 [expr {$x - $half}] [expr {min($y, $edge)}] [expr {$x + $half}] [expr {max($y, $edge)}]
    }
}

# Dummy unit: gate bar, strips and source all on the ring
proc dummy {name} {
    global pass
    if {$pass == 1} {
        return
    }
    set record [dict get $::devices $name]
    lassign [dict get $record bbox] x0 y0 x1 y1
    set y [dict get $record y]
    set half [dict get $record strip_half]
    lassign [dict get $::shapes [dict get $record cell] gate] gx gy
    set x [dict get $record x]
    rect metal1 [expr {$x + $gx - 0.1}] [expr {$y + $gy}] [expr {$x + $gx + 0.1}] [expr {$y1 - 0.5}]
    set drains [strips $name D]
    foreach point $drains {
        lassign $point sx
        set edge [expr {$sx < $x ? $x0 + 0.5 : $x1 - 0.5}]
        rect metal1 [expr {min($sx, $edge)}] [expr {$y - $half}] [expr {max($sx, $edge)}] [expr {$y + $half}]
    }
    set points [concat $drains [strips $name S]]
    foreach point $points {
        lassign $point sx
        via1 [expr {$sx - 0.1}] [expr {$y - 0.2}] [expr {$sx + 0.1}] [expr {$y + 0.2}]
    }
    set xs [lsort -real [lmap point $points {lindex $point 0}]]
    rect metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.1}] [expr {$y + 0.25}]
}

# Unit order for a row: each half spreads every device evenly, the second half mirrors
# the first, and the odd units sit in the middle, so each centroid lands near the centre.
proc interleave {counts} {
    set spread {}
    set middle {}
    foreach {name units} $counts {
        set half [expr {$units / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend spread [list [expr {($k + 0.5) / $half}] $name]
        }
        if {$units % 2} {
            lappend middle $name
        }
    }
    set left [lmap item [lsort -real -index 0 $spread] {lindex $item 1}]
    return [concat $left $middle [lreverse $left]]
}

# Units of two fingers, plus one single finger for an odd count, in the middle
proc unit_list {fingers} {
    set counts {}
    set singles {}
    foreach {name count} $fingers {
        lappend counts $name [expr {$count / 2}]
        if {$count % 2} {
            lappend singles $name
        }
    }
    set order [lmap name [interleave $counts] {list $name 2}]
    set centre [expr {[llength $order] / 2}]
    set single_units [lmap name $singles {list $name 1}]
    return [linsert $order $centre {*}$single_units]
}

# Row of ring-sharing units from the left edge x, dummies at both ends
proc unit_row {prefix kind w l units x y} {
    set units [concat [list {dummy 2}] $units [list {dummy 2}]]
    set names {}
    set previous 0
    set index 0
    foreach unit $units {
        lassign $unit device fingers
        set cell [mos $kind $w $l $fingers]
        set ring [expr {[half_width $cell] - 0.31}]
        if {$index == 0} {
            set x [expr {$x + [half_width $cell]}]
        } else {
            set x [expr {$x + $previous + $ring - 0.30}]
        }
        set previous $ring
        set name ${prefix}_${device}_$index
        mos_device_cell $name $cell $w $x $y
        lappend names [list $name $device]
        incr index
    }
    return $names
}

proc mos_device_cell {name cell w x y} {
    device $name $cell $x $y
    dict set ::devices $name strip_half [expr {$w / 2.0 - 0.07}]
    gate_pads $name
}

# Band of separate devices from the left edge x, each centred on y
proc band {items x y} {
    foreach item $items {
        lassign $item name kind w l nf
        set cell [mos $kind $w $l $nf]
        set x [expr {$x + [half_width $cell]}]
        mos_device $name $kind $w $l $nf $x $y
        set x [expr {$x + [half_width $cell] + $::device_gap}]
        band_height $cell
    }
    return $x
}

proc band_height {cell {turn 0}} {
    global tallest
    set tallest [expr {max($tallest, 2 * [half_height $cell $turn])}]
}

# Logic and switches: name kind w l nf, then D G S nets
set pmos_band {
    {MP_pull_pd pmos 0.15 6 1 PD VSS VDD}
    {MP_pull_gain pmos 0.15 6 1 GAIN VSS VDD}
    {MP_run pmos 1 0.13 1 run PD VDD}
    {MP_down pmos 1 0.13 1 down run VDD}
    {MP_low pmos 1 0.13 1 gain_low GAIN VDD}
    {MP_high pmos 1 0.13 1 gain_high gain_low VDD}
    {MP_gain_off pmos 1 0.13 1 pgate_gain gain_high VDD}
    {MP_gain_pass pmos 1 0.13 1 pgate_gain gain_low pgate}
    {MP_pgate_off pmos 1 0.13 1 pgate run VDD}
    {MP_pcas_off pmos 1 0.13 1 pcas_top run VDD}
    {MP_casbias pmos 8 0.2 6 pcas_top pcas_top VDD}
    {MP_ncas pmos 8 0.2 3 ncas pcas_top VDD}
    {MN_cg_rep nmos 2.5 0.13 1 cg_rep cg_rep cg_src}
    {MN_sf_rep nmos 1 0.2 3 sf_rep sf_rep VSS}
    {MN_cs_rep nmos 2 0.13 1 VBCS VBCS cs_src}
}
set nmos_band {
    {MN_iref_off nmos 2 0.13 1 IREF down VSS}
    {MN_turnc nmos 2 0.5 6 pgate ncas turn_mid}
    {MN_ncas nmos 2 0.5 1 ncas ncas ncas_mid}
    {MN_ncas_low nmos 2 2 2 ncas_mid ncas_mid VSS}
    {MN_run nmos 0.5 0.13 1 run PD VSS}
    {MN_down nmos 0.5 0.13 1 down run VSS}
    {MN_low nmos 0.5 0.13 1 gain_low GAIN VSS}
    {MN_high nmos 0.5 0.13 1 gain_high gain_low VSS}
    {MN_gain_pass nmos 1 0.13 1 pgate gain_high pgate_gain}
    {MN_cg_off nmos 2 0.13 1 VBCG down VSS}
    {MN_sf_off nmos 2 0.13 1 VBSF down VSS}
    {MN_cs_off nmos 2 0.13 1 VBCS down VSS}
}

proc hook_band {items above below} {
    foreach item $items {
        lassign $item name kind w l nf drain gate source
        connect $name G $gate $above
        connect $name D $drain $below
        connect $name S $source $below
        tie $name [expr {$kind eq "pmos" ? "VDD" : "VSS"}] $below down
    }
}

proc build {} {
    global y_of tallest heights devices
    set devices {}

    # PMOS mirror row and the follower cascode row above. Their nwells abut but the rings
    # stay apart, because tap contacts of rows with different unit pitches overlap into odd shapes.
    # The sources take a VDD track over the row rather than the channel below, so that the
    # lower gate bars are free for the switched gate line of the csg units.
    set drain_net {ref pgate cg cg_rep sf sf_mid cs VBCS csg VBCS}
    set mirror [unit_row MP pmos 8 0.5 [unit_list $::mirror_fingers] 0 $y_of(mirror)]
    foreach unit $mirror {
        lassign $unit name device
        if {$device eq "dummy"} {
            dummy $name
            continue
        }
        connect $name D [dict get $drain_net $device] mirror
        connect $name S VDD mirror
        if {$device eq "csg"} {
            connect $name G pgate_gain pgate_gain_line bottom
        } else {
            connect $name G pgate pgate_line
        }
    }
    tie [lindex $mirror 0 0] VDD below_mirror down
    tie [lindex $mirror end 0] VDD below_mirror down

    set cascode_fingers [list sf [dict get $::mirror_fingers sf]]
    set cascode [unit_row MPC pmos 8 0.2 [unit_list $cascode_fingers] 0 $y_of(cascode)]
    foreach unit $cascode {
        lassign $unit name device
        if {$device eq "dummy"} {
            dummy $name
            continue
        }
        connect $name S sf_mid cascode
        connect $name D sf_rep cascode
        connect $name G pcas pcas_line
    }

    # Small PMOS, the replicas and the cascode bias diodes
    set tallest 0
    band $::pmos_band 0 $y_of(pmos)
    hook_band $::pmos_band gates_pmos below_pmos
    set heights(pmos) $tallest

    # IREF diode row, then the small NMOS
    set tallest 0
    set reference [unit_row MN nmos 2 2 [unit_list $::reference_fingers] 0 $y_of(nmos)]
    foreach unit $reference {
        lassign $unit name device
        band_height [dict get $devices $name cell]
        if {$device eq "dummy"} {
            dummy $name
            continue
        }
        connect $name G IREF gates_nmos
        connect $name D [dict get {ref IREF turn turn_mid casbias pcas} $device] \
            [expr {$device eq "ref" ? "gates_nmos" : "below_nmos"}]
        connect $name S VSS below_nmos
    }
    tie [lindex $reference 0 0] VSS below_nmos down
    lassign [dict get $devices [lindex $reference end 0] bbox] x0 y0 x1
    band $::nmos_band [expr {$x1 + $::device_gap}] $y_of(nmos)
    hook_band $::nmos_band gates_nmos below_nmos
    set heights(nmos) $tallest

    # Resistors, turned, every connection upwards
    set tallest 0
    set x 0
    foreach {name kind width length first second} [list \
        XR_pcas rppd 0.5 $::r_pcas_length pcas_top pcas \
        XR_filter_cg rppd 0.5 $::r_filter_cg_length cg_rep VBCG \
        XR_filter_sf rppd 0.5 $::r_filter_sf_length sf_rep VBSF \
        XR_cg rsil 0.5 $::r_cg_length cg_src VSS] {
        # The kit's rsil ring sits 0.2 um from its EXTBlock (EXTB.c wants 0.31), so it goes without
        set guard [expr {$kind eq "rsil" ? 0 : 1}]
        set cell [cell $kind w $width l $length bar 0 guard $guard]
        set x [expr {$x + [half_height $cell]}]
        device $name $cell $x $y_of(resistors) 1
        band_height $cell 1
        set x [expr {$x + [half_height $cell] + $::device_gap}]
        connect_end $name E1 $first resistors
        connect_end $name E2 $second resistors
        if {$guard} {
            tie $name VSS resistors up
        }
    }

    # Wide CS replica resistor, its lower contact on the ring
    set cell [cell rppd w 20 l $::r_cs_length bar 0]
    set x [expr {$x + [half_width $cell]}]
    device XR_cs $cell $x $y_of(resistors)
    band_height $cell
    connect_end XR_cs E1 cs_src resistors 9.85
    end_to_ring XR_cs E2 9.8
    tie XR_cs VSS resistors up
    set heights(resistors) $tallest
}

# Pass 1 finds the nets of every channel, pass 2 draws
set channel_layer {mirror metal3 cascode metal3 pgate_line metal2 pcas_line metal2 pgate_gain_line metal2
    below_mirror metal3 gates_pmos metal3 below_pmos metal3 gates_nmos metal3 below_nmos metal3 resistors metal3}
set channel_nets {}
set reaches {}
set fixed_tracks {}
set spine_ends {}
array set y_of {mirror 0 cascode 0 pmos 0 nmos 0 resistors 0}
set pass 1
build

# Vertical plan, top down
set unit_cell [mos pmos 8 0.5 2]
set unit_half [half_height $unit_cell]
set y_of(cascode) 0
set y_of(mirror) [expr {-2 * $unit_half}]
foreach {channel centre} [list mirror $y_of(mirror) cascode $y_of(cascode)] {
    set nets [dict get $channel_nets $channel]
    set step [expr {6.6 / [llength $nets]}]
    set index 0
    foreach net $nets {
        dict set fixed_tracks $channel $net [expr {$centre + 3.3 - ($index + 0.5) * $step}]
        incr index
    }
}
lassign [dict get $shapes $unit_cell gate] gate_x gate_y
dict set fixed_tracks pgate_line pgate [expr {$y_of(mirror) + $gate_y}]
dict set fixed_tracks pcas_line pcas [expr {$y_of(cascode) + $gate_y}]
dict set fixed_tracks pgate_gain_line pgate_gain [expr {$y_of(mirror) - $gate_y}]

set channel_top {}
set y [expr {$y_of(mirror) - $unit_half - 0.3}]
foreach {part name} {channel below_mirror channel gates_pmos band pmos channel below_pmos
    channel gates_nmos band nmos channel below_nmos channel resistors band resistors} {
    if {$part eq "channel"} {
        dict set channel_top $name $y
        set y [expr {$y - [llength [dict get $channel_nets $name]] * $track_pitch - 0.3}]
    } else {
        set y_of($name) [expr {$y - 0.5 - $heights($name) / 2.0}]
        set y [expr {$y - $heights($name) - 1.0}]
    }
}

set reaches {}
set pass 2
build

# Right edge of the devices, where the spines start
set right 0
dict for {name record} $devices {
    set right [expr {max($right, [lindex [dict get $record bbox] 2])}]
}

# Nets found in more than one channel get a Metal4 spine at the right
set net_channels {}
dict for {channel nets} $channel_nets {
    foreach net $nets {
        dict lappend net_channels $net $channel
    }
}
set spine_x {}
set x [expr {$right + 2.0}]
dict for {net channels} $net_channels {
    if {[llength $channels] > 1} {
        dict set spine_x $net $x
        set x [expr {$x + $spine_pitch}]
    }
}

# Tracks, from the first terminal to the spine
dict for {key xs} $reaches {
    lassign $key channel net
    set y [track_y $channel $net]
    set xs [lsort -real $xs]
    set x0 [expr {[lindex $xs 0] - 0.3}]
    set x1 [expr {max([lindex $xs end] + 0.3, $x0 + 1.0)}]
    set layer [dict get $channel_layer $channel]
    set half [expr {$layer eq "metal2" ? 0.105 : $track_width / 2.0}]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set x1 [expr {$sx + 0.3}]
        if {$layer eq "metal2"} {
            via2 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
            rect metal3 [expr {$sx - 0.25}] [expr {$y - 0.25}] [expr {$sx + 0.25}] [expr {$y + 0.25}]
        }
        stack 3 4 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
        dict lappend spine_ends $net $y
    }
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Spines, and the ports on them
set ports {IREF GAIN PD VBCG VBCS VBSF VDD VSS}
dict for {net x} $spine_x {
    set ys [lsort -real [dict get $spine_ends $net]]
    set box [list [expr {$x - $spine_width / 2}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$x + $spine_width / 2}] [expr {[lindex $ys end] + 0.2}]]
    if {$net in $ports} {
        pin $net metal4 {*}$box
    } else {
        rect metal4 {*}$box
    }
}
foreach net $ports {
    if {![dict exists $spine_x $net]} {
        error "port $net has no spine"
    }
}

finish
