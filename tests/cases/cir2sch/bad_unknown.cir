* ----------------------------------------------------------------------------
* bad_unknown.cir   example with a device the kit symbols do not cover
* ----------------------------------------------------------------------------
.subckt bad_unknown C E VSS
XM1  C  C  VSS  VSS  sg13_lv_nmos  w=2u  l=1u
XQ1  C  C  E         npn13G2       Nx=1
.ends
