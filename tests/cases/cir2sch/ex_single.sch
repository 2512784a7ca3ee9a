v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/cir2sch.py from ex_single.cir. Do not edit by hand.} -120 -160 0 0 0.4 0.4 {}
N 480 -60 480 -30 {lab=A}
N 480 30 480 60 {lab=B}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=A sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=B sim_pinnumber=2}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C9
w=5u
l=5u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 480 60 0 0 {name=l2 sig_type=std_logic lab=B}
