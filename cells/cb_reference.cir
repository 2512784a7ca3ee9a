* ----------------------------------------------------------------------------
* cb_reference.cir   constant-gm reference with start-up
* ----------------------------------------------------------------------------
.subckt cb_reference VDD VSS PREF NREF
*.opin PREF
*.opin NREF

* PMOS mirror
* five 2 uA units, long for low lambda
XMP1  NP1   PREF  VDD   VDD  sg13_lv_pmos  w=160u  l=8u   ng=20  m=1
* five 2 uA units, diode
XMP2  PREF  PREF  VDD   VDD  sg13_lv_pmos  w=160u  l=8u   ng=20  m=1
* Cascode XMP1, because its drain would otherwise follow VDD.
XMP3  NREF  PCAS  NP1   VDD  sg13_lv_pmos  w=100u  l=0.3u ng=10  m=1
* cascode bias, 16 times the unit density
XMP6  PCAS  PCAS  VDD   VDD  sg13_lv_pmos  w=2u    l=8u   ng=1   m=1
XMN6  PCAS  NREF  VSS   VSS  sg13_lv_nmos  w=8u    l=2u   ng=1   m=1

* NMOS pair
* 0.5 uA/sq, moderate inversion
XMN1  NREF  NREF  VSS   VSS  sg13_lv_nmos  w=40u   l=2u   ng=5   m=1
* K = 8, weak inversion
XMN2  N2    NREF  RS    VSS  sg13_lv_nmos  w=320u  l=2u   ng=40  m=1
* n UT ln 8 over 10 uA
XR1   RS    VSS   VSS        rppd          w=1u    l=27.7u  b=0    m=1

* cascode
* Hold N2 off the supply, because the lv NMOS has a large DIBL.
XMN4  PREF  NCAS  N2    VSS  sg13_lv_nmos  w=160u  l=1u   ng=16  m=1

* cascode bias
* one 2 uA unit
XMP5  NCAS  PREF  VDD   VDD  sg13_lv_pmos  w=32u   l=8u   ng=4   m=1
* long diode, N2 near NREF
XMN5  NCAS  NCAS  VSS   VSS  sg13_lv_nmos  w=1u    l=10u  ng=1   m=1

* start-up
* weak pull-up, well under 1 uA
XMS1  SU    VSS   VDD   VDD  sg13_lv_pmos  w=0.15u l=20u  ng=1   m=1
* senses NREF, sinks far more than MS1 once on
XMS2  SU    NREF  VSS   VSS  sg13_lv_nmos  w=8u    l=2u   ng=1   m=1
* pulls PREF down while SU is high
XMS3  PREF  SU    VSS   VSS  sg13_lv_nmos  w=1u    l=1u   ng=1   m=1
* Pull PCAS down too, because its bias is off while NREF is at VSS.
XMS4  PCAS  SU    VSS   VSS  sg13_lv_nmos  w=1u    l=1u   ng=1   m=1
.ends
