* ----------------------------------------------------------------------------
* bad_port.cir   example with a direction for a net that is not a port
* ----------------------------------------------------------------------------
.subckt bad_port IN VSS
*.opin OUT
XM1  IN  IN  VSS  VSS  sg13_lv_nmos  w=2u  l=1u
.ends
