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
# the least that keeps their poly contacts 0.18 um apart; rows of VBN and VCN
# need two lines and the wider split channel.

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

# M3 buses over each row, offset from diffusion bottom and width
set bottom_buses {
    {XS0 1.25 1.0} {XS1 3.75 1.0} {XS2 6.25 1.0} {XS3 8.75 1.0}
}
set cascode_buses {
    {XS0  0.625 0.8} {SINK0 1.875 1.2} {XS1  3.125 0.8} {SINK1 4.375 1.2}
    {XS2  5.625 0.8} {SINK2 6.875 1.2} {XS3  8.125 0.8} {SINK3 9.375 1.2}
}
set pmos_buses {
    {SOURCE0 0.90 1.0} {XP0 2.07 0.6} {SOURCE1 3.24 1.0} {XP1 4.41 0.6}
    {SOURCE2 5.58 1.0} {XP2 6.75 0.6} {SOURCE3 7.92 1.0} {XP3 9.09 0.6}
}

# M4 straps, offset from the centre line, drawn in mirrored pairs. The outer
# rail straps cover the two outermost VDD columns of the PMOS rows, whose M2
# otherwise comes within a notch of the strap's landing.
set nmos_straps {
    {SINK0  1.2 1.2} {SINK1  2.9 1.2} {SINK2  4.6 1.2} {SINK3  6.3 1.2}
    {XS0    7.9 0.8} {XS1    9.3 0.8} {XS2   10.7 0.8} {XS3   12.1 0.8}
    {VSS   14.0 1.2} {VSS   32.8 1.2}
}
set pmos_straps {
    {SOURCE0 1.2 1.0} {SOURCE1 2.7 1.0} {SOURCE2 4.2 1.0} {SOURCE3 5.7 1.0}
    {XP0     7.1 0.6} {XP1     8.3 0.6} {XP2     9.5 0.6} {XP3    10.7 0.6}
    {VDD    13.0 1.2} {VDD    32.8 1.2}
}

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

proc output {letter} {
    return [string first $letter ABCD]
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
# whose contacts alternate between XS and SINK, starting with XS.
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
        lappend items [list finger $gate VCN] [list contact $drain]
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
        lappend items {finger pmos_bottom VBP} [list contact XP$k] {finger pmos_cascode VCP} \
            [list contact SOURCE$k] {finger pmos_cascode VCP} [list contact XP$k] \
            {finger pmos_bottom VBP} {contact VDD}
    }
    return [concat $items gap $dummy]
}

