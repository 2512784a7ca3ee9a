v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/cir2sch.py from cb_filter.cir. Do not edit by hand.} -120 -160 0 0 0.4 0.4 {}
T {series resistors
20 kohm, pole near 2 MHz with the
line capacitors} 640 -30 0 0 0.3 0.3 {}
T {NMOS lines to VSS
4 pF, bottom-gate ripple under 0.8
mV} 640 210 0 0 0.3 0.3 {}
T {2 pF} 1280 210 0 0 0.3 0.3 {}
T {PMOS lines to VDD} 640 450 0 0 0.3 0.3 {}
T {source pins to VSS
2 pF, the cascode drain couples
about 0.2 pF to VDD} 640 690 0 0 0.3 0.3 {}
N 480 -60 480 -30 {lab=VBNR}
N 480 30 480 60 {lab=VBN}
N 1120 -60 1120 -30 {lab=VCNR}
N 1120 30 1120 60 {lab=VCN}
N 1760 -60 1760 -30 {lab=VBPR}
N 1760 30 1760 60 {lab=VBP}
N 2400 -60 2400 -30 {lab=VCPR}
N 2400 30 2400 60 {lab=VCP}
N 480 180 480 210 {lab=VBN}
N 480 270 480 300 {lab=VSS}
N 1120 180 1120 210 {lab=VCN}
N 1120 270 1120 300 {lab=VSS}
N 480 420 480 450 {lab=VBP}
N 480 510 480 540 {lab=VDD}
N 1120 420 1120 450 {lab=VCP}
N 1120 510 1120 540 {lab=VDD}
N 480 660 480 690 {lab=SOURCE0}
N 480 750 480 780 {lab=VSS}
N 1120 660 1120 690 {lab=SOURCE1}
N 1120 750 1120 780 {lab=VSS}
N 1760 660 1760 690 {lab=SOURCE2}
N 1760 750 1760 780 {lab=VSS}
N 2400 660 2400 690 {lab=SOURCE3}
N 2400 750 2400 780 {lab=VSS}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=VBNR sim_pinnumber=3}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=VCNR sim_pinnumber=4}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VBPR sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VCPR sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VBN sim_pinnumber=7}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=VCN sim_pinnumber=8}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=VBP sim_pinnumber=9}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=VCP sim_pinnumber=10}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=SOURCE0 sim_pinnumber=11}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=SOURCE1 sim_pinnumber=12}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=SOURCE2 sim_pinnumber=13}
C {devices/iopin.sym} 0 520 0 0 {name=p14 lab=SOURCE3 sim_pinnumber=14}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RBN
w=0.5u
l=38u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l1 sig_type=std_logic lab=VBNR}
C {devices/lab_pin.sym} 480 60 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=RCN
w=0.5u
l=38u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l3 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l4 sig_type=std_logic lab=VCN}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=RBP
w=0.5u
l=38u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {devices/lab_pin.sym} 1760 -60 0 0 {name=l5 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1760 60 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RCP
w=0.5u
l=38u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {devices/lab_pin.sym} 2400 -60 0 0 {name=l7 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 2400 60 0 0 {name=l8 sig_type=std_logic lab=VCP}
C {sg13g2_pr/cap_cmim.sym} 480 240 0 0 {name=CBN
w=52u
l=52u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 480 180 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 480 300 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1120 240 0 0 {name=CCN
w=37u
l=37u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l11 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 480 0 0 {name=CBP
w=52u
l=52u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 480 420 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 540 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1120 480 0 0 {name=CCP
w=37u
l=37u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l15 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1120 540 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 480 720 0 0 {name=CS0
w=36u
l=36u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 480 660 0 0 {name=l17 sig_type=std_logic lab=SOURCE0}
C {devices/lab_pin.sym} 480 780 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1120 720 0 0 {name=CS1
w=36u
l=36u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l19 sig_type=std_logic lab=SOURCE1}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1760 720 0 0 {name=CS2
w=36u
l=36u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1760 660 0 0 {name=l21 sig_type=std_logic lab=SOURCE2}
C {devices/lab_pin.sym} 1760 780 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 720 0 0 {name=CS3
w=36u
l=36u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 2400 660 0 0 {name=l23 sig_type=std_logic lab=SOURCE3}
C {devices/lab_pin.sym} 2400 780 0 0 {name=l24 sig_type=std_logic lab=VSS}
