# ----------------------------------------------------------------------------
# cb_boost_common.tcl   pitches and helpers of the two booster scripts
# ----------------------------------------------------------------------------

# pitches and spaces
set contact_reach 0.19
set contact_end   0.15
set island_space  0.3
set track_pitch   0.5
set track_half    0.13
set spine_pitch   1.2
set spine_half    0.3
set cap_space     3.0

# Every net leaves its rows on Metal3 tracks and meets its other pieces on a
# Metal4 spine right of the rows. Contacts drop to the tracks below their row
# on Metal2 and gate lines rise to the tracks above, so the two never cross.

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pin {net x y layer} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}

proc spine {net} {
    return [expr {$::spine_left + [lsearch $::spines $net] * $::spine_pitch}]
}

# One finger per cell with its gate contact on top, measured after drawing,
# because the generator centres the whole device on the origin.
proc unit_cell {name device width length} {
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::sg13_lv_${device}_defaults] [dict create \
        w $width l $length nf 1 topc 1 botc 0 viagate 0 doports 0]]
    sg13g2::sg13_lv_${device}_draw $parameters
    box values -100um -100um 100um 100um
    select area [expr {$device eq "nmos" ? "nfet" : "pfet"}]
    lassign [select bbox] left bottom right top
    select clear
    set ::cells($name) [list [expr {($left + $right) / 2.0}] $bottom $length [expr {$top - $bottom}]]
}

proc place {name x y} {
    lassign $::cells($name) middle bottom
    getcell $name child 0 0 parent [grid [expr {$x - $middle}]]um [grid [expr {$y - $bottom}]]um
}

# Items: {contact NET}, {finger CELL GATE}, {dummy CELL RAIL} and gap. A
# contact of an internal node between stacked fingers has no net.
proc positions {items} {
    set x $::contact_end
    set placed {}
    foreach item $items {
        lassign $item kind first second
        switch $kind {
            contact {
                lappend placed [list contact $x $first]
            }
            finger - dummy {
                set half [expr {[lindex $::cells($first) 2] / 2.0}]
                set x [expr {$x + $::contact_reach + $half}]
                lappend placed [list $kind $x $second $first]
                set x [expr {$x + $half + $::contact_reach}]
            }
            gap {
                set x [expr {$x + 2 * $::contact_end + $::island_space}]
            }
        }
    }
    return [list [expr {$x + $::contact_end}] $placed]
}

