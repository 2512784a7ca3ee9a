* ----------------------------------------------------------------------------
* bad_title.cir   example whose subcircuit is not named as the file
* ----------------------------------------------------------------------------
.subckt cb_other IN VSS
XM1  IN  IN  VSS  VSS  sg13_lv_nmos  w=2u  l=1u
.ends
