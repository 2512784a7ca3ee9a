* ----------------------------------------------------------------------------
* bad_param.cir   example with a parameter the symbol would drop
* ----------------------------------------------------------------------------
.subckt bad_param IN VSS
XM1  IN  IN  VSS  VSS  sg13_lv_nmos  w=2u  l=1u  ad=1p
.ends
