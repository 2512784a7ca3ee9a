* drawn.spice   one drawn device of known area
.subckt drawn D G S B
XM1 D G S B sg13_lv_nmos w=20u l=3u ng=2 m=1
.ends