# Cascode-only islands share their SOURCE diffusion too, and are padded to
# the unit pitch of the full rows, so that every gate strap crosses them.
proc island_row {pattern} {
    set dummy {{contact VDD} {finger pmos_dummy VDD} {contact VDD} {finger pmos_dummy VDD} {contact VDD}}
    set pad [expr {$::pmos_length + 2 * $::contact_reach - $::contact_end - $::island_space / 2.0}]
    set items $dummy
    foreach letter $pattern {
        set k [output $letter]
        lappend items gap [list pad $pad] [list contact XP$k] {finger pmos_cascode VCP} \
            [list contact SOURCE$k] {finger pmos_cascode VCP} [list contact XP$k] [list pad $pad]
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

proc draw_row {items y height rail tie_side tie_gap buses} {
    lassign [positions $items] width placed
    set left  [expr {$::center - $width / 2.0}]
    set right [expr {$::center + $width / 2.0}]
    set top   [expr {$y + $height}]
    set columns {}

    # buses
    foreach bus $buses {
        lassign $bus net offset size
        set middle [expr {$y + $offset}]
        rect m3 $left [expr {$middle - $size / 2.0}] $right [expr {$middle + $size / 2.0}]
        set bus_of($net) [list $middle $size]
        lappend ::landings [list bus $net $middle $size]
    }

    foreach entry $placed {
        lassign $entry kind offset net name
        set x [expr {$left + $offset}]

        # fingers and dummies
        if {$kind eq "finger"} {
            place $name $x $y
            lassign $::cells($name) middle bottom length side
            if {$net ne $rail} {
                lappend pads($net,$side) $x
                set lengths($net) $length
                continue
            }
            set reach [expr {$length / 2.0 + $::contact_reach + $::contact_end}]
            if {$side eq "bottom"} {
                rect m1 [expr {$x - $reach}] [expr {$y - $tie_gap}] [expr {$x + $reach}] [expr {$y + 0.1}]
            } else {
                rect m1 [expr {$x - $reach}] [expr {$top - 0.1}] [expr {$x + $reach}] [expr {$top + $tie_gap + 0.06}]
            }
            continue
        }

        # contacts to rail or bus
        if {$net eq "VSS" && $tie_side eq "bottom"} {
            rect m1 [expr {$x - 0.15}] [expr {$y - $tie_gap}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        } elseif {$net eq "VSS"} {
            rect m1 [expr {$x - 0.15}] [expr {$top - 0.1}] [expr {$x + 0.15}] [expr {$top + $tie_gap}]
        } elseif {$net eq "VDD"} {
            lappend columns $x
            set landing [expr {$top + $tie_gap + $::tie_height / 2.0}]
            rect m2 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$landing + 0.15}]
            rect via1 [expr {$x - 0.1}] [expr {$landing - 0.1}] [expr {$x + 0.1}] [expr {$landing + 0.1}]
        } else {
            lassign $bus_of($net) middle size
            set reach [expr {$size / 2.0 - 0.06}]
            rect via2 [expr {$x - 0.1}] [expr {$middle - $reach}] [expr {$x + 0.1}] [expr {$middle + $reach}]
        }
    }

    # gate lines
    foreach key [array names pads] {
        lassign [split $key ,] net side
        set xs [lsort -real $pads($key)]
        set inset [expr {$lengths($net) / 2.0 - 0.02}]
        if {$side eq "top"} {
            set low [expr {$top + 0.14}]
        } else {
            set low [expr {$y - 0.64}]
        }
        rect m1 [expr {[lindex $xs 0] - $inset}] $low [expr {[lindex $xs end] + $inset}] [expr {$low + 0.5}]
        if {$side eq "top"} {
            lappend ::landings [list gate $net [expr {$low + 0.28}] $xs $columns]
        } else {
            lappend ::landings [list gate $net [expr {$low + 0.22}] $xs {}]
        }
    }
    return $placed
}

proc tie {net y} {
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
    lappend ::landings [list tie $net [expr {$y + $::tie_height / 2.0}] 0]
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

# Each strap ends at the far edge of its outermost landing, so Via3 keeps its
# endcap enclosure and the outer VSS and VDD straps, which share a column,
# stay apart.
proc strap {net x size} {
    set half [expr {$size / 2.0}]
    set lows  {}
    set highs {}
    foreach landing $::landings {
        lassign $landing kind name middle extent columns
        if {$name ne $net} continue
        switch $kind {
            bus {
                set reach [expr {$extent / 2.0 - 0.06}]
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
        }
        lappend lows  [expr {$middle - $cover}]
        lappend highs [expr {$middle + $cover}]
    }
    set low  [tcl::mathfunc::min {*}$lows]
    set high [tcl::mathfunc::max {*}$highs]
    rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    return [expr {($low + $high) / 2.0}]
}

proc strap_pair {net offset size} {
    set middle [strap $net [expr {$::center - $offset}] $size]
    strap $net [expr {$::center + $offset}] $size
    box values [grid [expr {$::center - $offset}]]um [grid $middle]um [grid [expr {$::center - $offset}]]um [grid $middle]um
    label $net c m4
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
        incr bottom_index
    } else {
        set items [cascode_row [lindex $cascode_patterns $cascode_index] $gate_side]
        draw_row $items $y $nmos_width VSS $tie_side $nmos_tie_gap $cascode_buses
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
# islands, with an n-well tie above and below every row.

set ntap_base   [expr {$top + $nmos_top_space}]
set well_bottom [expr {$ntap_base - 0.2}]
for {set row 0} {$row <= 4} {incr row} {
    tie VDD [expr {$ntap_base + $row * $pmos_pitch}]
}
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$ntap_base + $row * $pmos_pitch + $tie_height + $pmos_tie_below}]
    if {$row < 3} {
        set items [pmos_row [lindex $pmos_patterns $row]]
    } else {
        set items [island_row $island_pattern]
    }
    draw_row $items $y $pmos_width VDD top $tie_above $pmos_buses
}
set well_top [expr {$ntap_base + 4 * $pmos_pitch + 0.43 + 0.27}]
rect nwell [expr {$center - $well_half}] $well_bottom [expr {$center + $well_half}] $well_top

# ----------------------------------------------------------------------------
# Straps and labels
# ----------------------------------------------------------------------------

foreach entry [concat $nmos_straps $pmos_straps] {
    strap_pair {*}$entry
}
strap_pair VBN [gate_offset VBN 2]  0.6
strap_pair VCN [gate_offset VCN 2]  0.6
strap_pair VBP [gate_offset VBP 6]  0.6
strap_pair VCP [gate_offset VCP 4]  0.6

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

resumeall
select top cell
file mkdir build/layout
gds write build/layout/cb_array.gds
quit -noprompt
