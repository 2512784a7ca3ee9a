# ----------------------------------------------------------------------------
# cb_boostp.tcl   source cascode booster, rows, spines and capacitor
# ----------------------------------------------------------------------------

# pitches, spaces and helpers shared with the other booster
source [file join [file dirname [info script]] cb_boost_common.tcl]

set spines {VDD VSS PREF NREF VREF VX GATE TAIL F1 F2 N1}
set ports  {VDD VSS PREF NREF VREF VX GATE}

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------

drc off
suspendall
unit_cell source_finger  pmos 8.0 8.0
unit_cell cascode_finger pmos 8.0 1.0
unit_cell pair_finger    nmos 0.5 8.0
unit_cell tail_finger    nmos 2.0 2.0
unit_cell load_finger    nmos 2.0 8.0
load cap_unit
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create w 26 l 26 doports 0]]
load cb_boostp

# ----------------------------------------------------------------------------
# Row contents
# ----------------------------------------------------------------------------
# Each matched row mirrors one half onto the other about a shared middle
# contact, with a dummy tied to the row's rail at each end. The PMOS row
# holds each source and its cascode on one diffusion, joined at F1 or F2.
# The tail device shares the input pair's row, past its right dummy.

set load_row {
    {contact VSS} {dummy load_finger VSS} {contact VSS} gap
    {contact N1}  {finger load_finger N1} {contact ""} {finger load_finger N1}
    {contact VSS} {finger load_finger N1} {contact ""} {finger load_finger N1}
    {contact GATE} gap {contact VSS} {dummy load_finger VSS} {contact VSS}
}
set pair_row {
    {contact VSS} {dummy pair_finger VSS} {contact VSS} gap
    {contact F1}  {finger pair_finger VREF} {contact TAIL} {finger pair_finger VX}
    {contact F2}  gap {contact VSS} {dummy pair_finger VSS} {contact VSS} gap
    {contact TAIL} {finger tail_finger NREF} {contact VSS}
}
set source_row {
    {contact VDD} {dummy cascode_finger VDD} {contact VDD} gap
    {contact N1}  {finger cascode_finger TAIL} {contact F1} {finger source_finger PREF}
    {contact VDD} {finger source_finger PREF} {contact F2} {finger cascode_finger TAIL}
    {contact GATE} gap {contact VDD} {dummy cascode_finger VDD} {contact VDD}
}

set right 0
foreach items [list $load_row $pair_row $source_row] {
    set right [expr {max($right, [lindex [positions $items] 0])}]
}
set spine_left [expr {$right + 1.5}]
set top 0

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# The NMOS mirror sits on the substrate tie, then the input pair with the
# tail device, and the sources with their cascodes in the VDD well.

set y [tie VSS 0]
set y [row $load_row [expr {$y + 0.2}] {N1 VSS GATE} {N1}]
set y [row $pair_row [expr {$y + 0.2}] {F1 TAIL F2 VSS} {VREF VX NREF}]

set well_bottom [expr {$y + 0.5}]
set y [row $source_row [expr {$well_bottom + 0.3}] {N1 F1 VDD F2 GATE} {TAIL PREF}]
set y [tie VDD [expr {$y + 0.1}]]
well $well_bottom [expr {$y + 0.4}]
set top [expr {$y + 0.4}]

# ----------------------------------------------------------------------------
# Capacitor
# ----------------------------------------------------------------------------

capacitor [expr {[spine N1] + $cap_space + 13.6}] [expr {$top / 2.0}] GATE VDD -6.0 3.0

# ----------------------------------------------------------------------------
# Tracks, spines, labels and output
# ----------------------------------------------------------------------------

finish cb_boostp
quit -noprompt
