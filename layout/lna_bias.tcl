# lna_bias: cascode row, folded PMOS mirror, replica and logic bands, IREF row

source [file join [file dirname [info script]] lib.tcl]
drc off
snap internal

# Mirror fingers per row, and the drain of each mirror device
set mirror_rows {
    {ref 4 cg 10 sf 8 cs 5 csg 20}
    {ref 5 cg 10 sf 8 cs 4 csg 21}
    {ref 5 cg 11 sf 7 cs 5 csg 21}
    {ref 4 cg 10 sf 8 cs 4 csg 24}
}
set drain_net {ref pgate cg cg_rep sf sf_mid cs VBCS csg VBCS}
set ports {IREF GAIN PD VBCG VBCS VBSF VDD VSS}
set track_pitch 0.62
set link_pitch 0.9
set device_gap 1.3

# Devices beside the cascode and in the two bands:
# MOS as name kind w l nf D G S, resistors as name kind w l - E1 E2
set cascode_left {
    {MP_casbias pmos 8 0.2 6 pcas_top pcas_top VDD}
    {MP_ncas pmos 8 0.2 3 ncas pcas_top VDD}
    {MN_ncas nmos 2 0.5 1 ncas ncas ncas_mid}
    {MN_ncas_low nmos 2 2 2 ncas_mid ncas_mid VSS}
}
set cascode_right {
    {MN_sf_rep nmos 1 0.2 3 sf_rep sf_rep VSS}
    {XR_filter_sf rppd 0.5 9.3 - sf_rep VBSF}
}
set band_a {
    {MN_cg_rep nmos 2.3 0.13 1 cg_rep cg_rep VSS}
    {XR_filter_cg rppd 0.5 3.6 - cg_rep VBCG}
    {MN_cg_off nmos 2 0.13 1 VBCG down VSS}
    {MN_cs_rep nmos 2 0.13 2 VBCS VBCS cs_src}
    {XR_cs rppd 40 0.88 - cs_src VSS}
    {MN_cs_off nmos 2 0.13 1 VBCS down VSS}
    {MN_sf_off nmos 2 0.13 1 VBSF down VSS}
    {MN_iref_off nmos 2 0.13 1 IREF down VSS}
    {MN_run nmos 0.5 0.13 1 run PD VSS}
    {MN_down nmos 0.5 0.13 1 down run VSS}
    {MN_low nmos 0.5 0.13 1 gain_low GAIN VSS}
    {MN_high nmos 0.5 0.13 1 gain_high gain_low VSS}
}
set band_b {
    {MP_pull_pd pmos 0.15 6 1 PD VSS VDD}
    {MP_run pmos 1 0.13 1 run PD VDD}
    {MP_down pmos 1 0.13 1 down run VDD}
    {MP_pgate_off pmos 1 0.13 1 pgate run VDD}
    {MP_pcas_off pmos 1 0.13 1 pcas_top run VDD}
    {MN_turnc nmos 2 0.5 6 pgate ncas turn_mid}
    {MP_gain_pass pmos 1 0.13 1 pgate_gain gain_low pgate}
    {MN_gain_pass nmos 1 0.13 1 pgate gain_high pgate_gain}
    {MP_gain_off pmos 1 0.13 1 pgate_gain gain_high VDD}
    {MP_high pmos 1 0.13 1 gain_high gain_low VDD}
    {MP_low pmos 1 0.13 1 gain_low GAIN VDD}
    {MP_pull_gain pmos 0.15 6 1 GAIN VSS VDD}
}

load lna_bias
set cells {}
set shapes {}

# Generated cells and where their terminals are

proc label_point {name} {
    box values -999um -999um -999um -999um
    findlabel $name
    lassign [box values] x y
    return [expr {$x < -998 ? {} : [list $x $y]}]
}

proc cell {kind args} {
    set key [list $kind {*}$args]
    if {![dict exists $::cells $key]} {
        set name [magic::gencell_makecell sg13g2::$kind {*}$args]
        load $name
        select top cell
        set bbox [box values]
        lassign [list [label_point D0] [label_point S1]] first second
        if {$first eq {}} { lassign [list [label_point D] [label_point S]] first second }
        set pitch [expr {$first eq {} ? 0 : [lindex $second 0] - [lindex $first 0]}]
        dict set ::shapes $name [dict create bbox $bbox first [lindex $first 0] pitch $pitch \
            gate [label_point G] end [lindex [label_point R1] 1]]
        load lna_bias
        dict set ::cells $key $name
    }
    return [dict get $::cells $key]
}

