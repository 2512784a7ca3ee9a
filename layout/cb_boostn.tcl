# ----------------------------------------------------------------------------
# cb_boostn.tcl   sink cascode booster, rows, spines and capacitors
# ----------------------------------------------------------------------------

# pitches, spaces and helpers shared with the other booster
source [file join [file dirname [info script]] cb_boost_common.tcl]

set spines {VDD VSS PREF VREF VX GATE TAIL N1}
set ports  {VDD VSS PREF VREF VX GATE}

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------

drc off
suspendall
unit_cell tail_finger  pmos 8.0 8.0
unit_cell pair_finger  pmos 1.0 10.0
unit_cell load_finger  nmos 4.0 8.0
load cap_unit
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create w 26 l 26 doports 0]]
load cb_boostn

# ----------------------------------------------------------------------------
# Row contents
# ----------------------------------------------------------------------------
# Each matched row mirrors one half onto the other about a shared middle
# contact, TAIL for the input pair and VSS for the mirror, with a dummy tied
# to the row's rail at each end.

set load_row {
    {contact VSS} {dummy load_finger VSS} {contact VSS} gap
    {contact N1}  {finger load_finger N1} {contact ""} {finger load_finger N1}
    {contact ""}  {finger load_finger N1} {contact VSS} {finger load_finger N1}
    {contact ""}  {finger load_finger N1} {contact ""} {finger load_finger N1}
    {contact GATE} gap {contact VSS} {dummy load_finger VSS} {contact VSS}
}
set pair_row {
    {contact TAIL} {dummy pair_finger TAIL} {contact TAIL} gap
    {contact N1}   {finger pair_finger VREF} {contact ""} {finger pair_finger VREF}
    {contact TAIL} {finger pair_finger VX} {contact ""} {finger pair_finger VX}
    {contact GATE} gap {contact TAIL} {dummy pair_finger TAIL} {contact TAIL}
}
set tail_row {
    {contact VDD} {finger tail_finger PREF} {contact TAIL} {finger tail_finger PREF} {contact VDD}
}

set right 0
foreach items [list $load_row $pair_row $tail_row] {
    set right [expr {max($right, [lindex [positions $items] 0])}]
}
set spine_left [expr {$right + 1.5}]
set top 0

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# The NMOS mirror sits on the substrate tie, then the input pair in its own
# well on TAIL and the tail device in the VDD well.

set y [tie VSS 0]
set y [row $load_row [expr {$y + 0.2}] {N1 VSS GATE} {N1}]

set well_bottom [expr {$y + 0.5}]
set y [row $pair_row [expr {$well_bottom + 0.3}] {N1 TAIL GATE} {VREF VX}]
set y [tie TAIL [expr {$y + 0.1}]]
well $well_bottom [expr {$y + 0.4}]

set well_bottom [expr {$y + 1.4}]
set y [row $tail_row [expr {$well_bottom + 0.3}] {VDD TAIL} {PREF}]
set y [tie VDD [expr {$y + 0.1}]]
well $well_bottom [expr {$y + 0.4}]
set top [expr {$y + 0.4}]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# CT sits left of the rows and reaches its spines over them, CC right of the
# spines. Their tabs take different heights, as both cross the spine columns.

set middle [expr {$top / 2.0}]
capacitor [expr {-$cap_space - 13.6}] $middle VSS TAIL -10.0 8.0
capacitor [expr {[spine N1] + $cap_space + 13.6}] $middle GATE VSS -6.0 3.0

# ----------------------------------------------------------------------------
# Tracks, spines, labels and output
# ----------------------------------------------------------------------------

finish cb_boostn
quit -noprompt
