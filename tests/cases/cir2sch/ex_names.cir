* ----------------------------------------------------------------------------
* ex_names.cir   example with unusual but legal net names
* ----------------------------------------------------------------------------
.subckt ex_names A<1> B[2] C.d E-f VSS
*.iopin VSS
XM1  A<1>  B[2]  C.d  VSS  sg13_lv_nmos  w=1u  l=1u
* to the SPICE ground node
XR1  E-f   0     VSS       rppd          w=1u  l=2u
.ends
