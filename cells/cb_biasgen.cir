* ----------------------------------------------------------------------------
* cb_biasgen.cir   wide-swing cascode bias, master and replica
* ----------------------------------------------------------------------------
.subckt cb_biasgen VDD VSS RANGE DBN VCNR VBNR VBPR VCPR
*.ipin RANGE

* range inverter for the PMOS replica switch
XMI1  RANGEB  RANGE  VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  m=1
XMI2  RANGEB  RANGE  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  m=1

* NMOS master
* one finger of an output cascode
XMNC  DBN     VCNR   XNM   VSS  sg13_lv_nmos  w=40u   l=2u    ng=1  m=1
* one finger of an output bottom device
XMNB  XNM     VBNR   VSS   VSS  sg13_lv_nmos  w=20u   l=4u    ng=1  m=1
* Follower lifts DBN one Vgs above VBNR, so the master cascode stays saturated hot.
XMNF  VDD     DBN    VBNR  VSS  sg13_lv_nmos  w=1u    l=2u    ng=1  m=1
* 0.5 pF makes DBN the dominant pole, phase margin above 60 deg
XCD   DBN     VSS                cap_cmim      w=18u   l=18u   m=1

* NMOS replica
* sets VX near 4 UT plus 40 mV
XMNR  VCNR    VCNR   VSS   VSS  sg13_lv_nmos  w=2u    l=1u    ng=1  m=1
* added in the 100 uA range
XMNR2 VCNR    VCNR   SN    VSS  sg13_lv_nmos  w=1u    l=1u    ng=1  m=1
XSN   SN      RANGE  VSS   VSS  sg13_lv_nmos  w=4u    l=0.13u ng=1  m=1

* PMOS master
* PMOS Vth leaves room for the plain wide-swing master
XMPC  VBPR    VCPR   XPM   VDD  sg13_lv_pmos  w=25u   l=0.3u  ng=1  m=1
XMPB  XPM     VBPR   VDD   VDD  sg13_lv_pmos  w=25u   l=0.5u  ng=1  m=1

* PMOS replica
XMPR  VCPR    VCPR   VDD   VDD  sg13_lv_pmos  w=0.5u  l=1u    ng=1  m=1
XMPR2 VCPR    VCPR   SP    VDD  sg13_lv_pmos  w=1u    l=1u    ng=1  m=1
XSP   SP      RANGEB VDD   VDD  sg13_lv_pmos  w=8u    l=0.5u  ng=1  m=1
.ends
