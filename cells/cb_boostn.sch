v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_boostn  booster for a sink cascode gate} -40 -120 0 0 0.5 0.5 {}
T {Devices longer than 10u are drawn as series stacks of equal parts because the lv models stop at L = 10u.} -40 -75 0 0 0.25 0.25 {}
T {1 uA, tenth of reference} 500 45 0 0 0.25 0.25 {}
T {small W/L lifts TAIL
2 x 10u stack} 0 255 0 0 0.25 0.25 {}
T {matched to M1A, M1B
2 x 10u stack} 720 255 0 0 0.25 0.25 {}
T {long L against DIBL
3 x 8u stack} -20 565 0 0 0.25 0.25 {}
T {low Vdsat at 0.3 V
3 x 8u stack} 730 565 0 0 0.25 0.25 {}
T {1 pF to cascode rail} 925 525 0 0 0.25 0.25 {}
T {1 pF to VSS keeps VDD
off TAIL} 990 70 0 0 0.25 0.25 {}
N -40 -20 380 -20 {}
N 380 -20 380 30 {}
N 380 30 380 60 {}
N -40 60 340 60 {}
N 380 90 380 150 {}
N 280 150 380 150 {}
N 380 150 440 150 {}
N 440 150 600 150 {}
N 600 150 900 150 {}
N 900 150 900 120 {}
N 900 60 900 40 {}
N 440 150 440 320 {}
N 280 320 440 320 {}
N 440 320 600 320 {}
N 280 150 280 190 {}
N 280 190 280 220 {}
N 280 250 280 290 {}
N 280 350 280 400 {}
N 280 400 280 450 {}
N -40 220 200 220 {}
N 200 220 240 220 {}
N 200 220 200 320 {}
N 200 320 240 320 {}
N 600 150 600 190 {}
N 600 190 600 220 {}
N 600 250 600 290 {}
N 600 350 600 400 {}
N 600 400 600 450 {}
N 640 220 680 220 {}
N 680 220 1240 220 {}
N 680 220 680 320 {}
N 640 320 680 320 {}
N 600 400 900 400 {}
N 900 400 1240 400 {}
N 900 400 900 450 {}
N 900 510 900 780 {}
N 280 400 360 400 {}
N 360 400 520 400 {}
N 360 400 360 480 {}
N 320 480 360 480 {}
N 360 480 360 580 {}
N 320 580 360 580 {}
N 360 580 360 680 {}
N 320 680 360 680 {}
N 520 400 520 480 {}
N 520 480 560 480 {}
N 520 480 520 580 {}
N 520 580 560 580 {}
N 520 580 520 680 {}
N 520 680 560 680 {}
N 280 510 280 550 {}
N 280 610 280 650 {}
N 280 680 280 710 {}
N 280 710 280 780 {}
N 180 480 280 480 {}
N 180 480 180 580 {}
N 180 580 280 580 {}
N 180 580 180 780 {}
N 600 510 600 550 {}
N 600 610 600 650 {}
N 600 680 600 710 {}
N 600 710 600 780 {}
N 600 480 700 480 {}
N 700 480 700 580 {}
N 600 580 700 580 {}
N 700 580 700 780 {}
N -40 780 180 780 {}
N 180 780 280 780 {}
N 280 780 600 780 {}
N 600 780 700 780 {}
N 700 780 900 780 {}
C {devices/iopin.sym} -40 -20 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -40 780 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -40 60 0 1 {name=p3 lab=PREF sim_pinnumber=3}
C {devices/iopin.sym} -40 220 0 1 {name=p4 lab=VREF sim_pinnumber=4}
C {devices/iopin.sym} 1240 220 0 0 {name=p5 lab=VX sim_pinnumber=5}
C {devices/iopin.sym} 1240 400 0 0 {name=p6 lab=GATE sim_pinnumber=6}
C {devices/lab_wire.sym} 340 150 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 330 400 0 0 {name=l2 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 280 280 0 0 {name=l4 sig_type=std_logic lab=N1A}
C {devices/lab_wire.sym} 600 280 0 0 {name=l5 sig_type=std_logic lab=X2A}
C {devices/lab_wire.sym} 280 540 0 0 {name=l6 sig_type=std_logic lab=N3A}
C {devices/lab_wire.sym} 280 640 0 0 {name=l7 sig_type=std_logic lab=N3B}
C {devices/lab_wire.sym} 600 540 0 0 {name=l8 sig_type=std_logic lab=N4A}
C {devices/lab_wire.sym} 600 640 0 0 {name=l9 sig_type=std_logic lab=N4B}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 60 0 0 {name=MT
l=8u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M1A
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 320 0 0 {name=M1B
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 220 0 1 {name=M2A
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 320 0 1 {name=M2B
l=10u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 1 {name=M3A
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 580 0 1 {name=M3B
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 1 {name=M3C
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 480 0 0 {name=M4A
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 580 0 0 {name=M4B
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 680 0 0 {name=M4C
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 480 0 1 {name=CC
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 90 0 0 {name=CT
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 40 0 0 {name=l3 sig_type=std_logic lab=VSS}
