v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_boostp  folded booster for a source cascode gate} -40 -130 0 0 0.5 0.5 {}
T {Devices longer than 10u are drawn as series stacks of equal parts because the lv models stop at L = 10u.} -40 -85 0 0 0.25 0.25 {}
T {0.5 uA, twice half tail} -40 45 0 0 0.25 0.25 {}
T {matched to MS1} 500 45 0 0 0.25 0.25 {}
T {W/L of 1/16 lifts TAIL,
so the fold keeps headroom
with VX at VDD on wake} -30 170 0 0 0.25 0.25 {}
T {matched to M1} 490 165 0 0 0.25 0.25 {}
T {0.5 uA, quarter bank unit} 370 345 0 0 0.25 0.25 {}
T {common gate on TAIL} 770 160 0 0 0.25 0.25 {}
T {self-biased fold} 980 130 0 0 0.25 0.25 {}
T {long L sets gain
2 x 8u stack} 470 425 0 0 0.25 0.25 {}
T {matched to M3A, M3B
2 x 8u stack} 1090 425 0 0 0.25 0.25 {}
T {1 pF to cascode rail} 1220 262 0 0 0.25 0.25 {}
N -40 -20 160 -20 {}
N 160 -20 440 -20 {}
N 440 -20 1200 -20 {}
N 160 -20 160 30 {}
N 160 30 160 60 {}
N 440 -20 440 30 {}
N 440 30 440 60 {}
N 200 60 300 60 {}
N 300 60 400 60 {}
N 300 20 300 60 {}
N 160 90 160 140 {}
N 160 140 160 190 {}
N 160 140 720 140 {}
N 720 140 720 170 {}
N 440 90 440 110 {}
N 440 110 440 190 {}
N 440 110 960 110 {}
N 960 110 960 170 {}
N 160 220 230 220 {}
N 440 220 370 220 {}
N -40 220 120 220 {}
N 480 220 530 220 {}
N 160 250 160 290 {}
N 440 250 440 290 {}
N 160 290 300 290 {}
N 300 290 440 290 {}
N 440 290 840 290 {}
N 300 290 300 330 {}
N 300 360 300 390 {}
N -40 360 260 360 {}
N 760 200 840 200 {}
N 840 200 920 200 {}
N 840 200 840 290 {}
N 720 200 640 200 {}
N 960 200 1040 200 {}
N 720 230 720 330 {}
N 720 330 720 370 {}
N 960 230 960 310 {}
N 960 310 960 370 {}
N 960 310 1200 310 {}
N 1200 310 1300 310 {}
N 1200 280 1200 310 {}
N 1200 220 1200 -20 {}
N -40 580 300 580 {}
N 300 580 620 580 {}
N 620 580 720 580 {}
N 720 580 960 580 {}
N 960 580 1060 580 {}
N 300 390 300 580 {}
N 720 330 800 330 {}
N 800 330 880 330 {}
N 800 330 800 400 {}
N 760 400 800 400 {}
N 800 400 800 500 {}
N 760 500 800 500 {}
N 880 330 880 400 {}
N 880 400 920 400 {}
N 880 400 880 500 {}
N 880 500 920 500 {}
N 720 430 720 470 {}
N 720 500 720 530 {}
N 720 530 720 580 {}
N 620 400 720 400 {}
N 620 400 620 580 {}
N 960 430 960 470 {}
N 960 500 960 530 {}
N 960 530 960 580 {}
N 960 400 1060 400 {}
N 1060 400 1060 580 {}
C {devices/iopin.sym} -40 -20 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -40 580 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 60 0 1 {name=MS1
l=8u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 60 0 0 {name=MS2
l=8u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/iopin.sym} 300 20 0 0 {name=p3 lab=PREF sim_pinnumber=3}
C {devices/lab_wire.sym} 630 140 0 0 {name=l1 sig_type=std_logic lab=F1}
C {devices/lab_wire.sym} 870 110 0 0 {name=l2 sig_type=std_logic lab=F2}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 220 0 0 {name=M1
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 1 {name=M2
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 230 220 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 220 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -40 220 0 1 {name=p5 lab=VREF sim_pinnumber=5}
C {devices/iopin.sym} 530 220 0 0 {name=p6 lab=VX sim_pinnumber=6}
C {devices/lab_wire.sym} 240 290 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 360 0 0 {name=MT
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/iopin.sym} -40 360 0 1 {name=p4 lab=NREF sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 1 {name=MC1
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 200 0 0 {name=MC2
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 640 200 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 780 330 0 0 {name=l8 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 400 0 1 {name=M3A
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 500 0 1 {name=M3B
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 400 0 0 {name=M4A
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 500 0 0 {name=M4B
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/iopin.sym} 1300 310 0 0 {name=p7 lab=GATE sim_pinnumber=7}
C {sg13g2_pr/cap_cmim.sym} 1200 250 2 0 {name=CC
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {devices/lab_wire.sym} 720 460 0 0 {name=l9 sig_type=std_logic lab=N3A}
C {devices/lab_wire.sym} 960 460 0 0 {name=l10 sig_type=std_logic lab=N4A}
