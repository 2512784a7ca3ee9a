* ----------------------------------------------------------------------------
* ex_single.cir   example single device with a lone port
* ----------------------------------------------------------------------------
.subckt ex_single A B
XC9 A B cap_cmim w=5u l=5u
.ends
