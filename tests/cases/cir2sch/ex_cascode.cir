* ----------------------------------------------------------------------------
* ex_cascode.cir   example cascoded PMOS source
* ----------------------------------------------------------------------------
.subckt ex_cascode OUT VDD BIASP BIASC VSS EN_N
*.ipin BIASP BIASC
*.ipin EN_N
*.opin OUT

* ----------------------------------------------------------------------------
* source pair
* ----------------------------------------------------------------------------
* long channel for output resistance
XMP1 mid  BIASP VDD VDD sg13_lv_pmos w=4u l=4u ng=4 m=2
* cascode, minimum length is enough
XMP2 OUT  BIASC mid VDD sg13_lv_pmos w=4u l=0.5u
+ ng=2 m=1
* shutdown switch {off when EN_N is high}
xmp3 BIASP EN_N VDD VDD SG13_LV_PMOS W=1u L=0.13u

* bias filter, two fingers of rppd in series
XR1  BIASP rmid VDD rppd w=0.5u l=12u b=1 m=1
XR2  rmid  filt VDD rppd w=0.5u l=12u b=1
XC1  filt  VDD cap_cmim w=10u l=10u m=4
* tail
XMN1 net_a  EN_N VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XRbleed net_a VSS VSS rppd w=2u l=5u
.ends ex_cascode
.end
