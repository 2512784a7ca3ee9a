* ----------------------------------------------------------------------------
* cb_biasgen.cir   wide-swing cascode bias, master and replica
* ----------------------------------------------------------------------------
.subckt cb_biasgen VDD VSS RANGE DBN VCNR VBNR VBPR VCPR
*.ipin RANGE

* range inverter for the PMOS replica switch
XMI1  RANGEB  RANGE  VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  m=1
XMI2  RANGEB  RANGE  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  m=1

* NMOS master
* one tenth of an output cascode
XMNC  DBN     VCNR   XNM   VSS  sg13_lv_nmos  w=20u   l=3u    ng=1  m=1
* one tenth of an output bottom device
XMNB  XNM     VBNR   VSS   VSS  sg13_lv_nmos  w=40u   l=3u    ng=2  m=1
* Follower lifts DBN one Vgs above VBNR, so the master cascode stays saturated hot.
XMNF  VDD     DBN    VBNR  VSS  sg13_lv_nmos  w=1u    l=2u    ng=1  m=1
* 1.5 pF makes DBN the dominant pole of the follower loop
XCD   DBN     VSS                cap_cmim      w=32u   l=32u   m=1

* NMOS replica
* cascode finger copy at twice its density
XMNR  VCNR    VCNR   XNR   VSS  sg13_lv_nmos  w=10u   l=3u    ng=1  m=1
* VX is set by the replica current on rppd and rhigh in series. The rhigh
* share cancels the part of the constant-gm current that rises faster than
* T, so VX keeps about 60 mV over the bottom Vdsat at both ends.
XRN2  XNR     XND    VSS        rhigh         w=0.5u  l=15.2u b=0   m=1
XRP4  XND     XNA    VSS        rppd          w=0.5u  l=15.2u b=0   m=1
XRH3  XNA     XNB    VSS        rhigh         w=0.5u  l=3.5u  b=0   m=1
XRP3  XNB     VSS    VSS        rppd          w=0.5u  l=2.7u  b=0   m=1
* shorts XRN2 and XRP4 in the 100 uA range
XSN   XNR     RANGE  XNA   VSS  sg13_lv_nmos  w=4u    l=0.5u  ng=1  m=1

* PMOS master
* one tenth of an output, plain wide-swing master
XMPC  VBPR    VCPR   XPM   VDD  sg13_lv_pmos  w=40u   l=0.3u  ng=4  m=1
XMPB  XPM     VBPR   VDD   VDD  sg13_lv_pmos  w=30u   l=0.5u  ng=3  m=1

* PMOS replica
* cascode finger copy at five times its density
XMPR  VCPR    VCPR   XPR   VDD  sg13_lv_pmos  w=8u    l=0.3u  ng=1  m=1
* same VX scheme as the NMOS replica, resistors over n-well at VDD
XRP1  VDD     XPB    VDD        rppd          w=0.5u  l=5.25u b=0   m=1
XRH1  XPB     XPA    VDD        rhigh         w=0.5u  l=2.4u  b=0   m=1
XRP2  XPA     XPC    VDD        rppd          w=0.5u  l=36u   b=0   m=1
XRH2  XPC     XPR    VDD        rhigh         w=0.5u  l=12.6u b=0   m=1
* shorts XRP2 and XRH2 in the 100 uA range
XSP   XPR     RANGEB XPA   VDD  sg13_lv_pmos  w=4u    l=0.5u  ng=1  m=1
.ends
