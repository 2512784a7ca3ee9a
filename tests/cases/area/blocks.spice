* blocks.spice   one device of each kind
.subckt blocks A B C
XM1 A B C C sg13_lv_pmos w=10u l=1u ng=1 m=1
XR1 A B C rppd w=0.5u l=9u m=1 b=0
XC1 A C cap_cmim w=9u l=9u m=1
.ends
