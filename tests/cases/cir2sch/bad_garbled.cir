* ----------------------------------------------------------------------------
* bad_garbled.cir   example with a device line missing a node
* ----------------------------------------------------------------------------
.subckt bad_garbled IN OUT VSS
XM1  IN  IN  VSS  VSS  sg13_lv_nmos  w=2u  l=1u
XM2  OUT IN  VSS       sg13_lv_nmos  w=2u  l=1u
.ends
