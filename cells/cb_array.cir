* ----------------------------------------------------------------------------
* cb_array.cir   four cascoded sinks and four sources
* ----------------------------------------------------------------------------
.subckt cb_array VDD VSS VBN VCN VBP VCP SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3
*.ipin VBN
*.ipin VCN
*.ipin VBP
*.ipin VCP

* sinks
* twenty 20u fingers, W/L 133 keeps Vdsat near 4 UT hot, L = 3u against DIBL
XMB0  XS0      VBN  VSS  VSS  sg13_lv_nmos  w=400u  l=3u    ng=20  m=1
XMB1  XS1      VBN  VSS  VSS  sg13_lv_nmos  w=400u  l=3u    ng=20  m=1
XMB2  XS2      VBN  VSS  VSS  sg13_lv_nmos  w=400u  l=3u    ng=20  m=1
XMB3  XS3      VBN  VSS  VSS  sg13_lv_nmos  w=400u  l=3u    ng=20  m=1
* ten 20u fingers, L = 3u holds VX against the output swing
XMC0  SINK0    VCN  XS0  VSS  sg13_lv_nmos  w=200u  l=3u    ng=10  m=1
XMC1  SINK1    VCN  XS1  VSS  sg13_lv_nmos  w=200u  l=3u    ng=10  m=1
XMC2  SINK2    VCN  XS2  VSS  sg13_lv_nmos  w=200u  l=3u    ng=10  m=1
XMC3  SINK3    VCN  XS3  VSS  sg13_lv_nmos  w=200u  l=3u    ng=10  m=1

* sources
* thirty 10u fingers, 150 um2 for matching, W/L 600 for a low Vdsat
XMP0  XP0      VBP  VDD  VDD  sg13_lv_pmos  w=300u  l=0.5u  ng=30  m=1
XMP1  XP1      VBP  VDD  VDD  sg13_lv_pmos  w=300u  l=0.5u  ng=30  m=1
XMP2  XP2      VBP  VDD  VDD  sg13_lv_pmos  w=300u  l=0.5u  ng=30  m=1
XMP3  XP3      VBP  VDD  VDD  sg13_lv_pmos  w=300u  l=0.5u  ng=30  m=1
* forty 10u fingers, weak inversion keeps the Vdsat low hot
XMQ0  SOURCE0  VCP  XP0  VDD  sg13_lv_pmos  w=400u  l=0.3u  ng=40  m=1
XMQ1  SOURCE1  VCP  XP1  VDD  sg13_lv_pmos  w=400u  l=0.3u  ng=40  m=1
XMQ2  SOURCE2  VCP  XP2  VDD  sg13_lv_pmos  w=400u  l=0.3u  ng=40  m=1
XMQ3  SOURCE3  VCP  XP3  VDD  sg13_lv_pmos  w=400u  l=0.3u  ng=40  m=1
.ends
