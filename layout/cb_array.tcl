# ----------------------------------------------------------------------------
# cb_array.tcl   output array, common-centroid rows with dummies
# ----------------------------------------------------------------------------

# device sizes
set nmos_width      10.0
set nmos_length     3.0
set pmos_width      10.0
set pmos_length     0.5
set cascode_length  0.3

# pitches and spaces
set contact_reach   0.19
set contact_end     0.15
set island_space    0.25
set pmos_pitch      12.3
set center          33.6
set tie_half        33.5
set ntap_half       33.3
set well_half       33.6

# tie bands and gate channels, from diffusion edge
set nmos_tie_gap    0.41
set pmos_tie_below  0.91
set tie_above       0.89
set tie_height      0.5
set shared_channel  0.92
set split_channel   1.5
set nmos_top_space  0.88

# The last NMOS gate line and the first n-well tie are both wide Metal1 over
# the block's width, so nmos_top_space keeps 0.22 um between them, not 0.18.

# Two rows of one gate net share a single gate line. The shared channel is
# the least that keeps their poly contacts 0.18 um apart. Row B4 has a VBN
# line and row C0 the cascode gates, so their channel is the wider split one.

# Cascode gate tracks, four a row, one for each output's own cascode gate.
# Metal3 tracks 0.2 um wide at a pitch of 0.41 um. NMOS rows carry theirs
# over their own gate edge, from nmos_track_first inside the diffusion, and
# reach them from each island's pad by a Metal1 tab over the 3 um gate. The
# 0.3 um PMOS cascodes leave no room for that, so PMOS tracks lie in the band
# above a row, from pmos_track_first beyond its diffusion, and are reached by
# a Metal2 stub from the pad. A fifth track, vbp_track below the next row's
# diffusion, takes that row's VBP line to its strap.
set track_width      0.2
set track_pitch      0.41
set nmos_track_first 0.15
set pmos_track_first 0.29
set vbp_track        0.36

# finger patterns, A to D for outputs 0 to 3
set bottom_patterns {
    {A B C D D C B A}
    {C D A B B A D C}
    {B A D C C D A B}
    {D C B A A B C D}
    {B D A C C A D B}
    {B D A C C A D B}
    {D C B A A B C D}
    {B A D C C D A B}
    {C D A B B A D C}
    {A B C D D C B A}
}
set cascode_patterns {
    {A A B B C C D D D D C C B B A A}
    {D D A A C C B B B B C C A A D D}
    {B B D D A A C C C C A A D D B B}
    {C C B B D D A A A A D D B B C C}
    {A A C C B B D D D D B B C C A A}
}
set pmos_patterns {
    {A B C D D C B A A B C D D C B A A B C D}
    {D C B A A B C D D C B A A B C D D C B A}
    {A B C D D C A B B C D A A B D C C D A B}
}

# Five islands an output cannot be centred exactly in a row of twenty, so the
# second half mirrors the first with A, B and C, D swapped. Each output's
# centroid then lies a tenth of an island from the row centre.
set island_pattern {A B C D D C A B B C D A A B D C C D A B}

# M3 buses over each row, offset from diffusion bottom and width. Bottom rows
# carry three VSS buses between their XS buses, and the full PMOS rows three
# VDD buses, so that every source column reaches the rail straps on Metal3
# and not along a tie band. Cascode rows keep their gate edge for the tracks.
set bottom_buses {
    {XS0 1.25 1.0} {VSS 2.5 1.0} {XS1 3.75 1.0} {VSS 5.0 1.0}
    {XS2 6.25 1.0} {VSS 7.5 1.0} {XS3 8.75 1.0}
}
set cascode_buses_low {
    {XS0  0.40 0.6} {SINK0 1.44 1.0} {XS1  2.48 0.6} {SINK1 3.52 1.0}
    {XS2  4.56 0.6} {SINK2 5.60 1.0} {XS3  6.64 0.6} {SINK3 7.68 1.0}
}
set cascode_buses_high {
    {XS0  9.60 0.6} {SINK0 8.56 1.0} {XS1  7.52 0.6} {SINK1 6.48 1.0}
    {XS2  5.44 0.6} {SINK2 4.40 1.0} {XS3  3.36 0.6} {SINK3 2.32 1.0}
}
set pmos_buses {
    {VDD     0.60 1.0} {SOURCE0 1.64 0.6} {XP0 2.38 0.4} {SOURCE1 3.12 0.6}
    {XP1     3.86 0.4} {VDD     4.80 1.0} {SOURCE2 5.84 0.6} {XP2 6.58 0.4}
    {SOURCE3 7.32 0.6} {XP3     8.06 0.4} {VDD     9.00 1.0}
}
set island_buses {
    {SOURCE0 0.90 1.0} {XP0 2.07 0.6} {SOURCE1 3.24 1.0} {XP1 4.41 0.6}
    {SOURCE2 5.58 1.0} {XP2 6.75 0.6} {SOURCE3 7.92 1.0} {XP3 9.09 0.6}
}

