v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_filter  bias line filters, each to its own rail} 0 1300 0 0 0.5 0.5 {}
T {source pins to VSS} 520 1060 0 0 0.35 0.35 {}
T {20 kohm
pole near 2 MHz} 760 45 0 0 0.3 0.3 {}
T {20 kohm
pole near 2 MHz} 760 305 0 0 0.3 0.3 {}
T {20 kohm
pole near 2 MHz} 760 505 0 0 0.3 0.3 {}
T {20 kohm
pole near 2 MHz} 760 765 0 0 0.3 0.3 {}
T {4 pF, bottom-gate
ripple under 0.8 mV} 1000 125 0 0 0.3 0.3 {}
T {2 pF} 1000 240 0 0 0.3 0.3 {}
T {4 pF} 1000 595 0 0 0.3 0.3 {}
T {2 pF} 1000 700 0 0 0.3 0.3 {}
T {5.4 pF against the cascode
drain's coupling to VDD} 520 1100 0 0 0.3 0.3 {}
N 0 0 720 0 {lab=VBNR}
N 720 0 720 40 {lab=VBNR}
N 720 100 900 100 {lab=VBN}
N 900 100 1300 100 {lab=VBN}
N 900 100 900 120 {lab=VBN}
N 900 180 900 200 {lab=VSS}
N 0 200 900 200 {lab=VSS}
N 900 200 900 220 {lab=VSS}
N 900 280 900 360 {lab=VXN}
N 0 260 720 260 {lab=VXNR}
N 720 260 720 300 {lab=VXNR}
N 720 360 900 360 {lab=VXN}
N 900 360 1300 360 {lab=VXN}
N 0 460 720 460 {lab=VBPR}
N 720 460 720 500 {lab=VBPR}
N 720 560 900 560 {lab=VBP}
N 900 560 1300 560 {lab=VBP}
N 900 560 900 580 {lab=VBP}
N 900 640 900 660 {lab=VDD}
N 0 660 900 660 {lab=VDD}
N 900 660 900 680 {lab=VDD}
N 900 740 900 820 {lab=VXP}
N 0 720 720 720 {lab=VXPR}
N 720 720 720 760 {lab=VXPR}
N 720 820 900 820 {lab=VXP}
N 900 820 1300 820 {lab=VXP}
N 1300 920 900 920 {lab=SOURCE0}
N 900 980 900 1000 {lab=VSS}
N 900 1000 780 1000 {lab=VSS}
N 1300 1040 900 1040 {lab=SOURCE1}
N 900 1100 900 1120 {lab=VSS}
N 900 1120 780 1120 {lab=VSS}
N 1300 1160 900 1160 {lab=SOURCE2}
N 900 1220 900 1240 {lab=VSS}
N 900 1240 780 1240 {lab=VSS}
N 1300 1280 900 1280 {lab=SOURCE3}
N 900 1340 900 1360 {lab=VSS}
N 900 1360 780 1360 {lab=VSS}
N 780 960 780 1000 {lab=VSS}
N 780 1000 780 1120 {lab=VSS}
N 780 1120 780 1240 {lab=VSS}
N 780 1240 780 1360 {lab=VSS}
C {devices/iopin.sym} 0 660 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 0 200 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 0 0 0 1 {name=p3 lab=VBNR sim_pinnumber=3}
C {devices/iopin.sym} 0 260 0 1 {name=p4 lab=VXNR sim_pinnumber=4}
C {devices/iopin.sym} 0 460 0 1 {name=p5 lab=VBPR sim_pinnumber=5}
C {devices/iopin.sym} 0 720 0 1 {name=p6 lab=VXPR sim_pinnumber=6}
C {devices/iopin.sym} 1300 100 0 0 {name=p7 lab=VBN sim_pinnumber=7}
C {devices/iopin.sym} 1300 360 0 0 {name=p8 lab=VXN sim_pinnumber=8}
C {devices/iopin.sym} 1300 560 0 0 {name=p9 lab=VBP sim_pinnumber=9}
C {devices/iopin.sym} 1300 820 0 0 {name=p10 lab=VXP sim_pinnumber=10}
C {devices/iopin.sym} 1300 920 0 0 {name=p11 lab=SOURCE0 sim_pinnumber=11}
C {devices/iopin.sym} 1300 1040 0 0 {name=p12 lab=SOURCE1 sim_pinnumber=12}
C {devices/iopin.sym} 1300 1160 0 0 {name=p13 lab=SOURCE2 sim_pinnumber=13}
C {devices/iopin.sym} 1300 1280 0 0 {name=p14 lab=SOURCE3 sim_pinnumber=14}
C {sg13g2_pr/rppd.sym} 720 70 0 1 {name=RBN
w=0.5u
l=38u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 330 0 1 {name=RCN
w=0.5u
l=38u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 530 0 1 {name=RBP
w=0.5u
l=38u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 790 0 1 {name=RCP
w=0.5u
l=38u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 150 0 0 {name=CBN
w=52u
l=52u
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 250 2 1 {name=CCN
w=37u
l=37u
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 610 0 0 {name=CBP
w=52u
l=52u
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 710 2 1 {name=CCP
w=37u
l=37u
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 950 0 1 {name=CS0
w=60u
l=60u
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 1070 0 1 {name=CS1
w=60u
l=60u
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 1190 0 1 {name=CS2
w=60u
l=60u
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 1310 0 1 {name=CS3
w=60u
l=60u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 780 960 0 0 {name=l1 sig_type=std_logic lab=VSS}
