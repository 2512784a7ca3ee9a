* garbled.spice   a width that is no length
.subckt garbled A B C D
XM1 A B C D sg13_lv_nmos w=wide l=1u ng=1 m=1
.ends