proc mos {kind w l nf} {
    return [cell sg13_lv_$kind w $w l $l nf $nf guard 1 viagate 0 viasrc 0 viadrn 0 \
        {*}[expr {$nf > 1 ? {conn_gates 1} : {}}]]
}

proc shape {cell key} {
    return [dict get $::shapes $cell $key]
}

proc extent {cell {turn 0}} {
    lassign [shape $cell bbox] x0 y0 x1 y1
    return [expr {$turn ? $y1 - $y0 : $x1 - $x0}]
}

proc attr {name key} {
    return [dict get $::devices $name $key]
}

# Device centred at x y, drawn in pass 2 with Metal1 on both gate bars,
# since a lone bar of a short finger is under the M1 area rule
proc device {name cell x y {turn 0} {strip_half 0}} {
    lassign [shape $cell bbox] x0 y0 x1 y1
    if {$turn} { lassign [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]] x0 y0 x1 y1 }
    dict set ::devices $name [dict create cell $cell x $x y $y turn $turn strip_half $strip_half \
        bbox [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]]
    set ::tallest [expr {max($::tallest, $y1 - $y0)}]
    if {$::pass == 2} {
        box values 0 0 0 0
        getcell $cell {*}[expr {$turn ? 90 : {}}] child 0 0 parent [um $x] [um $y]
        identify $name
        if {$strip_half > 0} {
            lassign [shape $cell gate] gx gy
            foreach gate_y [list [expr {$y + $gy}] [expr {$y - $gy}]] {
                set gate_x [expr {$x + $gx}]
                rect metal1 [expr {$gate_x - 0.23}] [expr {$gate_y - 0.105}] [expr {$gate_x + 0.23}] [expr {$gate_y + 0.105}]
            }
        }
    }
}

# Strip x from left to right, or only role D (even) or S (odd)
proc strip_xs {name {role all}} {
    set cell [attr $name cell]
    set xs {}
    for {set k 0} {$k <= round(abs(2 * [shape $cell first] / [shape $cell pitch]))} {incr k} {
        if {$role eq "all" || ($k % 2 == 0) == ($role eq "D")} {
            lappend xs [expr {[attr $name x] + [shape $cell first] + $k * [shape $cell pitch]}]
        }
    }
    return $xs
}

# A terminal to its net's Metal3 track in a channel: via1, Metal2 stub, via2.
# Pass 1 only books the x, a wide pad its whole width.
proc stub {x y net channel shape {size 0}} {
    if {$::pass == 1} {
        set half [expr {$shape eq "pad" ? $size : 0}]
        dict lappend ::reaches [list $channel $net] [expr {$x - $half}] [expr {$x + $half}]
        return
    }
    lassign [dict get $::channel_top $channel] top pitch
    set ty [expr {$top - ([dict get $::track_of $channel $net] + 0.5) * $pitch}]
    set half 0.105
    switch $shape {
        strip {
            set along [expr {max(0.105, min(1.5, $size - 0.08))}]
            via1 [expr {$x - 0.1}] [expr {$y - $along}] [expr {$x + 0.1}] [expr {$y + $along}]
        }
        gate { via1 [expr {$x - 0.18}] [expr {$y - 0.1}] [expr {$x + 0.18}] [expr {$y + 0.1}] }
        post { via1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}] }
        pad { set half [expr {max(0.105, $size)}] }
    }
    rect metal2 [expr {$x - $half}] [expr {min($y, $ty)}] [expr {$x + $half}] [expr {max($y, $ty)}]
    set half [expr {$half > 0.2 ? $half - 0.05 : 0.1}]
    via2 [expr {$x - $half}] [expr {$ty - 0.125}] [expr {$x + $half}] [expr {$ty + 0.125}]
}

# Lower ring side tied through a Metal1 tab at a corner, or in the middle of a
# device whose strips are far apart
proc tie {name net channel {corner left}} {
    lassign [attr $name bbox] x0 y0 x1 y1
    set x [expr {$corner eq "left" ? $x0 + 0.53 : $x1 - 0.53}]
    if {[attr $name strip_half] > 0 && [shape [attr $name cell] pitch] > 3} { set x [attr $name x] }
    if {$::pass == 2} { rect metal1 [expr {$x - 0.15}] [expr {$y0 + 0.05}] [expr {$x + 0.15}] [expr {$y0 + 0.54}] }
    stub $x [expr {$y0 + 0.2}] $net $channel post
}

