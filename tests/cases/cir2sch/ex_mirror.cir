* ----------------------------------------------------------------------------
* ex_mirror.cir   example mirror cell
* ----------------------------------------------------------------------------
.subckt ex_mirror VDD VSS IN OUT RANGE
* port directions
*.ipin RANGE
*.opin OUT
* mirror pair
* diode, long for low lambda
XM1  IN   IN   VSS  VSS  sg13_lv_nmos  w=10u  l=2u  ng=2  m=1
XM2  OUT  IN   VSS  VSS  sg13_lv_nmos  w=10u  l=2u  ng=2  m=1

* degeneration, 260 ohm/sq
XR1  a    b    VSS       rppd          w=1u   l=20u b=0   m=1
XC1  OUT  VSS            cap_cmim      w=20u  l=20u m=1
.ends