# M4 straps, offset from the centre line, drawn in mirrored pairs. The signal
# straps keep the middle of the block, the cascode gate straps sit beside the
# inner rail strap, and the rail straps take the outer columns. The straps of
# the cascode gates and cascode sources, which the boosters outside the array
# drive and sense, run to the block's edge, the sinks' to the bottom and the
# sources' to the top, and have their pins there.
set nmos_straps {
    {SINK0  1.2 1.2} {SINK1  2.9 1.2} {SINK2  4.6 1.2} {SINK3  6.3 1.2}
}
set nmos_edge_straps {
    {XS0    7.9 0.8} {XS1    9.3 0.8} {XS2   10.7 0.8} {XS3   12.1 0.8}
    {VCN0  15.1 0.4} {VCN1  15.8 0.4} {VCN2  16.5 0.4} {VCN3  17.2 0.4}
}
set pmos_straps {
    {SOURCE0 1.2 1.0} {SOURCE1 2.7 1.0} {SOURCE2 4.2 1.0} {SOURCE3 5.7 1.0}
    {VBP    14.2 0.4}
}
set pmos_edge_straps {
    {XP0     7.1 0.6} {XP1     8.3 0.6} {XP2     9.5 0.6} {XP3    10.7 0.6}
    {VCP0   14.9 0.4} {VCP1   15.6 0.4} {VCP2   16.3 0.4} {VCP3   17.0 0.4}
}

# Rails. VSS and VDD each form a mesh: the M3 buses in the rows, three M4
# strap pairs, an M5 plate over every row that carries rail current and three
# TopMetal1 straps over the whole half of the block. One more VSS plate over
# the middle cascode row joins the NMOS straps in the middle of the block.
# The middle TopMetal1 strap comes first, as its pin is the rail's port.
set vss_straps {{14.0 1.2} {22.5 6.0} {29.75 7.3}}
set vdd_straps {{13.0 1.2} {22.5 6.0} {29.75 7.3}}
set plate_inset 0.3
set plate_half  33.4
set top_straps  {{23.2 44.0} {0.6 21.4} {45.8 66.6}}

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

proc output {letter} {
    return [string first $letter ABCD]
}

# An output's own cascode gate: VCN0 to VCN3 and VCP0 to VCP3.
proc own_gate {net} {
    return [regexp {^VC[NP][0-3]$} $net]
}

# One finger per cell, drawn by the kit's generator. The gate is measured
# afterwards, because the generator centres the whole device, contacts
# included, on the origin.
proc unit_cell {name device length width gate_side} {
    load $name
    box values 0 0 0 0
    set top [expr {$gate_side eq "top"}]
    set parameters [dict merge [sg13g2::sg13_lv_${device}_defaults] [dict create \
        w $width l $length nf 1 topc $top botc [expr {!$top}] viagate 0 doports 0]]
    sg13g2::sg13_lv_${device}_draw $parameters
    box values -100um -100um 100um 100um
    select area [expr {$device eq "nmos" ? "nfet" : "pfet"}]
    lassign [select bbox] left bottom right
    select clear
    set ::cells($name) [list [expr {($left + $right) / 2.0}] $bottom $length $gate_side]
}