# MOS terminals: D and S strips, G on the top bar, or the bottom bar with "bottom"
proc connect {name pin net channel {where top}} {
    set y [attr $name y]
    if {$pin eq "G"} {
        lassign [shape [attr $name cell] gate] gx gy
        stub [expr {[attr $name x] + $gx}] [expr {$where eq "bottom" ? $y - $gy : $y + $gy}] $net $channel gate
        return
    }
    set size [attr $name strip_half]
    foreach x [strip_xs $name $pin] {
        # Dogbone strips are short: the via moves out, clear of the gate bar ends
        if {$size < 0.1} {
            set x [expr {$x + ($x > [attr $name x] ? 0.1 : -0.1)}]
            if {$::pass == 2} {
                rect metal1 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
            }
        }
        stub $x $y $net $channel strip $size
    }
}

# Resistor end E1 (left when turned, else top) or E2
proc end_point {name which} {
    set offset [expr {abs([shape [attr $name cell] end]) * ($which eq "E1" ? 1 : -1)}]
    if {[attr $name turn]} { return [list [expr {[attr $name x] - $offset}] [attr $name y]] }
    return [list [attr $name x] [expr {[attr $name y] + $offset}]]
}

# Dummy unit: gate bar, strips and source all on the ring
proc dummy {name} {
    lassign [attr $name bbox] x0 y0 x1 y1
    lassign [list [attr $name x] [attr $name y] [attr $name strip_half]] x y half
    lassign [shape [attr $name cell] gate] gx gy
    rect metal1 [expr {$x + $gx - 0.1}] [expr {$y + $gy}] [expr {$x + $gx + 0.1}] [expr {$y1 - 0.5}]
    foreach sx [strip_xs $name D] {
        set edge [expr {$sx < $x ? $x0 + 0.5 : $x1 - 0.5}]
        rect metal1 [expr {min($sx, $edge)}] [expr {$y - $half}] [expr {max($sx, $edge)}] [expr {$y + $half}]
    }
    set xs [strip_xs $name]
    foreach sx $xs { via1 [expr {$sx - 0.1}] [expr {$y - 0.2}] [expr {$sx + 0.1}] [expr {$y + 0.2}] }
    rect metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.1}] [expr {$y + 0.25}]
}

# Units of two fingers in a common-centroid order: each half spreads every device
# evenly, the second half mirrors the first, and odd fingers sit in the middle.
proc unit_list {fingers} {
    set spread {}
    set middle {}
    foreach {name count} $fingers {
        set half [expr {$count / 4}]
        for {set k 0} {$k < $half} {incr k} { lappend spread [list [expr {($k + 0.5) / $half}] $name] }
        if {$count / 2 % 2} { lappend middle [list $name 2] }
        if {$count % 2} { lappend middle [list $name 1] }
    }
    set left [lmap item [lsort -real -index 0 $spread] {list [lindex $item 1] 2}]
    return [concat $left $middle [lreverse $left]]
}

