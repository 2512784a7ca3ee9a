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
one finger of an output cascode} 680 250 0 0 0.3 0.3 {}
T {one finger of an output bottom
device} 1360 250 0 0 0.3 0.3 {}
T {Follower lifts DBN one Vgs above
VBNR, so the master cascode stays
saturated hot.} 2040 250 0 0 0.3 0.3 {}
T {0.5 pF makes DBN the dominant pole,
phase margin above 60 deg} 2720 250 0 0 0.3 0.3 {}
T {NMOS replica
sets VX near 4 UT plus 40 mV} 680 530 0 0 0.3 0.3 {}
T {added in the 100 uA range} 1360 530 0 0 0.3 0.3 {}
T {PMOS master
PMOS Vth leaves room for the plain
wide-swing master} 680 810 0 0 0.3 0.3 {}
T {PMOS replica
diode copy of one cascode finger at
its own density} 680 1090 0 0 0.3 0.3 {}
T {VX is the drop of the unit current
on rppd, a multiple of the
reference's
own n UT ln K, so it tracks
temperature and process as the Vdsat
does.} 1360 1090 0 0 0.3 0.3 {}
T {shorts XRP2 in the 100 uA range} 2720 1090 0 0 0.3 0.3 {}
N 540 30 540 60 {lab=RANGEB}
N 470 0 500 0 {lab=RANGE}
N 540 -60 540 -30 {lab=VDD}
N 540 0 620 0 {lab=VDD}
N 1220 -60 1220 -30 {lab=RANGEB}
N 1150 0 1180 0 {lab=RANGE}
N 1220 30 1220 60 {lab=VSS}
N 1220 0 1300 0 {lab=VSS}
N 540 220 540 250 {lab=DBN}
N 470 280 500 280 {lab=VCNR}
N 540 310 540 340 {lab=XNM}
N 540 280 620 280 {lab=VSS}
N 1220 220 1220 250 {lab=XNM}
N 1150 280 1180 280 {lab=VBNR}
N 1220 310 1220 340 {lab=VSS}
N 1220 280 1300 280 {lab=VSS}
N 1900 220 1900 250 {lab=VDD}
N 1830 280 1860 280 {lab=DBN}
N 1900 310 1900 340 {lab=VBNR}
N 1900 280 1980 280 {lab=VSS}
N 2560 220 2560 250 {lab=DBN}
N 2560 310 2560 340 {lab=VSS}
N 540 500 540 530 {lab=VCNR}
N 470 560 500 560 {lab=VCNR}
N 540 590 540 620 {lab=VSS}
N 540 560 620 560 {lab=VSS}
N 1220 500 1220 530 {lab=VCNR}
N 1150 560 1180 560 {lab=VCNR}
N 1220 590 1220 620 {lab=SN}
N 1220 560 1300 560 {lab=VSS}
N 1900 500 1900 530 {lab=SN}
N 1830 560 1860 560 {lab=RANGE}
N 1900 590 1900 620 {lab=VSS}
N 1900 560 1980 560 {lab=VSS}
N 540 870 540 900 {lab=VBPR}
N 470 840 500 840 {lab=VCPR}
N 540 780 540 810 {lab=XPM}
N 540 840 620 840 {lab=VDD}
N 1220 870 1220 900 {lab=XPM}
N 1150 840 1180 840 {lab=VBPR}
N 1220 780 1220 810 {lab=VDD}
N 1220 840 1300 840 {lab=VDD}
N 540 1150 540 1180 {lab=VCPR}
N 470 1120 500 1120 {lab=VCPR}
N 540 1060 540 1090 {lab=XPR}
N 540 1120 620 1120 {lab=VDD}
N 1200 1060 1200 1090 {lab=VDD}
N 1200 1150 1200 1180 {lab=XPA}
N 1880 1060 1880 1090 {lab=XPA}
N 1880 1150 1880 1180 {lab=XPR}
N 2580 1150 2580 1180 {lab=XPR}
N 2510 1120 2540 1120 {lab=RANGEB}
N 2580 1060 2580 1090 {lab=XPA}
N 2580 1120 2660 1120 {lab=VDD}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=MNC
l=3u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 220 0 0 {name=l9 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 470 280 0 0 {name=l10 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 540 340 0 0 {name=l11 sig_type=std_logic lab=XNM}
C {devices/lab_pin.sym} 620 280 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 280 0 0 {name=MNB
l=3u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l13 sig_type=std_logic lab=XNM}
C {devices/lab_pin.sym} 1150 280 0 0 {name=l14 sig_type=std_logic lab=VBNR}
C {devices/lab_pin.sym} 1220 340 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 280 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 280 0 0 {name=MNF
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1830 280 0 0 {name=l18 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 1900 340 0 0 {name=l19 sig_type=std_logic lab=VBNR}
C {devices/lab_pin.sym} 1980 280 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2560 280 0 0 {name=CD
w=18u
l=18u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 2560 220 0 0 {name=l21 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 2560 340 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=MNR
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 500 0 0 {name=l23 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 470 560 0 0 {name=l24 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 540 620 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 560 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=MNR2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l27 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 1150 560 0 0 {name=l28 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l29 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1300 560 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 560 0 0 {name=SN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 500 0 0 {name=l31 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1830 560 0 0 {name=l32 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 1900 620 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 560 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 840 0 0 {name=MPC
l=0.3u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 900 0 0 {name=l35 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 470 840 0 0 {name=l36 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 540 780 0 0 {name=l37 sig_type=std_logic lab=XPM}
C {devices/lab_pin.sym} 620 840 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 840 0 0 {name=MPB
l=0.5u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l39 sig_type=std_logic lab=XPM}
C {devices/lab_pin.sym} 1150 840 0 0 {name=l40 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 840 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=MPR
l=0.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1180 0 0 {name=l43 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 470 1120 0 0 {name=l44 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 540 1060 0 0 {name=l45 sig_type=std_logic lab=XPR}
C {devices/lab_pin.sym} 620 1120 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 1200 1120 0 0 {name=RP1
w=0.5u
l=26u
b=0
m=1
model=rppd
body=VDD
spiceprefix=X}
C {devices/lab_pin.sym} 1200 1060 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 1180 0 0 {name=l48 sig_type=std_logic lab=XPA}
C {sg13g2_pr/rppd.sym} 1880 1120 0 0 {name=RP2
w=0.5u
l=103u
b=0
m=1
model=rppd
body=VDD
spiceprefix=X}
C {devices/lab_pin.sym} 1880 1060 0 0 {name=l49 sig_type=std_logic lab=XPA}
C {devices/lab_pin.sym} 1880 1180 0 0 {name=l50 sig_type=std_logic lab=XPR}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1120 0 0 {name=SP
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 1180 0 0 {name=l51 sig_type=std_logic lab=XPR}
C {devices/lab_pin.sym} 2510 1120 0 0 {name=l52 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 2580 1060 0 0 {name=l53 sig_type=std_logic lab=XPA}
C {devices/lab_pin.sym} 2660 1120 0 1 {name=l54 sig_type=std_logic lab=VDD}
