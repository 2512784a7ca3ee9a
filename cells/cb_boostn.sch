v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_boostn  booster for a sink cascode gate} -40 -120 0 0 0.5 0.5 {}
T {1 uA, tenth of reference} 400 45 0 0 0.25 0.25 {}
T {small W/L lifts TAIL} 10 180 0 0 0.25 0.25 {}
T {matched to M1} 520 180 0 0 0.25 0.25 {}
T {long L against DIBL} 10 385 0 0 0.25 0.25 {}
T {low Vdsat at 0.3 V} 510 385 0 0 0.25 0.25 {}
T {1 pF to cascode rail} 745 445 0 0 0.25 0.25 {}
T {1 pF holds TAIL
against VDD} 640 70 0 0 0.25 0.25 {}
N -40 -20 320 -20 {}
N 320 -20 320 30 {}
N 320 30 320 60 {}
N -40 60 280 60 {}
N 320 90 320 150 {}
N 200 150 320 150 {}
N 320 150 440 150 {}
N 200 150 200 190 {}
N 440 150 440 190 {}
N 200 190 200 220 {}
N 440 190 440 220 {}
N -40 220 160 220 {}
N 480 220 880 220 {}
N 200 250 200 320 {}
N 200 320 200 370 {}
N 200 320 320 320 {}
N 320 320 320 400 {}
N 240 400 320 400 {}
N 320 400 400 400 {}
N 200 400 200 430 {}
N 440 400 440 430 {}
N 200 430 200 520 {}
N 440 430 440 520 {}
N -40 520 200 520 {}
N 200 520 440 520 {}
N 440 520 720 520 {}
N 440 250 440 310 {}
N 440 310 440 370 {}
N 440 310 720 310 {}
N 720 310 720 370 {}
N 720 310 880 310 {}
N 720 430 720 520 {}
C {devices/iopin.sym} -40 -20 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -40 520 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -40 60 0 1 {name=p3 lab=PREF sim_pinnumber=3}
C {devices/iopin.sym} -40 220 0 1 {name=p4 lab=VREF sim_pinnumber=4}
C {devices/iopin.sym} 880 220 0 0 {name=p5 lab=VX sim_pinnumber=5}
C {devices/iopin.sym} 880 310 0 0 {name=p6 lab=GATE sim_pinnumber=6}
C {devices/lab_wire.sym} 290 150 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 290 320 0 0 {name=l2 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=MT
l=8u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 220 0 0 {name=M1
l=12u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 220 0 1 {name=M2
l=12u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 400 0 1 {name=M3
l=24u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M4
l=24u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 1 {name=CC
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
N 440 150 620 150 {}
N 620 150 620 120 {}
N 620 60 620 40 {}
C {sg13g2_pr/cap_cmim.sym} 620 90 0 0 {name=CT
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 620 40 0 0 {name=l3 sig_type=std_logic lab=VSS}