# Row of ring-sharing units from the left edge x, a dummy at each end, the ring tied at both
proc unit_row {prefix kind w l units x y channel} {
    set names {}
    set previous 0
    foreach unit [concat {{dummy 2}} $units {{dummy 2}}] {
        lassign $unit role fingers
        set cell [mos $kind $w $l $fingers]
        set ring [expr {[extent $cell] / 2 - 0.31}]
        set x [expr {$x + ($names eq {} ? $ring + 0.31 : $previous + $ring - 0.30)}]
        set previous $ring
        set name ${prefix}_${role}_[llength $names]
        device $name $cell $x $y 0 [expr {$w / 2.0 - 0.07}]
        lappend names [list $name $role]
        if {$role eq "dummy" && $::pass == 2} { dummy $name }
    }
    set net [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    tie [lindex $names 0 0] $net $channel left
    tie [lindex $names end 0] $net $channel right
    return $names
}

# One device of many fingers between dummy units, its strips going to the nets
# listed. Strips on the gate net (a diode) join the gate's channel.
proc comb {prefix kind w l nets x y channel gate gate_channel} {
    set row [unit_row $prefix $kind $w $l [list [list comb [expr {[llength $nets] - 1}]]] $x $y $channel]
    set name [lindex $row 1 0]
    foreach sx [strip_xs $name] net $nets {
        stub $sx $y $net [expr {$net eq $gate ? $gate_channel : $channel}] strip [attr $name strip_half]
    }
    connect $name G $gate $gate_channel
    return [expr {[lindex [attr [lindex $row end 0] bbox] 2] + $::device_gap}]
}

# Separate devices from the left edge x: gates to the channel above, the rest below
proc band {items x y above below} {
    foreach item $items {
        lassign $item name kind w l nf first gate second
        if {$kind in {pmos nmos}} {
            set cell [mos $kind $w $l $nf]
            device $name $cell [expr {$x + [extent $cell] / 2}] $y 0 [expr {$w < 0.3 ? 0.08 : $w / 2.0 - 0.07}]
            connect $name G $gate $above
            connect $name D $first $below
            connect $name S $second $below
        } elseif {$w > 5} {
            # Wide resistor, upright, its lower contact on the ring
            set cell [cell $kind w $w l $l bar 0]
            device $name $cell [expr {$x + [extent $cell] / 2}] $y
            stub {*}[end_point $name E1] $first $above pad [expr {$w / 2 - 0.15}]
            lassign [end_point $name E2] ex ey
            set ring_y [expr {[lindex [attr $name bbox] 1] + 0.5}]
            if {$::pass == 2} { rect metal1 [expr {$ex - $w / 2 + 0.2}] $ring_y [expr {$ex + $w / 2 - 0.2}] $ey }
        } else {
            set cell [cell $kind w $w l $l bar 0 guard 1]
            device $name $cell [expr {$x + [extent $cell 1] / 2}] $y 1
            stub {*}[end_point $name E1] $first $below pad
            stub {*}[end_point $name E2] $gate $below pad
        }
        tie $name [expr {$kind eq "pmos" ? "VDD" : "VSS"}] $below
        set x [expr {[lindex [attr $name bbox] 2] + $::device_gap}]
    }
    return $x
}

proc build {} {
    global y_of heights
    set ::devices {}
    set ::tallest 0

    # Cascode row: bias diodes, the follower cascode, the follower replica
    set nets {}
    for {set strip 0} {$strip < 32} {incr strip} { lappend nets [expr {$strip % 2 ? "sf_rep" : "sf_mid"}] }
    set x [band $::cascode_left 0 $y_of(cascode) above_cascode cascode]
    set x [comb MPC pmos 8 0.2 $nets $x $y_of(cascode) cascode pcas above_cascode]
    band $::cascode_right $x $y_of(cascode) above_cascode cascode

    # Mirror rows, alternate rows reversed
    foreach fingers $::mirror_rows index {1 2 3 4} {
        set units [unit_list $fingers]
        if {$index % 2 == 0} { set units [lreverse $units] }
        foreach unit [unit_row MP$index pmos 8 0.5 $units 0 $y_of(row$index) row$index] {
            lassign $unit name role
            if {$role ne "dummy"} {
                connect $name D [dict get $::drain_net $role] row$index
                connect $name S VDD row$index
                if {$role eq "csg"} {
                    connect $name G pgate_gain row$index bottom
                } else {
                    connect $name G pgate row$index
                }
            }
        }
    }

    # XR_pcas upright beside the mirror, from the diode down to the cascode gate
    set cell [cell rppd w 0.5 l 37.0 bar 0 guard 1]
    set x [expr {[lindex [attr $name bbox] 2] + $::device_gap + [extent $cell] / 2}]
    device XR_pcas $cell $x [expr {($y_of(row1) + $y_of(row4)) / 2}]
    stub {*}[end_point XR_pcas E1] pcas_top cascode pad
    stub {*}[end_point XR_pcas E2] pcas above_a pad
    tie XR_pcas VSS above_a

    # Replica and logic bands under the mirror
    foreach part {a b} items [list $::band_a $::band_b] {
        set ::tallest 0
        band $items 0 $y_of($part) above_$part below_$part
        set heights($part) $::tallest
    }

    # IREF diode with its copies in one comb
    set ::tallest 0
    set nets {}
    foreach unit [unit_list {casbias 2 turn 6 ref 14}] {
        lappend nets VSS [dict get {ref IREF turn turn_mid casbias pcas} [lindex $unit 0]]
    }
    comb MN nmos 2 2 [lappend nets VSS] 0 $y_of(iref) below_iref IREF above_iref
    set heights(iref) $::tallest
}

# Pass 1: where each net reaches each channel
set pass 1
set reaches {}
array set y_of {cascode 0 row1 0 row2 0 row3 0 row4 0 a 0 b 0 iref 0}
build

# Links: a Metal4 line for each net in several channels and for each port, at the
# median of its terminals, moved right past any other link that it would overlap
set order {above_cascode cascode row1 row2 row3 row4 above_a below_a above_b below_b
    above_iref below_iref}
set net_channels {}
set net_xs {}
dict for {key xs} $reaches {
    lassign $key channel net
    dict lappend net_channels $net [lsearch -exact $order $channel]
    dict lappend net_xs $net {*}$xs
}
set links {}
dict for {net indices} $net_channels {
    if {[llength $indices] < 2 && $net ni $ports} { continue }
    set xs [lsort -real [dict get $net_xs $net]]
    set x [lindex $xs [expr {[llength $xs] / 2}]]
    lassign [list [tcl::mathfunc::min {*}$indices] [tcl::mathfunc::max {*}$indices]] low high
    set moved 1
    while {$moved} {
        set moved 0
        dict for {other link} $links {
            lassign $link other_x other_low other_high
            if {abs($x - $other_x) < $link_pitch - 0.01 && $low <= $other_high && $other_low <= $high} {
                set x [expr {$other_x + $link_pitch}]
                set moved 1
            }
        }
    }
    dict set links $net [list $x $low $high]
}

# Tracks packed left to right, each net's span with its link
set track_of {}
set tracks {}
set spans {}
dict for {key xs} $reaches {
    lassign $key channel net
    if {[dict exists $links $net]} { lappend xs [lindex [dict get $links $net] 0] }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    dict lappend spans $channel [list $x0 [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $x0 + 1.0)}] $net]
}
dict for {channel list} $spans {
    set ends {}
    foreach span [lsort -real -index 0 $list] {
        lassign $span x0 x1 net
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $x0 - 0.5} { incr index }
        lset ends $index $x1
        dict set track_of $channel $net $index
    }
    dict set tracks $channel [llength $ends]
}