proc track {net middle left} {
    set key $net,$middle
    if {![info exists ::tracks($key)] || $left < $::tracks($key)} {
        set ::tracks($key) $left
    }
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A Metal1 band down to its spine.
proc drop {net y} {
    set x [spine $net]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    foreach layer {via1 via2 via3} {
        via $layer $x $y
    }
    lappend ::reach($net) $y
}

# ----------------------------------------------------------------------------
# Rows, ties and wells
# ----------------------------------------------------------------------------

# A row from the bottom of its contact channel. Returns the top of its gate
# channel.
proc row {items bottom contact_nets gate_nets} {
    lassign [positions $items] width placed
    set count [llength $contact_nets]
    set y [expr {$bottom + 0.88 + ($count - 1) * $::track_pitch}]
    set height 0
    foreach entry $placed {
        lassign $entry kind x net name
        if {$kind ne "contact"} {
            set height [expr {max($height, [lindex $::cells($name) 3])}]
        }
    }
    set top [expr {$y + $height}]

    # fingers, dummies and contacts
    foreach entry $placed {
        lassign $entry kind x net name
        switch $kind {
            finger {
                place $name $x $y
            }
            dummy {
                place $name $x $y
                lassign $::cells($name) middle base length size
                set reach [expr {$length / 2.0 + $::contact_reach + $::contact_end}]
                rect m1 [expr {$x - $reach}] [expr {$y + $size - 0.1}] [expr {$x + $reach}] [expr {$y + $size + 0.5}]
            }
            contact {
                if {$net eq ""} continue
                set k [lsearch $contact_nets $net]
                set middle [expr {$y - 0.55 - $k * $::track_pitch}]
                rect m2 [expr {$x - 0.1}] [expr {$middle - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.1}]
                via via2 $x $middle
                track $net $middle $x
            }
        }
    }

    # gate lines, one a run of fingers
    set runs {}
    set previous ""
    foreach entry $placed {
        lassign $entry kind x net name
        if {$kind eq "contact"} continue
        if {$kind eq "finger" && $net eq $previous} {
            lset runs end 1 $x
        } elseif {$kind eq "finger"} {
            lappend runs [list $x $x $net $name]
        }
        set previous [expr {$kind eq "finger" ? $net : ""}]
    }
    foreach run $runs {
        lassign $run first last net name
        lassign $::cells($name) middle base length size
        set inset [expr {$length / 2.0 - 0.02}]
        set line [expr {$y + $size}]
        set middle [expr {$top + 0.95 + [lsearch $gate_nets $net] * $::track_pitch}]
        rect m1 [expr {$first - $inset}] [expr {$line + 0.14}] [expr {$last + $inset}] [expr {$line + 0.5}]
        via via1 $first [expr {$line + 0.32}]
        rect m2 [expr {$first - 0.1}] [expr {$line + 0.17}] [expr {$first + 0.1}] [expr {$middle + 0.15}]
        via via2 $first $middle
        track $net $middle $first
    }
    set ::right [expr {max($::right, $width)}]
    return [expr {$top + 1.28 + ([llength $gate_nets] - 1) * $::track_pitch}]
}

# A tie band over the rows' width, its Metal1 run on to the spine.
proc tie {net y} {
    if {$net eq "VSS"} {
        lassign {psd psc} diffusion cut
    } else {
        lassign {nsd nsc} diffusion cut
    }
    rect $diffusion 0 [expr {$y + 0.07}] $::right [expr {$y + 0.43}]
    rect $cut 0.1 [expr {$y + 0.17}] [expr {$::right - 0.1}] [expr {$y + 0.33}]
    rect m1 -0.05 $y [expr {[spine $net] + 0.2}] [expr {$y + 0.5}]
    drop $net [expr {$y + 0.25}]
    return [expr {$y + 0.5}]
}

proc well {bottom top} {
    rect nwell -0.8 $bottom [expr {$::right + 0.8}] $top
}

# A capacitor at (x, y), its plates run to their spines on Metal5 and
# TopMetal1 at the heights given.
proc capacitor {x y top_net bottom_net bottom_tab top_tab} {
    getcell cap_unit child 0 0 parent [grid $x]um [grid $y]um
    set low  [expr {$y + $bottom_tab}]
    set high [expr {$y + $top_tab}]
    set sx [spine $bottom_net]
    rect m5 [expr {min($x, $sx - 0.5)}] [expr {$low - 0.5}] [expr {max($x, $sx + 0.5)}] [expr {$low + 0.5}]
    rect via4 [expr {$sx - 0.2}] [expr {$low - 0.2}] [expr {$sx + 0.2}] [expr {$low + 0.2}]
    set sx [spine $top_net]
    set edge [expr {$sx < $x ? $x - 12.8 : $x + 12.8}]
    rect m6 [expr {min($edge, $sx - 1.0)}] [expr {$high - 1.0}] [expr {max($edge, $sx + 1.0)}] [expr {$high + 1.0}]
    rect via5 [expr {$sx - 0.5}] [expr {$high - 0.5}] [expr {$sx + 0.5}] [expr {$high + 0.5}]
    rect m5 [expr {$sx - 0.6}] [expr {$high - 0.6}] [expr {$sx + 0.6}] [expr {$high + 0.6}]
    rect via4 [expr {$sx - 0.2}] [expr {$high - 0.2}] [expr {$sx + 0.2}] [expr {$high + 0.2}]
    lappend ::reach($bottom_net) $low
    lappend ::reach($top_net) $high
    set ::top [expr {max($::top, $y + 13.6)}]
}

# Each net's tracks meet its Metal4 spine, which runs to the top edge for a
# port, and the cell is written out.
proc finish {name} {
    global tracks reach spines ports top spine_half track_half

    foreach key [array names tracks] {
        lassign [split $key ,] net middle
        set x [spine $net]
        rect m3 [expr {$tracks($key) - 0.15}] [expr {$middle - $track_half}] [expr {$x + 0.2}] [expr {$middle + $track_half}]
        via via3 $x $middle
        lappend reach($net) $middle
    }

    foreach net $spines {
        set x [spine $net]
        set low  [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.6}]
        set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.6}]
        if {$net in $ports} {
            set high $top
        }
        rect m4 [expr {$x - $spine_half}] $low [expr {$x + $spine_half}] $high
        if {$net in $ports} {
            pin $net $x [expr {$top - 0.2}] m4
        } else {
            pin $net $x [expr {($low + $high) / 2.0}] m4
        }
    }

    resumeall
    select top cell
    file mkdir build/layout
    gds write build/layout/$name.gds
}
