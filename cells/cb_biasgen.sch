v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/cir2sch.py from cb_biasgen.cir. Do not edit by hand.} -120 -160 0 0 0.4 0.4 {}
T {range inverter for the PMOS replica
switch} 680 -30 0 0 0.3 0.3 {}
T {NMOS master
one finger of an output cascode} 680 210 0 0 0.3 0.3 {}
T {one finger of an output bottom
device} 1360 210 0 0 0.3 0.3 {}
T {Follower lifts DBN one Vgs above
VBNR, so the master cascode stays
saturated hot.} 2040 210 0 0 0.3 0.3 {}
T {0.5 pF makes DBN the dominant pole,
phase margin above 60 deg} 2720 210 0 0 0.3 0.3 {}
T {NMOS replica
sets VX near 4 UT plus 40 mV} 680 450 0 0 0.3 0.3 {}
T {added in the 100 uA range} 1360 450 0 0 0.3 0.3 {}
T {PMOS master
PMOS Vth leaves room for the plain
wide-swing master} 680 690 0 0 0.3 0.3 {}
T {PMOS replica} 680 930 0 0 0.3 0.3 {}
N 540 30 540 60 {lab=RANGEB}
N 470 0 500 0 {lab=RANGE}
N 540 -60 540 -30 {lab=VDD}
N 540 0 620 0 {lab=VDD}
N 1220 -60 1220 -30 {lab=RANGEB}
N 1150 0 1180 0 {lab=RANGE}
N 1220 30 1220 60 {lab=VSS}
N 1220 0 1300 0 {lab=VSS}
N 540 180 540 210 {lab=DBN}
N 470 240 500 240 {lab=VCNR}
N 540 270 540 300 {lab=XNM}
N 540 240 620 240 {lab=VSS}
N 1220 180 1220 210 {lab=XNM}
N 1150 240 1180 240 {lab=VBNR}
N 1220 270 1220 300 {lab=VSS}
N 1220 240 1300 240 {lab=VSS}
N 1900 180 1900 210 {lab=VDD}
N 1830 240 1860 240 {lab=DBN}
N 1900 270 1900 300 {lab=VBNR}
N 1900 240 1980 240 {lab=VSS}
N 2560 180 2560 210 {lab=DBN}
N 2560 270 2560 300 {lab=VSS}
N 540 420 540 450 {lab=VCNR}
N 470 480 500 480 {lab=VCNR}
N 540 510 540 540 {lab=VSS}
N 540 480 620 480 {lab=VSS}
N 1220 420 1220 450 {lab=VCNR}
N 1150 480 1180 480 {lab=VCNR}
N 1220 510 1220 540 {lab=SN}
N 1220 480 1300 480 {lab=VSS}
N 1900 420 1900 450 {lab=SN}
N 1830 480 1860 480 {lab=RANGE}
N 1900 510 1900 540 {lab=VSS}
N 1900 480 1980 480 {lab=VSS}
N 540 750 540 780 {lab=VBPR}
N 470 720 500 720 {lab=VCPR}
N 540 660 540 690 {lab=XPM}
N 540 720 620 720 {lab=VDD}
N 1220 750 1220 780 {lab=XPM}
N 1150 720 1180 720 {lab=VBPR}
N 1220 660 1220 690 {lab=VDD}
N 1220 720 1300 720 {lab=VDD}
N 540 990 540 1020 {lab=VCPR}
N 470 960 500 960 {lab=VCPR}
N 540 900 540 930 {lab=VDD}
N 540 960 620 960 {lab=VDD}
N 1220 990 1220 1020 {lab=VCPR}
N 1150 960 1180 960 {lab=VCPR}
N 1220 900 1220 930 {lab=SP}
N 1220 960 1300 960 {lab=VDD}
N 1900 990 1900 1020 {lab=SP}
N 1830 960 1860 960 {lab=RANGEB}
N 1900 900 1900 930 {lab=VDD}
N 1900 960 1980 960 {lab=VDD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=RANGE sim_pinnumber=3}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=DBN sim_pinnumber=4}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VCNR sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VBNR sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VBPR sim_pinnumber=7}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=VCPR sim_pinnumber=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 60 0 0 {name=l1 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 470 0 0 0 {name=l2 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l5 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1150 0 0 0 {name=l6 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MNC
l=2u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 180 0 0 {name=l9 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 470 240 0 0 {name=l10 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 540 300 0 0 {name=l11 sig_type=std_logic lab=XNM}
C {devices/lab_pin.sym} 620 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MNB
l=4u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l13 sig_type=std_logic lab=XNM}
C {devices/lab_pin.sym} 1150 240 0 0 {name=l14 sig_type=std_logic lab=VBNR}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 240 0 0 {name=MNF
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 180 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1830 240 0 0 {name=l18 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l19 sig_type=std_logic lab=VBNR}
C {devices/lab_pin.sym} 1980 240 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2560 240 0 0 {name=CD
w=18u
l=18u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 2560 180 0 0 {name=l21 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 2560 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MNR
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 420 0 0 {name=l23 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 470 480 0 0 {name=l24 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 540 540 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 480 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MNR2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l27 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 1150 480 0 0 {name=l28 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l29 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 480 0 0 {name=SN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l31 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1830 480 0 0 {name=l32 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 1900 540 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 480 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=MPC
l=0.3u
w=25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 780 0 0 {name=l35 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 470 720 0 0 {name=l36 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 540 660 0 0 {name=l37 sig_type=std_logic lab=XPM}
C {devices/lab_pin.sym} 620 720 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MPB
l=0.5u
w=25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l39 sig_type=std_logic lab=XPM}
C {devices/lab_pin.sym} 1150 720 0 0 {name=l40 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MPR
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1020 0 0 {name=l43 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 470 960 0 0 {name=l44 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 540 900 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 960 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MPR2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l47 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 1150 960 0 0 {name=l48 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l49 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 960 0 0 {name=SP
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 1020 0 0 {name=l51 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1830 960 0 0 {name=l52 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 960 0 1 {name=l54 sig_type=std_logic lab=VDD}
