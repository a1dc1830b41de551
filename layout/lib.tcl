# Drawing helpers shared by the leaf scripts, all coordinates in um

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Via cut area with both metals. Magic fills the area with cuts 5 nm in from
# its edge, so each metal is grown 5 nm across the area and 50 nm along its
# longer side, which meets the 10 nm and 50 nm end enclosures of Via1 to Via4.
proc via {cut lower upper x0 y0 x1 y1} {
    if {$x1 - $x0 < 0.1995 || $y1 - $y0 < 0.1995} {
        error "via area $x0 $y0 $x1 $y1 is under 0.2 um"
    }
    if {$y1 - $y0 > $x1 - $x0 + 0.001} {
        set along_x 0.005
        set along_y 0.05
    } else {
        set along_x 0.05
        set along_y 0.005
    }
    foreach metal [list $lower $upper] {
        rect $metal [expr {$x0 - $along_x}] [expr {$y0 - $along_y}] \
            [expr {$x1 + $along_x}] [expr {$y1 + $along_y}]
    }
    rect $cut $x0 $y0 $x1 $y1
}

proc via1 {x0 y0 x1 y1} { via via1 metal1 metal2 $x0 $y0 $x1 $y1 }
proc via2 {x0 y0 x1 y1} { via via2 metal2 metal3 $x0 $y0 $x1 $y1 }

# TopVia1 from Metal5 to TopMetal1 (metal6). Magic keeps the cuts 0.1 um inside
# the area, and TopMetal1 must reach 0.42 um past each cut.
proc topvia {x0 y0 x1 y1} {
    if {$x1 - $x0 < 0.6195 || $y1 - $y0 < 0.6195} {
        error "TopVia1 area $x0 $y0 $x1 $y1 is under 0.62 um"
    }
    rect metal5 $x0 $y0 $x1 $y1
    rect metal6 [expr {$x0 - 0.32}] [expr {$y0 - 0.32}] [expr {$x1 + 0.32}] [expr {$y1 + 0.32}]
    rect via5 $x0 $y0 $x1 $y1
}

# Vias stacked over one area from metal$bottom up to metal$top
proc stack {bottom top x0 y0 x1 y1} {
    for {set level $bottom} {$level < $top} {incr level} {
        if {$level == 5} {
            topvia $x0 $y0 $x1 $y1
        } else {
            via via$level metal$level metal[expr {$level + 1}] $x0 $y0 $x1 $y1
        }
    }
}

# Net label on a piece of its own metal in the top cell, for ports and probed nets
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
}

# GDS written to the path that the Makefile passes in MAGIC_GDS
proc finish {} {
    gds write $::env(MAGIC_GDS)
    quit -noprompt
}

# Kit device placed with its centre at x y, optionally mirrored left to right
proc place {device name x y {mirror 0}} {
    box values 0 0 0 0
    getcell $device child 0 0 parent [um $x] [um $y]
    if {$mirror} {
        sideways
    }
    identify $name
}

# Source and drain strips of one device, each from its via on the diffusion
# to Metal2, the up set rising to top and the rest falling to bottom.
# Returns the x of the rising and of the falling strips.
proc strips {center_x center_y fingers pitch up top bottom {strip_half 0.13}} {
    set rising {}
    set falling {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {$center_x + ($strip - $fingers / 2.0) * $pitch}]
        if {$strip % 2 == $up} {
            lappend rising $x
            via1 [expr {$x - 0.1}] [expr {$center_y + 0.05}] [expr {$x + 0.1}] [expr {$center_y + 0.85}]
            rect metal2 [expr {$x - $strip_half}] $center_y [expr {$x + $strip_half}] $top
        } else {
            lappend falling $x
            via1 [expr {$x - 0.1}] [expr {$center_y - 0.85}] [expr {$x + 0.1}] [expr {$center_y - 0.05}]
            rect metal2 [expr {$x - $strip_half}] $bottom [expr {$x + $strip_half}] $center_y
        }
    }
    return [list $rising $falling]
}

# NMOS of 2 um fingers in its guard ring, gates joined. The generator's vias are
# off, because its Metal2 gate bar would short the drain combs drawn over it.
proc finger_nmos {fingers length} {
    return [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.0 l $length nf $fingers \
        guard 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0]
}

# Gate pads from Metal1 up to Metal3 on the gate bars of the rows given (1 top,
# -1 bottom), each between the strips that leave on the other side. The outer
# strips of the device get none.
proc gate_pads {center_x center_y fingers pitch rising falling rows} {
    set edge [expr {$fingers / 2.0 * $pitch}]
    foreach row $rows {
        set pads [expr {$row > 0 ? $falling : $rising}]
        foreach x $pads {
            if {abs(abs($x - $center_x) - $edge) < 0.01} {
                continue
            }
            set y0 [expr {$center_y + ($row > 0 ? 1.115 : -1.615)}]
            rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y0 + 0.5}]
            set y [expr {$center_y + $row * 1.22}]
            via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            set y [expr {$center_y + $row * 1.365}]
            via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}
