v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_reference  constant-gm reference with start-up} 0 -140 0 0 0.5 0.5 {}
T {cascode bias
one 2 uA unit} 20 100 0 0 0.25 0.25 {}
T {long diode
N2 near NREF} 210 480 0 0 0.25 0.25 {}
T {diode, five units
long for low lambda} 510 -10 0 0 0.25 0.25 {}
T {Holds N2 off the supply,
because the lv NMOS
has a large DIBL.} 550 190 0 0 0.25 0.25 {}
T {K = 8
weak inversion} 220 340 0 0 0.25 0.25 {}
T {n UT ln 8
over 10 uA} 220 410 0 0 0.25 0.25 {}
T {five units} 810 20 0 0 0.25 0.25 {}
T {Cascodes MP1, because
its drain would
follow VDD.} 820 170 0 0 0.25 0.25 {}
T {0.5 uA/sq
moderate inversion} 810 330 0 0 0.25 0.25 {}
T {cascode bias
16 times the
unit density} 1110 40 0 0 0.25 0.25 {}
T {weak pull-up well under 1 uA,
no current while PD is high,
2 x 10u stack} 1410 40 0 0 0.25 0.25 {}
T {senses NREF} 1410 330 0 0 0.25 0.25 {}
T {pulls PREF down
while SU is high} 1530 570 0 0 0.25 0.25 {}
T {PCAS has no bias
while NREF is low,
so it is pulled
down too.} 1730 570 0 0 0.25 0.25 {}
T {PDB for the PREF clamp,
minimum size, long PMOS
against leakage} 380 690 0 0 0.25 0.25 {}
T {holds SU low while
PD is high, so the
start-up stays idle,
shortest L leaks least} 1660 250 0 0 0.25 0.25 {}
T {holds PREF at VDD while
PD is high, W/L 4 against
the leakage of MN4 and MN2,
3 nA off at ff_hot} 1890 20 0 0 0.25 0.25 {}
T {holds NREF at VSS
while PD is high,
shortest L leaks least} 1890 290 0 0 0.25 0.25 {}
N -40 -20 120 -20 {}
N 120 -20 420 -20 {}
N 420 -20 720 -20 {}
N 720 -20 1020 -20 {}
N 1020 -20 1320 -20 {}
N 1320 -20 1820 -20 {}
N -40 640 120 640 {}
N 120 640 420 640 {}
N 420 640 720 640 {}
N 720 640 1020 640 {}
N 1020 640 1320 640 {}
N 1320 640 1520 640 {}
N 1520 640 1720 640 {}
N 120 60 120 30 {}
N 120 30 120 -20 {}
N 160 60 180 60 {}
N 120 90 120 200 {}
N 120 200 120 440 {}
N 120 440 120 470 {}
N 120 500 120 530 {}
N 80 500 80 440 {}
N 80 440 120 440 {}
N 120 530 120 640 {}
N 120 200 280 200 {}
N 280 200 380 200 {}
N 420 60 420 30 {}
N 420 30 420 -20 {}
N 420 90 420 130 {}
N 420 130 420 170 {}
N 460 60 520 60 {}
N 520 60 680 60 {}
N 520 60 520 130 {}
N 520 130 420 130 {}
N 420 200 500 200 {}
N 420 230 420 260 {}
N 420 260 420 290 {}
N 420 320 340 320 {}
N 420 350 420 370 {}
N 420 370 420 390 {}
N 420 450 420 640 {}
N 720 60 720 30 {}
N 720 30 720 -20 {}
N 720 90 720 110 {}
N 720 110 720 130 {}
N 720 110 870 110 {}
N 720 160 800 160 {}
N 680 160 660 160 {}
N 720 190 720 250 {}
N 720 250 720 290 {}
N 720 320 720 350 {}
N 720 350 720 640 {}
N 460 320 640 320 {}
N 640 320 680 320 {}
N 640 320 640 250 {}
N 640 250 720 250 {}
N 1020 60 1020 30 {}
N 1020 30 1020 -20 {}
N 1060 60 1080 60 {}
N 1080 60 1080 120 {}
N 1080 120 1020 120 {}
N 1020 90 1020 120 {}
N 1020 120 1020 200 {}
N 1020 200 1020 290 {}
N 1020 320 1020 350 {}
N 1020 350 1020 640 {}
N 980 320 960 320 {}
N 1320 60 1320 30 {}
N 1320 30 1320 -20 {}
N 1280 60 1260 60 {}
N 1320 90 1320 120 {}
N 1320 180 1320 200 {}
N 1320 150 1360 150 {}
N 1260 60 1260 150 {}
N 1260 150 1280 150 {}
N 1320 200 1320 290 {}
N 1320 320 1320 350 {}
N 1320 350 1320 640 {}
N 1280 320 1260 320 {}
N 1320 200 1440 200 {}
N 1440 200 1440 460 {}
N 1440 460 1480 460 {}
N 1440 460 1440 560 {}
N 1440 560 1640 560 {}
N 1640 560 1640 460 {}
N 1640 460 1680 460 {}
N 1520 460 1520 490 {}
N 1520 490 1520 640 {}
N 1520 430 1520 400 {}
N 1720 460 1720 490 {}
N 1720 490 1720 640 {}
N 1720 430 1720 400 {}
N 1440 200 1580 200 {}
N 1580 200 1580 260 {}
N 1580 290 1580 320 {}
N 1580 320 1580 340 {}
N 1540 290 1500 290 {}
N 1820 -20 1820 30 {}
N 1820 60 1820 30 {}
N 1820 90 1820 130 {}
N 1820 130 2080 130 {}
N 1780 60 1760 60 {}
N 1820 290 1820 250 {}
N 1820 250 2080 250 {}
N 1820 320 1820 350 {}
N 1820 350 1820 380 {}
N 1780 320 1760 320 {}
N -40 740 200 740 {}
N 200 720 220 720 {}
N 200 720 200 740 {}
N 200 740 200 810 {}
N 200 810 220 810 {}
N 260 720 260 690 {}
N 260 750 260 765 {}
N 260 765 260 780 {}
N 260 765 340 765 {}
N 260 810 260 840 {}
C {devices/iopin.sym} -40 -20 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -40 640 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 2080 130 0 0 {name=p3 lab=PREF sim_pinnumber=4}
C {devices/iopin.sym} 2080 250 0 0 {name=p4 lab=NREF sim_pinnumber=5}
C {devices/iopin.sym} -40 740 0 1 {name=p5 lab=PD sim_pinnumber=3}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 60 0 1 {name=MP5
l=8u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MN5
l=10u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 60 0 1 {name=MP2
l=8u
w=160u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN4
l=1u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 1 {name=MN2
l=2u
w=320u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 420 420 0 0 {name=R1
w=1u
l=27.7u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=MP1
l=8u
w=160u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 160 0 0 {name=MP3
l=0.3u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MN1
l=2u
w=40u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 1 {name=MP6
l=8u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MN6
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 60 0 0 {name=MS1A
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=MS1B
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=MS2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 460 0 0 {name=MS3
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 460 0 0 {name=MS4
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 180 60 0 1 {name=l0 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 280 200 0 0 {name=l1 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 520 130 0 1 {name=l2 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 500 200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 260 0 0 {name=l4 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 340 320 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 370 0 0 {name=l6 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 870 110 0 1 {name=l7 sig_type=std_logic lab=NP1}
C {devices/lab_pin.sym} 800 160 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 160 0 0 {name=l9 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 640 250 0 0 {name=l10 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l11 sig_type=std_logic lab=PCAS}
C {devices/lab_pin.sym} 960 320 0 0 {name=l12 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l13 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l14 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1260 320 0 0 {name=l15 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l16 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l17 sig_type=std_logic lab=PCAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 290 0 0 {name=MCS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 60 0 0 {name=MCP
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MCN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 720 0 0 {name=MI1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 810 0 0 {name=MI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 1320 105 0 0 {name=l27 sig_type=std_logic lab=SUA}
C {devices/lab_pin.sym} 1360 150 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l19 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 60 0 0 {name=l21 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1760 320 0 0 {name=l22 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 690 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 840 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 765 0 1 {name=l26 sig_type=std_logic lab=PDB}
