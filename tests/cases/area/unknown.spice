* unknown.spice   a device with no area rule
.subckt unknown A B
XQ1 A B B npn13G2 Nx=1
.ends
