v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/cir2sch.py from ex_names.cir. Do not edit by hand.} -120 -160 0 0 0.4 0.4 {}
T {to the SPICE ground node} 1240 -30 0 0 0.3 0.3 {}
N 540 -60 540 -30 {lab=A<1>}
N 470 0 500 0 {lab=B[2]}
N 540 30 540 60 {lab=C.d}
N 540 0 620 0 {lab=VSS}
N 1080 -60 1080 -30 {lab=E-f}
N 1080 30 1080 60 {lab=0}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=A<1> sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=B[2] sim_pinnumber=2}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=C.d sim_pinnumber=3}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=E-f sim_pinnumber=4}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l1 sig_type=std_logic lab=A<1>}
C {devices/lab_pin.sym} 470 0 0 0 {name=l2 sig_type=std_logic lab=B[2]}
C {devices/lab_pin.sym} 540 60 0 0 {name=l3 sig_type=std_logic lab=C.d}
C {devices/lab_pin.sym} 620 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R1
w=1u
l=2u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l5 sig_type=std_logic lab=E-f}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l6 sig_type=std_logic lab=0}
