* big_caps.spice   capacitors larger than every device below them
.subckt big_caps A B
XC1 A B cap_cmim w=99u l=99u m=1
.ends