# Vertical plan, top down. The cascode and mirror rows abut and carry their own
# tracks, packed under the cascode centre and spread over the mirror diffusion.
set row_height [extent [mos pmos 8 0.5 2] 1]
dict set channel_top above_cascode [list 0 $track_pitch]
set y [expr {-[dict get $tracks above_cascode] * $track_pitch - 0.3}]
foreach part {cascode row1 row2 row3 row4} {
    set y_of($part) [expr {$y - $row_height / 2}]
    set y [expr {$y - $row_height}]
    dict set channel_top $part [list [expr {$y_of($part) + 3.3}] [expr {6.6 / [dict get $tracks $part]}]]
}
dict set channel_top cascode [list [expr {$y_of(cascode) - 0.4}] $track_pitch]
set y [expr {$y - 0.8}]
foreach part {a b iref} {
    foreach channel [list above_$part {} below_$part] {
        if {$channel eq {}} {
            set y_of($part) [expr {$y - 0.5 - $heights($part) / 2}]
            set y [expr {$y - $heights($part) - 1.0}]
        } elseif {[dict exists $tracks $channel]} {
            dict set channel_top $channel [list $y $track_pitch]
            set y [expr {$y - [dict get $tracks $channel] * $track_pitch - 0.3}]
        }
    }
}

set pass 2
build

# Metal3 tracks, and the links with the ports labelled on theirs
dict for {channel list} $spans {
    lassign [dict get $channel_top $channel] top pitch
    foreach span $list {
        lassign $span x0 x1 net
        set y [expr {$top - ([dict get $track_of $channel $net] + 0.5) * $pitch}]
        rect metal3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
        if {[dict exists $links $net]} {
            set x [lindex [dict get $links $net] 0]
            stack 3 4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            dict lappend link_ys $net $y
        }
    }
}
dict for {net link} $links {
    set x [lindex $link 0]
    set ys [lsort -real [dict get $link_ys $net]]
    set box [list [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]]
    if {$net in $ports} { pin $net metal4 {*}$box } else { rect metal4 {*}$box }
}

finish
