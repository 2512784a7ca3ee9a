v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/cir2sch.py from cb_reference.cir. Do not edit by hand.} -120 -160 0 0 0.4 0.4 {}
T {PMOS mirror
five 2 uA units, long for low lambda} 680 -30 0 0 0.3 0.3 {}
T {five 2 uA units, diode} 1360 -30 0 0 0.3 0.3 {}
T {NMOS pair
0.5 uA/sq, moderate inversion} 680 210 0 0 0.3 0.3 {}
T {K = 8, weak inversion} 1360 210 0 0 0.3 0.3 {}
T {n UT ln 8 over 10 uA} 2040 210 0 0 0.3 0.3 {}
T {cascode
Hold N2 off the supply, because the
lv NMOS has a large DIBL.} 680 450 0 0 0.3 0.3 {}
T {cascode bias
one 2 uA unit} 680 690 0 0 0.3 0.3 {}
T {long diode, N2 near NREF} 1360 690 0 0 0.3 0.3 {}
T {start-up
weak pull-up, well under 1 uA} 680 930 0 0 0.3 0.3 {}
T {senses NREF, sinks far more than MS1
once on} 1360 930 0 0 0.3 0.3 {}
T {pulls PREF down while SU is high} 2040 930 0 0 0.3 0.3 {}
N 540 30 540 60 {lab=NREF}
N 470 0 500 0 {lab=PREF}
N 540 -60 540 -30 {lab=VDD}
N 540 0 620 0 {lab=VDD}
N 1220 30 1220 60 {lab=PREF}
N 1150 0 1180 0 {lab=PREF}
N 1220 -60 1220 -30 {lab=VDD}
N 1220 0 1300 0 {lab=VDD}
N 540 180 540 210 {lab=NREF}
N 470 240 500 240 {lab=NREF}
N 540 270 540 300 {lab=VSS}
N 540 240 620 240 {lab=VSS}
N 1220 180 1220 210 {lab=N2}
N 1150 240 1180 240 {lab=NREF}
N 1220 270 1220 300 {lab=RS}
N 1220 240 1300 240 {lab=VSS}
N 1880 180 1880 210 {lab=RS}
N 1880 270 1880 300 {lab=VSS}
N 540 420 540 450 {lab=PREF}
N 470 480 500 480 {lab=NCAS}
N 540 510 540 540 {lab=N2}
N 540 480 620 480 {lab=VSS}
N 540 750 540 780 {lab=NCAS}
N 470 720 500 720 {lab=PREF}
N 540 660 540 690 {lab=VDD}
N 540 720 620 720 {lab=VDD}
N 1220 660 1220 690 {lab=NCAS}
N 1150 720 1180 720 {lab=NCAS}
N 1220 750 1220 780 {lab=VSS}
N 1220 720 1300 720 {lab=VSS}
N 540 990 540 1020 {lab=SU}
N 470 960 500 960 {lab=VSS}
N 540 900 540 930 {lab=VDD}
N 540 960 620 960 {lab=VDD}
N 1220 900 1220 930 {lab=SU}
N 1150 960 1180 960 {lab=NREF}
N 1220 990 1220 1020 {lab=VSS}
N 1220 960 1300 960 {lab=VSS}
N 1900 900 1900 930 {lab=PREF}
N 1830 960 1860 960 {lab=SU}
N 1900 990 1900 1020 {lab=VSS}
N 1900 960 1980 960 {lab=VSS}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=PREF sim_pinnumber=3}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=NREF sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP1
l=8u
w=160u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 60 0 0 {name=l1 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 470 0 0 0 {name=l2 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2
l=8u
w=160u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l5 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1150 0 0 0 {name=l6 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MN1
l=2u
w=40u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 180 0 0 {name=l9 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 470 240 0 0 {name=l10 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 540 300 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MN2
l=2u
w=320u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l13 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1150 240 0 0 {name=l14 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l15 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1880 240 0 0 {name=R1
w=1u
l=27.7u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l17 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MN4
l=1u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 420 0 0 {name=l19 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 470 480 0 0 {name=l20 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 540 540 0 0 {name=l21 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 620 480 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=MP5
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 780 0 0 {name=l23 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 470 720 0 0 {name=l24 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 540 660 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 720 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MN5
l=10u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l27 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1150 720 0 0 {name=l28 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MS1
l=20u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1020 0 0 {name=l31 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 470 960 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 900 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 960 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MS2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l35 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1150 960 0 0 {name=l36 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 960 0 0 {name=MS3
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l39 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1830 960 0 0 {name=l40 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1900 1020 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 960 0 1 {name=l42 sig_type=std_logic lab=VSS}
