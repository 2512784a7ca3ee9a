v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/cir2sch.py from ex_mirror.cir. Do not edit by hand.} -120 -160 0 0 0.4 0.4 {}
T {mirror pair
diode, long for low lambda} 640 -30 0 0 0.3 0.3 {}
T {degeneration, 260 ohm/sq} 640 210 0 0 0.3 0.3 {}
N 500 -60 500 -30 {lab=IN}
N 430 0 460 0 {lab=IN}
N 500 30 500 60 {lab=VSS}
N 500 0 580 0 {lab=VSS}
N 1060 -60 1060 -30 {lab=OUT}
N 990 0 1020 0 {lab=IN}
N 1060 30 1060 60 {lab=VSS}
N 1060 0 1140 0 {lab=VSS}
N 480 180 480 210 {lab=a}
N 480 270 480 300 {lab=b}
N 1040 180 1040 210 {lab=OUT}
N 1040 270 1040 300 {lab=VSS}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=IN sim_pinnumber=3}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=OUT sim_pinnumber=4}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=RANGE sim_pinnumber=5}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M1
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 430 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 500 60 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M2
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 990 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1060 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 480 240 0 0 {name=R1
w=1u
l=20u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {devices/lab_pin.sym} 480 180 0 0 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 480 300 0 0 {name=l10 sig_type=std_logic lab=b}
C {sg13g2_pr/cap_cmim.sym} 1040 240 0 0 {name=C1
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1040 180 0 0 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
