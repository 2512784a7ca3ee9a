* ----------------------------------------------------------------------------
* cb_bank.cir   range-select unit mirror bank
* ----------------------------------------------------------------------------
.subckt cb_bank VDD VSS RANGE PREF NREF DBN VCNR VBNR VBPR VCPR
*.ipin RANGE
*.ipin PREF
*.ipin NREF

* range buffer
* RANGE sees one inverter
XMI1  RANGEB  RANGE   VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  m=1
XMI2  RANGEB  RANGE   VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  m=1
XMI3  RANGEP  RANGEB  VDD   VDD  sg13_lv_pmos  w=1u    l=0.13u ng=1  m=1
XMI4  RANGEP  RANGEB  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  m=1

* cascode bias for the NMOS units
* A diode copy of the unit cascode stacked on a diode copy of the unit holds
* every unit at Vds = NREF, the reference diode's own drain voltage.
XMPB   NCAS   PREF    VDD   VDD  sg13_lv_pmos  w=32u   l=8u    ng=4  m=1
XMNBC  NCAS   NCAS    NCD   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XMNBB  NCD    NCD     VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1

* PMOS units into the NMOS master
* 2 uA each, copies of the reference PMOS
XMPA0  PA0    PREF    VDD   VDD  sg13_lv_pmos  w=32u   l=8u    ng=4  m=1
XMPA1  PA1    PREF    VDD   VDD  sg13_lv_pmos  w=32u   l=8u    ng=4  m=1
XMPA2  PA2    PREF    VDD   VDD  sg13_lv_pmos  w=32u   l=8u    ng=4  m=1
XMPA3  PA3    PREF    VDD   VDD  sg13_lv_pmos  w=32u   l=8u    ng=4  m=1
XMPA4  PA4    PREF    VDD   VDD  sg13_lv_pmos  w=32u   l=8u    ng=4  m=1
* always on, matches the switched units; L = 0.5u leaks least hot
XSPA0  DBN    VSS     PA0   VDD  sg13_lv_pmos  w=4u    l=0.5u  ng=1  m=1
XSPA1  DBN    RANGEB  PA1   VDD  sg13_lv_pmos  w=4u    l=0.5u  ng=1  m=1
XSPA2  DBN    RANGEB  PA2   VDD  sg13_lv_pmos  w=4u    l=0.5u  ng=1  m=1
XSPA3  DBN    RANGEB  PA3   VDD  sg13_lv_pmos  w=4u    l=0.5u  ng=1  m=1
XSPA4  DBN    RANGEB  PA4   VDD  sg13_lv_pmos  w=4u    l=0.5u  ng=1  m=1

* PMOS units into the NMOS replica
XMPB0  PB0    PREF    VDD   VDD  sg13_lv_pmos  w=32u   l=8u    ng=4  m=1
XMPB1  PB1    PREF    VDD   VDD  sg13_lv_pmos  w=32u   l=8u    ng=4  m=1
XMPB2  PB2    PREF    VDD   VDD  sg13_lv_pmos  w=32u   l=8u    ng=4  m=1
XMPB3  PB3    PREF    VDD   VDD  sg13_lv_pmos  w=32u   l=8u    ng=4  m=1
XMPB4  PB4    PREF    VDD   VDD  sg13_lv_pmos  w=32u   l=8u    ng=4  m=1
XSPB0  VCNR   VSS     PB0   VDD  sg13_lv_pmos  w=4u    l=0.5u  ng=1  m=1
XSPB1  VCNR   RANGEB  PB1   VDD  sg13_lv_pmos  w=4u    l=0.5u  ng=1  m=1
XSPB2  VCNR   RANGEB  PB2   VDD  sg13_lv_pmos  w=4u    l=0.5u  ng=1  m=1
XSPB3  VCNR   RANGEB  PB3   VDD  sg13_lv_pmos  w=4u    l=0.5u  ng=1  m=1
XSPB4  VCNR   RANGEB  PB4   VDD  sg13_lv_pmos  w=4u    l=0.5u  ng=1  m=1


* NMOS units out of the PMOS master
* 2 uA each, copies of the reference NMOS, cascoded against DIBL
* Two short switches in series leak far less hot than one, because the lv NMOS
* threshold is higher at minimum length.
XMNA0  NA0    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XMNA1  NA1    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XMNA2  NA2    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XMNA3  NA3    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XMNA4  NA4    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XCNA0  NAC0   NCAS    NA0   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XCNA1  NAC1   NCAS    NA1   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XCNA2  NAC2   NCAS    NA2   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XCNA3  NAC3   NCAS    NA3   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XCNA4  NAC4   NCAS    NA4   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XSNA0  VBPR  VDD     NTA0  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XTNA0  NTA0  VDD     NAC0  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XSNA1  VBPR  RANGEP  NTA1  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XTNA1  NTA1  RANGEP  NAC1  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XSNA2  VBPR  RANGEP  NTA2  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XTNA2  NTA2  RANGEP  NAC2  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XSNA3  VBPR  RANGEP  NTA3  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XTNA3  NTA3  RANGEP  NAC3  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XSNA4  VBPR  RANGEP  NTA4  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XTNA4  NTA4  RANGEP  NAC4  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1

* NMOS units out of the PMOS replica
XMNB0  NB0    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XMNB1  NB1    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XMNB2  NB2    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XMNB3  NB3    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XMNB4  NB4    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XCNB0  NBC0   NCAS    NB0   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XCNB1  NBC1   NCAS    NB1   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XCNB2  NBC2   NCAS    NB2   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XCNB3  NBC3   NCAS    NB3   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XCNB4  NBC4   NCAS    NB4   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XSNB0  VCPR  VDD     NTB0  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XTNB0  NTB0  VDD     NBC0  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XSNB1  VCPR  RANGEP  NTB1  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XTNB1  NTB1  RANGEP  NBC1  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XSNB2  VCPR  RANGEP  NTB2  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XTNB2  NTB2  RANGEP  NBC2  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XSNB3  VCPR  RANGEP  NTB3  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XTNB3  NTB3  RANGEP  NBC3  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XSNB4  VCPR  RANGEP  NTB4  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1
XTNB4  NTB4  RANGEP  NBC4  VSS  sg13_lv_nmos  w=2u    l=0.13u ng=1  m=1

* NMOS follower bias
* two units, 4 uA keeps the VBNR pole well above the loop crossover
XMNC0  NC0    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XCNC0  VBNR   NCAS    NC0   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
XMNC1  NC1    NREF    VSS   VSS  sg13_lv_nmos  w=8u    l=2u    ng=1  m=1
XCNC1  VBNR   NCAS    NC1   VSS  sg13_lv_nmos  w=4u    l=1u    ng=1  m=1
.ends