proc place {name x y} {
    lassign $::cells($name) middle bottom
    getcell $name child 0 0 parent [grid [expr {$x - $middle}]]um [grid [expr {$y - $bottom}]]um
}

proc stack {x y half} {
    rect m2 [expr {$x - $half - 0.1}] [expr {$y - 0.2}] [expr {$x + $half + 0.1}] [expr {$y + 0.2}]
    rect m3 [expr {$x - $half - 0.1}] [expr {$y - 0.2}] [expr {$x + $half + 0.1}] [expr {$y + 0.2}]
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
    }
}

# A Metal1 pad to Metal3 at one point: via1 and via2 on a Metal2 landing.
proc lift {x y m2_half_x m2_half_y} {
    rect m2 [expr {$x - $m2_half_x}] [expr {$y - $m2_half_y}] [expr {$x + $m2_half_x}] [expr {$y + $m2_half_y}]
    foreach layer {via1 via2} {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# ----------------------------------------------------------------------------
# Row contents
# ----------------------------------------------------------------------------

# Gate fingers take their contact on the channel side and dummies on the
# tie side.
proc nmos_cells {gate_side} {
    if {$gate_side eq "top"} {
        return {nmos_up nmos_down}
    }
    return {nmos_down nmos_up}
}

proc bottom_row {pattern gate_side} {
    lassign [nmos_cells $gate_side] gate dummy
    set ends [list [list finger $dummy VSS] {contact VSS}]
    set items [concat {{contact VSS}} $ends]
    foreach letter $pattern {
        set k [output $letter]
        lappend items [list finger $gate VBN] [list contact XS$k] [list finger $gate VBN] {contact VSS}
    }
    return [concat $items $ends]
}

# Each letter is one finger. A run of one output's letters is one island,
# whose contacts alternate between XS and SINK, starting with XS, and whose
# gates are that output's VCN.
proc cascode_row {pattern gate_side} {
    lassign [nmos_cells $gate_side] gate dummy
    set ends [list {contact VSS} [list finger $dummy VSS] {contact VSS}]
    set items $ends
    set previous ""
    foreach letter $pattern {
        set k [output $letter]
        if {$letter ne $previous} {
            lappend items gap [list contact XS$k]
            set drain XS$k
        }
        set drain [expr {$drain eq "XS$k" ? "SINK$k" : "XS$k"}]
        lappend items [list finger $gate VCN$k] [list contact $drain]
        set previous $letter
    }
    return [concat $items gap $ends]
}

# Each unit is bottom, cascode, cascode, bottom of one output, so the two
# cascodes share one SOURCE diffusion and the units share their VDD contacts.
# An unshared SOURCE end on every cascode doubled the output's junction
# capacitance to the well and, with it, the ripple that VDD couples in.
proc pmos_row {pattern} {
    set dummy {{contact VDD} {finger pmos_dummy VDD} {contact VDD} {finger pmos_dummy VDD} {contact VDD}}
    set items [concat $dummy gap {{contact VDD}}]
    foreach letter $pattern {
        set k [output $letter]
        lappend items {finger pmos_bottom VBP} [list contact XP$k] [list finger pmos_cascode VCP$k] \
            [list contact SOURCE$k] [list finger pmos_cascode VCP$k] [list contact XP$k] \
            {finger pmos_bottom VBP} {contact VDD}
    }
    return [concat $items gap $dummy]
}

# Cascode-only islands share their SOURCE diffusion too, and are padded to
# the unit pitch of the full rows, so that every gate strap crosses them.
# Their gates face down, into the band above the last full row, whose
# tracks they share.
proc island_row {pattern} {
    set dummy {{contact VDD} {finger pmos_dummy VDD} {contact VDD} {finger pmos_dummy VDD} {contact VDD}}
    set pad [expr {$::pmos_length + 2 * $::contact_reach - $::contact_end - $::island_space / 2.0}]
    set items $dummy
    foreach letter $pattern {
        set k [output $letter]
        lappend items gap [list pad $pad] [list contact XP$k] [list finger pmos_island VCP$k] \
            [list contact SOURCE$k] [list finger pmos_island VCP$k] [list contact XP$k] [list pad $pad]
    }
    return [concat $items gap $dummy]
}

# ----------------------------------------------------------------------------
# Row drawing
# ----------------------------------------------------------------------------

proc positions {items} {
    set x $::contact_end
    set placed {}
    foreach item $items {
        lassign $item kind first second
        switch $kind {
            contact {
                lappend placed [list contact $x $first]
            }
            finger {
                set half [expr {[lindex $::cells($first) 2] / 2.0}]
                set x [expr {$x + $::contact_reach + $half}]
                lappend placed [list finger $x $second $first]
                set x [expr {$x + $half + $::contact_reach}]
            }
            gap {
                set x [expr {$x + 2 * $::contact_end + $::island_space}]
            }
            pad {
                set x [expr {$x + $first}]
            }
        }
    }
    return [list [expr {$x + $::contact_end}] $placed]
}

# Fingers next to each other on one gate side with one gate net form a run.
# A run of a shared gate net joins the others in one gate line; a run of an
# output's own cascode gate gets a pad of its own.
proc gate_runs {placed left rail} {
    set runs {}
    set open(top) -1
    set open(bottom) -1
    foreach entry $placed {
        lassign $entry kind offset net name
        if {$kind ne "finger"} continue
        set side [lindex $::cells($name) 3]
        if {$net eq $rail} {
            set open($side) -1
            continue
        }
        set x [expr {$left + $offset}]
        set last $open($side)
        if {$last >= 0 && [lindex $runs $last 0] eq $net} {
            set run [lindex $runs $last]
            lset runs $last [list $net $side [concat [lindex $run 2] $x] [lindex $::cells($name) 2]]
        } else {
            lappend runs [list $net $side [list $x] [lindex $::cells($name) 2]]
            set open($side) [expr {[llength $runs] - 1}]
        }
    }
    return $runs
}

proc track {net middle left right} {
    set half [expr {$::track_width / 2.0}]
    rect m3 $left [expr {$middle - $half}] $right [expr {$middle + $half}]
    lappend ::landings [list bus $net $middle $::track_width]
}

# Centre of track k for the cascode gates of a row.
proc track_middle {device side y top k} {
    set step [expr {$k * $::track_pitch}]
    if {$device eq "nmos"} {
        if {$side eq "top"} {
            return [expr {$top - $::nmos_track_first - $step}]
        }
        return [expr {$y + $::nmos_track_first + $step}]
    }
    set band [expr {$::pmos_pitch - $::pmos_width}]
    if {$side eq "top"} {
        return [expr {$top + $::pmos_track_first + $step}]
    }
    return [expr {$y - $band + $::pmos_track_first + $step}]
}

# A run's pad joins its fingers' poly contacts. On an NMOS row a Metal1 tab
# runs from the pad over the first finger's gate to the output's track. On a
# PMOS row a Metal2 stub joins the pad to the track at the first cascode pair;
# a stub from the row above the band sits right of that pair's centre and one
# from the row below sits left of it, so that the two never meet.
proc own_gate_pad {device net side xs length y top} {
    set inset [expr {$length / 2.0 - 0.02}]
    set first [lindex $xs 0]
    set last  [lindex $xs end]
    set middle [track_middle $device $side $y $top [string index $net end]]
    if {$device eq "nmos"} {
        if {$side eq "top"} {
            rect m1 [expr {$first - $inset}] [expr {$top + 0.14}] [expr {$last + $inset}] [expr {$top + 0.30}]
            rect m1 [expr {$first - 0.15}] [expr {$middle - 0.11}] [expr {$first + 0.15}] [expr {$top + 0.30}]
        } else {
            rect m1 [expr {$first - $inset}] [expr {$y - 0.30}] [expr {$last + $inset}] [expr {$y - 0.14}]
            rect m1 [expr {$first - 0.15}] [expr {$y - 0.30}] [expr {$first + 0.15}] [expr {$middle + 0.11}]
        }
        lift $first $middle 0.2 0.2
        return
    }
    set pair [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    if {$side eq "top"} {
        set x [expr {$pair - 0.26}]
        set foot [expr {$top + 0.29}]
        rect m1 [expr {$first - $inset}] [expr {$top + 0.14}] [expr {$last + $inset}] [expr {$top + 0.40}]
        set low  [expr {$foot - 0.1}]
        set high [expr {max($middle + 0.1, $low + 0.55)}]
    } else {
        set x [expr {$pair + 0.26}]
        set foot [expr {$y - 0.29}]
        rect m1 [expr {$first - $inset}] [expr {$y - 0.40}] [expr {$last + $inset}] [expr {$y - 0.14}]
        set high [expr {$foot + 0.1}]
        set low  [expr {min($middle - 0.1, $high - 0.55)}]
    }
    rect m2 [expr {$x - 0.145}] $low [expr {$x + 0.145}] $high
    rect via1 [expr {$x - 0.1}] [expr {$foot - 0.1}] [expr {$x + 0.1}] [expr {$foot + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
}

proc draw_row {items y height rail tie_side tie_gap buses} {
    lassign [positions $items] width placed
    set left  [expr {$::center - $width / 2.0}]
    set right [expr {$::center + $width / 2.0}]
    set top   [expr {$y + $height}]
    set device [expr {$rail eq "VSS" ? "nmos" : "pmos"}]
    set columns {}

    # buses
    foreach bus $buses {
        lassign $bus net offset size
        set middle [expr {$y + $offset}]
        rect m3 $left [expr {$middle - $size / 2.0}] $right [expr {$middle + $size / 2.0}]
        lappend bus_of($net) [list $middle $size]
        lappend ::landings [list bus $net $middle $size]
    }

    foreach entry $placed {
        lassign $entry kind offset net name
        set x [expr {$left + $offset}]

        # fingers and dummies
        if {$kind eq "finger"} {
            place $name $x $y
            lassign $::cells($name) middle bottom length side
            if {$net ne $rail} continue
            set reach [expr {$length / 2.0 + $::contact_reach + $::contact_end}]
            if {$side eq "bottom"} {
                rect m1 [expr {$x - $reach}] [expr {$y - $tie_gap}] [expr {$x + $reach}] [expr {$y + 0.1}]
            } else {
                rect m1 [expr {$x - $reach}] [expr {$top - 0.1}] [expr {$x + $reach}] [expr {$top + $tie_gap + 0.06}]
            }
            continue
        }

        # contacts to rail, rail buses and signal buses
        if {$net eq "VSS" && $tie_side eq "bottom"} {
            rect m1 [expr {$x - 0.15}] [expr {$y - $tie_gap}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        } elseif {$net eq "VSS"} {
            rect m1 [expr {$x - 0.15}] [expr {$top - 0.1}] [expr {$x + 0.15}] [expr {$top + $tie_gap}]
        } elseif {$net eq "VDD"} {
            lappend columns $x
            set landing [expr {$top + $tie_gap + $::tie_height / 2.0}]
            rect m2 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$landing + 0.15}]
            rect via1 [expr {$x - 0.1}] [expr {$landing - 0.1}] [expr {$x + 0.1}] [expr {$landing + 0.1}]
        }
        if {![info exists bus_of($net)]} continue
        foreach bus $bus_of($net) {
            lassign $bus middle size
            set reach [expr {$size / 2.0 - 0.06}]
            rect via2 [expr {$x - 0.1}] [expr {$middle - $reach}] [expr {$x + 0.1}] [expr {$middle + $reach}]
        }
    }

    # gate lines, pads and tracks
    set tracked {}
    foreach run [gate_runs $placed $left $rail] {
        lassign $run net side xs length
        if {[own_gate $net]} {
            own_gate_pad $device $net $side $xs $length $y $top
            set prefix [string range $net 0 end-1]
            if {[lsearch $tracked [list $prefix $side]] < 0} {
                lappend tracked [list $prefix $side]
            }
        } else {
            lappend lines($net,$side) {*}$xs
            set lengths($net) $length
        }
    }
    foreach entry $tracked {
        lassign $entry prefix side
        for {set k 0} {$k < 4} {incr k} {
            track $prefix$k [track_middle $device $side $y $top $k] $left $right
        }
    }
    foreach key [array names lines] {
        lassign [split $key ,] net side
        set xs [lsort -real $lines($key)]
        set inset [expr {$lengths($net) / 2.0 - 0.02}]
        if {$side eq "top"} {
            set low [expr {$top + 0.14}]
        } else {
            set low [expr {$y - 0.64}]
        }
        rect m1 [expr {[lindex $xs 0] - $inset}] $low [expr {[lindex $xs end] + $inset}] [expr {$low + 0.5}]

        # A PMOS bottom line meets a Metal3 track of its own at every
        # eighth finger, as the band's stubs leave no room for a stack.
        if {$device eq "pmos"} {
            set middle [expr {$y - $::vbp_track}]
            track $net $middle $left $right
            for {set n 0} {$n < [llength $xs]} {incr n 8} {
                lift [lindex $xs $n] $middle 0.4 0.1
            }
        } elseif {$side eq "top"} {
            lappend ::landings [list gate $net [expr {$low + 0.28}] $xs $columns]
        } else {
            lappend ::landings [list gate $net [expr {$low + 0.22}] $xs {}]
        }
    }
    return $placed
}

# A tie band. The landing is left out where a rail strap must not drop a
# stack, across the bands of cascode gate tracks.
proc tie {net y {landing 1}} {
    if {$net eq "VSS"} {
        lassign [list psd psc $::tie_half] diffusion cut half
    } else {
        lassign [list nsd nsc $::ntap_half] diffusion cut half
    }
    set left  [expr {$::center - $half}]
    set right [expr {$::center + $half}]
    rect $diffusion $left [expr {$y + 0.07}] $right [expr {$y + 0.43}]
    rect $cut [expr {$left + 0.1}] [expr {$y + 0.17}] [expr {$right - 0.1}] [expr {$y + 0.33}]
    rect m1 [expr {$left - 0.05}] $y [expr {$right + 0.05}] [expr {$y + $::tie_height}]
    if {$landing} {
        lappend ::landings [list tie $net [expr {$y + $::tie_height / 2.0}] 0]
    }
}

# An M5 rail plate over a row.
proc plate {net y height} {
    set low  [expr {$y + $::plate_inset}]
    set high [expr {$y + $height - $::plate_inset}]
    rect m5 [expr {$::center - $::plate_half}] $low [expr {$::center + $::plate_half}] $high
    lappend ::landings [list plate $net [expr {($low + $high) / 2.0}] [expr {$high - $low}]]
    lappend ::plates($net) [list $low $high]
}

# Gate straps sit on a finger of their own net, found in the first row
# that carries it.
proc gate_offset {net rank} {
    foreach landing $::landings {
        lassign $landing kind name middle xs
        if {$kind eq "gate" && $name eq $net} {
            return [expr {$::center - [lindex $xs $rank]}]
        }
    }
    error "no gate line for $net"
}

# Each strap ends at the far edge of its outermost landing, or at the
# block's edge where its pin is, so Via3 keeps its endcap enclosure and the
# straps that share a column stay apart.
proc strap {net x size {edge ""}} {
    set half [expr {$size / 2.0}]
    set lows  {}
    set highs {}
    foreach landing $::landings {
        lassign $landing kind name middle extent columns
        if {$name ne $net} continue
        switch $kind {
            bus {
                if {$extent < 0.4} {
                    set reach [expr {$extent / 2.0}]
                } else {
                    set reach [expr {$extent / 2.0 - 0.06}]
                }
                rect via3 [expr {$x - $half + 0.06}] [expr {$middle - $reach}] [expr {$x + $half - 0.06}] [expr {$middle + $reach}]
                set cover [expr {$extent / 2.0}]
            }
            gate {
                if {$x < [lindex $extent 0] || $x > [lindex $extent end]} {
                    error "strap $net at $x misses its gate line"
                }
                # clear of VDD columns, M2 space included
                foreach column $columns {
                    if {abs($column - $x) < 0.55} {
                        error "strap $net at $x meets the rail column at $column"
                    }
                }
                stack $x $middle 0.1
                set cover 0.4
            }
            tie {
                stack $x $middle [expr {$half - 0.1}]
                set cover [expr {$::tie_height / 2.0}]
            }
            plate {
                set reach [expr {$extent / 2.0 - 0.06}]
                rect via4 [expr {$x - $half + 0.06}] [expr {$middle - $reach}] [expr {$x + $half - 0.06}] [expr {$middle + $reach}]
                set cover [expr {$extent / 2.0}]
            }
        }
        lappend lows  [expr {$middle - $cover}]
        lappend highs [expr {$middle + $cover}]
    }
    switch $edge {
        bottom { lappend lows 0.0 }
        top    { lappend highs $::well_top }
    }
    set low  [tcl::mathfunc::min {*}$lows]
    set high [tcl::mathfunc::max {*}$highs]
    rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    return [list $low $high]
}

# A signal pair has its pin at the middle of the left strap, or at the
# block's edge for the straps that run there.
proc strap_pair {net offset size {edge ""}} {
    set x [expr {$::center - $offset}]
    lassign [strap $net $x $size $edge] low high
    strap $net [expr {$::center + $offset}] $size $edge
    switch $edge {
        bottom  { set y [expr {$low + 0.2}] }
        top     { set y [expr {$high - 0.2}] }
        default { set y [expr {($low + $high) / 2.0}] }
    }
    pin $net $x $y m4
}

# A rail pair has a pin on each strap, over the plate at the height given,
# beside the vias so that it stays on Metal4.
proc rail_pair {net offset size y} {
    set half [expr {$size / 2.0}]
    foreach x [list [expr {$::center - $offset}] [expr {$::center + $offset}]] {
        strap $net $x $size
        pin $net [expr {$x - $half + 0.03}] $y m4
    }
}

# TopMetal1 straps over a rail's plates, with TopVia1 wherever they cross.
# TopMetal1 encloses TopVia1 by 0.42 um, which the via's own 0.1 um border
# and 0.35 um more of inset or overhang give. Their pins, and those of the
# plates, sit beside the vias so that each stays on its own metal.
proc top_straps {net} {
    set lows  {}
    set highs {}
    foreach span $::plates($net) {
        lappend lows  [lindex $span 0]
        lappend highs [lindex $span 1]
    }
    set low  [expr {[tcl::mathfunc::min {*}$lows] - 0.35}]
    set high [expr {[tcl::mathfunc::max {*}$highs] + 0.35}]
    foreach strap $::top_straps {
        lassign $strap left right
        rect m6 $left $low $right $high
        foreach span $::plates($net) {
            lassign $span bottom top
            rect via5 [expr {$left + 0.35}] [expr {$bottom + 0.05}] [expr {$right - 0.35}] [expr {$top - 0.05}]
        }
        pin $net [expr {$left + 0.1}] [expr {($low + $high) / 2.0}] m6
    }
    foreach span $::plates($net) {
        pin $net $::center [expr {[lindex $span 0] + 0.025}] m5
    }
}

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------

drc off
suspendall
unit_cell nmos_up       nmos $nmos_length    $nmos_width top
unit_cell nmos_down     nmos $nmos_length    $nmos_width bottom
unit_cell pmos_bottom   pmos $pmos_length    $pmos_width bottom
unit_cell pmos_cascode  pmos $cascode_length $pmos_width top
unit_cell pmos_island   pmos $cascode_length $pmos_width bottom
unit_cell pmos_dummy    pmos $cascode_length $pmos_width top
load cb_array
set landings {}

# ----------------------------------------------------------------------------
# NMOS rows
# ----------------------------------------------------------------------------
# Bottom rows B0 to B4, cascode rows C0 to C4 and bottom rows B5 to B9, from
# the bottom up. Even rows have their gates up and odd rows down, so every
# row shares a substrate tie with one neighbour and a gate channel with the
# other. Only B4 and C0 need a split channel. Rows B5 to B9 repeat B4 to B0.
#
# Every pattern is a palindrome and gives each output the same share of every
# row, so the four centroids coincide at the middle of each row. In height,
# tie bands and channels differ, so the bottom centroids sit 0.08 um below
# and the cascode centroids 0.17 um above the middle of the NMOS rows.

set row_kinds {
    bottom  bottom  bottom  bottom  bottom
    cascode cascode cascode cascode cascode
    bottom  bottom  bottom  bottom  bottom
}
tie VSS 0
set y [expr {$tie_height + $nmos_tie_gap}]
set bottom_index  0
set cascode_index 0
for {set row 0} {$row < 15} {incr row} {
    set kind [lindex $row_kinds $row]
    if {$row % 2 == 0} {
        lassign {top bottom} gate_side tie_side
    } else {
        lassign {bottom top} gate_side tie_side
    }
    if {$kind eq "bottom"} {
        set items [bottom_row [lindex $bottom_patterns $bottom_index] $gate_side]
        draw_row $items $y $nmos_width VSS $tie_side $nmos_tie_gap $bottom_buses
        plate VSS $y $nmos_width
        incr bottom_index
    } else {
        set items [cascode_row [lindex $cascode_patterns $cascode_index] $gate_side]
        set buses [expr {$gate_side eq "top" ? $cascode_buses_low : $cascode_buses_high}]
        draw_row $items $y $nmos_width VSS $tie_side $nmos_tie_gap $buses
        if {$cascode_index == 2} {
            plate VSS $y $nmos_width
            set vss_pin [expr {$y + $nmos_width / 2.0}]
        }
        incr cascode_index
    }
    set top [expr {$y + $nmos_width}]

    # next row across a channel or a tie
    if {$tie_side eq "bottom" && $kind eq [lindex $row_kinds $row+1]} {
        set y [expr {$top + $shared_channel}]
    } elseif {$tie_side eq "bottom"} {
        set y [expr {$top + $split_channel}]
    } else {
        tie VSS [expr {$top + $nmos_tie_gap}]
        set y [expr {$top + 2 * $nmos_tie_gap + $tie_height}]
    }
}

# ----------------------------------------------------------------------------
# PMOS rows
# ----------------------------------------------------------------------------
# Full rows P0 to P2 of bottom and cascode fingers, then row P3 of cascode
# islands, with an n-well tie above and below every row. Each band between
# rows holds the cascode gate tracks of the row below it, and row P3 turns
# its gates down to share those of P2.

set ntap_base   [expr {$top + $nmos_top_space}]
set well_bottom [expr {$ntap_base - 0.2}]
set well_top    [expr {$ntap_base + 4 * $pmos_pitch + 0.43 + 0.27}]
for {set row 0} {$row <= 4} {incr row} {
    tie VDD [expr {$ntap_base + $row * $pmos_pitch}] [expr {$row == 0 || $row == 4}]
}
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$ntap_base + $row * $pmos_pitch + $tie_height + $pmos_tie_below}]
    if {$row < 3} {
        set items [pmos_row [lindex $pmos_patterns $row]]
        draw_row $items $y $pmos_width VDD top $tie_above $pmos_buses
        plate VDD $y $pmos_width
        if {$row == 1} {
            set vdd_pin [expr {$y + $pmos_width / 2.0}]
        }
    } else {
        set items [island_row $island_pattern]
        draw_row $items $y $pmos_width VDD top $tie_above $island_buses
    }
}
rect nwell [expr {$center - $well_half}] $well_bottom [expr {$center + $well_half}] $well_top

# ----------------------------------------------------------------------------
# Straps, mesh and labels
# ----------------------------------------------------------------------------
# The extraction takes a rail's first pin as its port. Magic writes the pins
# metal by metal, each metal in the order of its first pin and its pins in
# the order drawn. The TopMetal1 straps come first, so that both ports lie on
# the middle TopMetal1 strap of their half, where the whole mesh is nearest.

top_straps VSS
top_straps VDD
foreach vss $vss_straps vdd $vdd_straps {
    rail_pair VSS {*}$vss $vss_pin
    rail_pair VDD {*}$vdd $vdd_pin
}
foreach entry [concat $nmos_straps $pmos_straps] {
    strap_pair {*}$entry
}
foreach entry $nmos_edge_straps {
    strap_pair {*}$entry bottom
}
foreach entry $pmos_edge_straps {
    strap_pair {*}$entry top
}
strap_pair VBN [gate_offset VBN 2] 0.6

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

resumeall
select top cell
file mkdir build/layout
gds write build/layout/cb_array.gds
quit -noprompt
