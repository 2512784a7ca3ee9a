v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/cir2sch.py from cb_bank.cir. Do not edit by hand.} -120 -160 0 0 0.4 0.4 {}
T {range buffer
RANGE sees one inverter} 680 -30 0 0 0.3 0.3 {}
T {cascode bias for the NMOS units
one 2 uA unit into a long diode} 680 210 0 0 0.3 0.3 {}
T {PMOS units into the NMOS master
2 uA each, copies of the reference
PMOS} 680 450 0 0 0.3 0.3 {}
T {always on, matches the switched
units} 680 690 0 0 0.3 0.3 {}
T {PMOS units into the NMOS replica} 680 930 0 0 0.3 0.3 {}
T {NMOS units out of the PMOS master
2 uA each, copies of the reference
NMOS, cascoded against DIBL} 680 1410 0 0 0.3 0.3 {}
T {NMOS units out of the PMOS replica} 680 2130 0 0 0.3 0.3 {}
T {NMOS follower bias} 680 2850 0 0 0.3 0.3 {}
N 540 30 540 60 {lab=RANGEB}
N 470 0 500 0 {lab=RANGE}
N 540 -60 540 -30 {lab=VDD}
N 540 0 620 0 {lab=VDD}
N 1220 -60 1220 -30 {lab=RANGEB}
N 1150 0 1180 0 {lab=RANGE}
N 1220 30 1220 60 {lab=VSS}
N 1220 0 1300 0 {lab=VSS}
N 1900 30 1900 60 {lab=RANGEP}
N 1830 0 1860 0 {lab=RANGEB}
N 1900 -60 1900 -30 {lab=VDD}
N 1900 0 1980 0 {lab=VDD}
N 2580 -60 2580 -30 {lab=RANGEP}
N 2510 0 2540 0 {lab=RANGEB}
N 2580 30 2580 60 {lab=VSS}
N 2580 0 2660 0 {lab=VSS}
N 540 270 540 300 {lab=NCAS}
N 470 240 500 240 {lab=PREF}
N 540 180 540 210 {lab=VDD}
N 540 240 620 240 {lab=VDD}
N 1220 180 1220 210 {lab=NCAS}
N 1150 240 1180 240 {lab=NCAS}
N 1220 270 1220 300 {lab=VSS}
N 1220 240 1300 240 {lab=VSS}
N 540 510 540 540 {lab=PA0}
N 470 480 500 480 {lab=PREF}
N 540 420 540 450 {lab=VDD}
N 540 480 620 480 {lab=VDD}
N 1220 510 1220 540 {lab=PA1}
N 1150 480 1180 480 {lab=PREF}
N 1220 420 1220 450 {lab=VDD}
N 1220 480 1300 480 {lab=VDD}
N 1900 510 1900 540 {lab=PA2}
N 1830 480 1860 480 {lab=PREF}
N 1900 420 1900 450 {lab=VDD}
N 1900 480 1980 480 {lab=VDD}
N 2580 510 2580 540 {lab=PA3}
N 2510 480 2540 480 {lab=PREF}
N 2580 420 2580 450 {lab=VDD}
N 2580 480 2660 480 {lab=VDD}
N 3260 510 3260 540 {lab=PA4}
N 3190 480 3220 480 {lab=PREF}
N 3260 420 3260 450 {lab=VDD}
N 3260 480 3340 480 {lab=VDD}
N 540 750 540 780 {lab=DBN}
N 470 720 500 720 {lab=VSS}
N 540 660 540 690 {lab=PA0}
N 540 720 620 720 {lab=VDD}
N 1220 750 1220 780 {lab=DBN}
N 1150 720 1180 720 {lab=RANGEB}
N 1220 660 1220 690 {lab=PA1}
N 1220 720 1300 720 {lab=VDD}
N 1900 750 1900 780 {lab=DBN}
N 1830 720 1860 720 {lab=RANGEB}
N 1900 660 1900 690 {lab=PA2}
N 1900 720 1980 720 {lab=VDD}
N 2580 750 2580 780 {lab=DBN}
N 2510 720 2540 720 {lab=RANGEB}
N 2580 660 2580 690 {lab=PA3}
N 2580 720 2660 720 {lab=VDD}
N 3260 750 3260 780 {lab=DBN}
N 3190 720 3220 720 {lab=RANGEB}
N 3260 660 3260 690 {lab=PA4}
N 3260 720 3340 720 {lab=VDD}
N 540 990 540 1020 {lab=PB0}
N 470 960 500 960 {lab=PREF}
N 540 900 540 930 {lab=VDD}
N 540 960 620 960 {lab=VDD}
N 1220 990 1220 1020 {lab=PB1}
N 1150 960 1180 960 {lab=PREF}
N 1220 900 1220 930 {lab=VDD}
N 1220 960 1300 960 {lab=VDD}
N 1900 990 1900 1020 {lab=PB2}
N 1830 960 1860 960 {lab=PREF}
N 1900 900 1900 930 {lab=VDD}
N 1900 960 1980 960 {lab=VDD}
N 2580 990 2580 1020 {lab=PB3}
N 2510 960 2540 960 {lab=PREF}
N 2580 900 2580 930 {lab=VDD}
N 2580 960 2660 960 {lab=VDD}
N 3260 990 3260 1020 {lab=PB4}
N 3190 960 3220 960 {lab=PREF}
N 3260 900 3260 930 {lab=VDD}
N 3260 960 3340 960 {lab=VDD}
N 540 1230 540 1260 {lab=VCNR}
N 470 1200 500 1200 {lab=VSS}
N 540 1140 540 1170 {lab=PB0}
N 540 1200 620 1200 {lab=VDD}
N 1220 1230 1220 1260 {lab=VCNR}
N 1150 1200 1180 1200 {lab=RANGEB}
N 1220 1140 1220 1170 {lab=PB1}
N 1220 1200 1300 1200 {lab=VDD}
N 1900 1230 1900 1260 {lab=VCNR}
N 1830 1200 1860 1200 {lab=RANGEB}
N 1900 1140 1900 1170 {lab=PB2}
N 1900 1200 1980 1200 {lab=VDD}
N 2580 1230 2580 1260 {lab=VCNR}
N 2510 1200 2540 1200 {lab=RANGEB}
N 2580 1140 2580 1170 {lab=PB3}
N 2580 1200 2660 1200 {lab=VDD}
N 3260 1230 3260 1260 {lab=VCNR}
N 3190 1200 3220 1200 {lab=RANGEB}
N 3260 1140 3260 1170 {lab=PB4}
N 3260 1200 3340 1200 {lab=VDD}
N 540 1380 540 1410 {lab=NA0}
N 470 1440 500 1440 {lab=NREF}
N 540 1470 540 1500 {lab=VSS}
N 540 1440 620 1440 {lab=VSS}
N 1220 1380 1220 1410 {lab=NA1}
N 1150 1440 1180 1440 {lab=NREF}
N 1220 1470 1220 1500 {lab=VSS}
N 1220 1440 1300 1440 {lab=VSS}
N 1900 1380 1900 1410 {lab=NA2}
N 1830 1440 1860 1440 {lab=NREF}
N 1900 1470 1900 1500 {lab=VSS}
N 1900 1440 1980 1440 {lab=VSS}
N 2580 1380 2580 1410 {lab=NA3}
N 2510 1440 2540 1440 {lab=NREF}
N 2580 1470 2580 1500 {lab=VSS}
N 2580 1440 2660 1440 {lab=VSS}
N 3260 1380 3260 1410 {lab=NA4}
N 3190 1440 3220 1440 {lab=NREF}
N 3260 1470 3260 1500 {lab=VSS}
N 3260 1440 3340 1440 {lab=VSS}
N 540 1620 540 1650 {lab=NAC0}
N 470 1680 500 1680 {lab=NCAS}
N 540 1710 540 1740 {lab=NA0}
N 540 1680 620 1680 {lab=VSS}
N 1220 1620 1220 1650 {lab=NAC1}
N 1150 1680 1180 1680 {lab=NCAS}
N 1220 1710 1220 1740 {lab=NA1}
N 1220 1680 1300 1680 {lab=VSS}
N 1900 1620 1900 1650 {lab=NAC2}
N 1830 1680 1860 1680 {lab=NCAS}
N 1900 1710 1900 1740 {lab=NA2}
N 1900 1680 1980 1680 {lab=VSS}
N 2580 1620 2580 1650 {lab=NAC3}
N 2510 1680 2540 1680 {lab=NCAS}
N 2580 1710 2580 1740 {lab=NA3}
N 2580 1680 2660 1680 {lab=VSS}
N 3260 1620 3260 1650 {lab=NAC4}
N 3190 1680 3220 1680 {lab=NCAS}
N 3260 1710 3260 1740 {lab=NA4}
N 3260 1680 3340 1680 {lab=VSS}
N 540 1860 540 1890 {lab=VBPR}
N 470 1920 500 1920 {lab=VDD}
N 540 1950 540 1980 {lab=NAC0}
N 540 1920 620 1920 {lab=VSS}
N 1220 1860 1220 1890 {lab=VBPR}
N 1150 1920 1180 1920 {lab=RANGEP}
N 1220 1950 1220 1980 {lab=NAC1}
N 1220 1920 1300 1920 {lab=VSS}
N 1900 1860 1900 1890 {lab=VBPR}
N 1830 1920 1860 1920 {lab=RANGEP}
N 1900 1950 1900 1980 {lab=NAC2}
N 1900 1920 1980 1920 {lab=VSS}
N 2580 1860 2580 1890 {lab=VBPR}
N 2510 1920 2540 1920 {lab=RANGEP}
N 2580 1950 2580 1980 {lab=NAC3}
N 2580 1920 2660 1920 {lab=VSS}
N 3260 1860 3260 1890 {lab=VBPR}
N 3190 1920 3220 1920 {lab=RANGEP}
N 3260 1950 3260 1980 {lab=NAC4}
N 3260 1920 3340 1920 {lab=VSS}
N 540 2100 540 2130 {lab=NB0}
N 470 2160 500 2160 {lab=NREF}
N 540 2190 540 2220 {lab=VSS}
N 540 2160 620 2160 {lab=VSS}
N 1220 2100 1220 2130 {lab=NB1}
N 1150 2160 1180 2160 {lab=NREF}
N 1220 2190 1220 2220 {lab=VSS}
N 1220 2160 1300 2160 {lab=VSS}
N 1900 2100 1900 2130 {lab=NB2}
N 1830 2160 1860 2160 {lab=NREF}
N 1900 2190 1900 2220 {lab=VSS}
N 1900 2160 1980 2160 {lab=VSS}
N 2580 2100 2580 2130 {lab=NB3}
N 2510 2160 2540 2160 {lab=NREF}
N 2580 2190 2580 2220 {lab=VSS}
N 2580 2160 2660 2160 {lab=VSS}
N 3260 2100 3260 2130 {lab=NB4}
N 3190 2160 3220 2160 {lab=NREF}
N 3260 2190 3260 2220 {lab=VSS}
N 3260 2160 3340 2160 {lab=VSS}
N 540 2340 540 2370 {lab=NBC0}
N 470 2400 500 2400 {lab=NCAS}
N 540 2430 540 2460 {lab=NB0}
N 540 2400 620 2400 {lab=VSS}
N 1220 2340 1220 2370 {lab=NBC1}
N 1150 2400 1180 2400 {lab=NCAS}
N 1220 2430 1220 2460 {lab=NB1}
N 1220 2400 1300 2400 {lab=VSS}
N 1900 2340 1900 2370 {lab=NBC2}
N 1830 2400 1860 2400 {lab=NCAS}
N 1900 2430 1900 2460 {lab=NB2}
N 1900 2400 1980 2400 {lab=VSS}
N 2580 2340 2580 2370 {lab=NBC3}
N 2510 2400 2540 2400 {lab=NCAS}
N 2580 2430 2580 2460 {lab=NB3}
N 2580 2400 2660 2400 {lab=VSS}
N 3260 2340 3260 2370 {lab=NBC4}
N 3190 2400 3220 2400 {lab=NCAS}
N 3260 2430 3260 2460 {lab=NB4}
N 3260 2400 3340 2400 {lab=VSS}
N 540 2580 540 2610 {lab=VCPR}
N 470 2640 500 2640 {lab=VDD}
N 540 2670 540 2700 {lab=NBC0}
N 540 2640 620 2640 {lab=VSS}
N 1220 2580 1220 2610 {lab=VCPR}
N 1150 2640 1180 2640 {lab=RANGEP}
N 1220 2670 1220 2700 {lab=NBC1}
N 1220 2640 1300 2640 {lab=VSS}
N 1900 2580 1900 2610 {lab=VCPR}
N 1830 2640 1860 2640 {lab=RANGEP}
N 1900 2670 1900 2700 {lab=NBC2}
N 1900 2640 1980 2640 {lab=VSS}
N 2580 2580 2580 2610 {lab=VCPR}
N 2510 2640 2540 2640 {lab=RANGEP}
N 2580 2670 2580 2700 {lab=NBC3}
N 2580 2640 2660 2640 {lab=VSS}
N 3260 2580 3260 2610 {lab=VCPR}
N 3190 2640 3220 2640 {lab=RANGEP}
N 3260 2670 3260 2700 {lab=NBC4}
N 3260 2640 3340 2640 {lab=VSS}
N 540 2820 540 2850 {lab=NC0}
N 470 2880 500 2880 {lab=NREF}
N 540 2910 540 2940 {lab=VSS}
N 540 2880 620 2880 {lab=VSS}
N 1220 2820 1220 2850 {lab=VBNR}
N 1150 2880 1180 2880 {lab=NCAS}
N 1220 2910 1220 2940 {lab=NC0}
N 1220 2880 1300 2880 {lab=VSS}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=RANGE sim_pinnumber=3}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=PREF sim_pinnumber=4}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=NREF sim_pinnumber=5}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=DBN sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VCNR sim_pinnumber=7}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=VBNR sim_pinnumber=8}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=VBPR sim_pinnumber=9}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=VCPR sim_pinnumber=10}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MI3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l9 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l10 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1900 -60 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 0 0 0 {name=MI4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 -60 0 0 {name=l13 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 2510 0 0 0 {name=l14 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 2580 60 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=MPB
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 300 0 0 {name=l17 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 470 240 0 0 {name=l18 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 540 180 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 240 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MNB
l=10u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l21 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1150 240 0 0 {name=l22 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=MPA0
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 540 0 0 {name=l25 sig_type=std_logic lab=PA0}
C {devices/lab_pin.sym} 470 480 0 0 {name=l26 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 540 420 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 480 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MPA1
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l29 sig_type=std_logic lab=PA1}
C {devices/lab_pin.sym} 1150 480 0 0 {name=l30 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 480 0 0 {name=MPA2
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 540 0 0 {name=l33 sig_type=std_logic lab=PA2}
C {devices/lab_pin.sym} 1830 480 0 0 {name=l34 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 480 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 480 0 0 {name=MPA3
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 540 0 0 {name=l37 sig_type=std_logic lab=PA3}
C {devices/lab_pin.sym} 2510 480 0 0 {name=l38 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 2580 420 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 480 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 480 0 0 {name=MPA4
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 540 0 0 {name=l41 sig_type=std_logic lab=PA4}
C {devices/lab_pin.sym} 3190 480 0 0 {name=l42 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 3260 420 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 480 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=SPA0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 780 0 0 {name=l45 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 470 720 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 660 0 0 {name=l47 sig_type=std_logic lab=PA0}
C {devices/lab_pin.sym} 620 720 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=SPA1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l49 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 1150 720 0 0 {name=l50 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l51 sig_type=std_logic lab=PA1}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 720 0 0 {name=SPA2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 780 0 0 {name=l53 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 1830 720 0 0 {name=l54 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l55 sig_type=std_logic lab=PA2}
C {devices/lab_pin.sym} 1980 720 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 720 0 0 {name=SPA3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 780 0 0 {name=l57 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 2510 720 0 0 {name=l58 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 2580 660 0 0 {name=l59 sig_type=std_logic lab=PA3}
C {devices/lab_pin.sym} 2660 720 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 720 0 0 {name=SPA4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 780 0 0 {name=l61 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 3190 720 0 0 {name=l62 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 3260 660 0 0 {name=l63 sig_type=std_logic lab=PA4}
C {devices/lab_pin.sym} 3340 720 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=MPB0
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1020 0 0 {name=l65 sig_type=std_logic lab=PB0}
C {devices/lab_pin.sym} 470 960 0 0 {name=l66 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 540 900 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 960 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MPB1
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l69 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 1150 960 0 0 {name=l70 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 960 0 0 {name=MPB2
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 1020 0 0 {name=l73 sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 1830 960 0 0 {name=l74 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 960 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 960 0 0 {name=MPB3
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 1020 0 0 {name=l77 sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 2510 960 0 0 {name=l78 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 960 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 960 0 0 {name=MPB4
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 1020 0 0 {name=l81 sig_type=std_logic lab=PB4}
C {devices/lab_pin.sym} 3190 960 0 0 {name=l82 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 3260 900 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 960 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=SPB0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1260 0 0 {name=l85 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 470 1200 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1140 0 0 {name=l87 sig_type=std_logic lab=PB0}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=SPB1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1260 0 0 {name=l89 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 1150 1200 0 0 {name=l90 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1220 1140 0 0 {name=l91 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1200 0 0 {name=SPB2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 1260 0 0 {name=l93 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 1830 1200 0 0 {name=l94 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1900 1140 0 0 {name=l95 sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1200 0 0 {name=SPB3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 1260 0 0 {name=l97 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 2510 1200 0 0 {name=l98 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 2580 1140 0 0 {name=l99 sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 2660 1200 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1200 0 0 {name=SPB4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 1260 0 0 {name=l101 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 3190 1200 0 0 {name=l102 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 3260 1140 0 0 {name=l103 sig_type=std_logic lab=PB4}
C {devices/lab_pin.sym} 3340 1200 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1440 0 0 {name=MNA0
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1380 0 0 {name=l105 sig_type=std_logic lab=NA0}
C {devices/lab_pin.sym} 470 1440 0 0 {name=l106 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MNA1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l109 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 1150 1440 0 0 {name=l110 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1440 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1440 0 0 {name=MNA2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 1380 0 0 {name=l113 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 1830 1440 0 0 {name=l114 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1900 1500 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 1440 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1440 0 0 {name=MNA3
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 1380 0 0 {name=l117 sig_type=std_logic lab=NA3}
C {devices/lab_pin.sym} 2510 1440 0 0 {name=l118 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 2580 1500 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 1440 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1440 0 0 {name=MNA4
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 1380 0 0 {name=l121 sig_type=std_logic lab=NA4}
C {devices/lab_pin.sym} 3190 1440 0 0 {name=l122 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 3260 1500 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3340 1440 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1680 0 0 {name=CNA0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1620 0 0 {name=l125 sig_type=std_logic lab=NAC0}
C {devices/lab_pin.sym} 470 1680 0 0 {name=l126 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 540 1740 0 0 {name=l127 sig_type=std_logic lab=NA0}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1680 0 0 {name=CNA1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1620 0 0 {name=l129 sig_type=std_logic lab=NAC1}
C {devices/lab_pin.sym} 1150 1680 0 0 {name=l130 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1220 1740 0 0 {name=l131 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 1300 1680 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1680 0 0 {name=CNA2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 1620 0 0 {name=l133 sig_type=std_logic lab=NAC2}
C {devices/lab_pin.sym} 1830 1680 0 0 {name=l134 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1900 1740 0 0 {name=l135 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 1980 1680 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1680 0 0 {name=CNA3
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 1620 0 0 {name=l137 sig_type=std_logic lab=NAC3}
C {devices/lab_pin.sym} 2510 1680 0 0 {name=l138 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 2580 1740 0 0 {name=l139 sig_type=std_logic lab=NA3}
C {devices/lab_pin.sym} 2660 1680 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1680 0 0 {name=CNA4
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 1620 0 0 {name=l141 sig_type=std_logic lab=NAC4}
C {devices/lab_pin.sym} 3190 1680 0 0 {name=l142 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 3260 1740 0 0 {name=l143 sig_type=std_logic lab=NA4}
C {devices/lab_pin.sym} 3340 1680 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1920 0 0 {name=SNA0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1860 0 0 {name=l145 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 470 1920 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1980 0 0 {name=l147 sig_type=std_logic lab=NAC0}
C {devices/lab_pin.sym} 620 1920 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1920 0 0 {name=SNA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1860 0 0 {name=l149 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1150 1920 0 0 {name=l150 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 1220 1980 0 0 {name=l151 sig_type=std_logic lab=NAC1}
C {devices/lab_pin.sym} 1300 1920 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1920 0 0 {name=SNA2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 1860 0 0 {name=l153 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1830 1920 0 0 {name=l154 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 1900 1980 0 0 {name=l155 sig_type=std_logic lab=NAC2}
C {devices/lab_pin.sym} 1980 1920 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1920 0 0 {name=SNA3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 1860 0 0 {name=l157 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 2510 1920 0 0 {name=l158 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 2580 1980 0 0 {name=l159 sig_type=std_logic lab=NAC3}
C {devices/lab_pin.sym} 2660 1920 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1920 0 0 {name=SNA4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 1860 0 0 {name=l161 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 3190 1920 0 0 {name=l162 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 3260 1980 0 0 {name=l163 sig_type=std_logic lab=NAC4}
C {devices/lab_pin.sym} 3340 1920 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2160 0 0 {name=MNB0
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l165 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 470 2160 0 0 {name=l166 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 540 2220 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2160 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2160 0 0 {name=MNB1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l169 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 1150 2160 0 0 {name=l170 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1220 2220 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 2160 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2160 0 0 {name=MNB2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 2100 0 0 {name=l173 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 1830 2160 0 0 {name=l174 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1900 2220 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 2160 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2160 0 0 {name=MNB3
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 2100 0 0 {name=l177 sig_type=std_logic lab=NB3}
C {devices/lab_pin.sym} 2510 2160 0 0 {name=l178 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 2580 2220 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 2160 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2160 0 0 {name=MNB4
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 2100 0 0 {name=l181 sig_type=std_logic lab=NB4}
C {devices/lab_pin.sym} 3190 2160 0 0 {name=l182 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 3260 2220 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3340 2160 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=CNB0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2340 0 0 {name=l185 sig_type=std_logic lab=NBC0}
C {devices/lab_pin.sym} 470 2400 0 0 {name=l186 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 540 2460 0 0 {name=l187 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=CNB1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2340 0 0 {name=l189 sig_type=std_logic lab=NBC1}
C {devices/lab_pin.sym} 1150 2400 0 0 {name=l190 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1220 2460 0 0 {name=l191 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 1300 2400 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2400 0 0 {name=CNB2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 2340 0 0 {name=l193 sig_type=std_logic lab=NBC2}
C {devices/lab_pin.sym} 1830 2400 0 0 {name=l194 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1900 2460 0 0 {name=l195 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 1980 2400 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2400 0 0 {name=CNB3
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 2340 0 0 {name=l197 sig_type=std_logic lab=NBC3}
C {devices/lab_pin.sym} 2510 2400 0 0 {name=l198 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 2580 2460 0 0 {name=l199 sig_type=std_logic lab=NB3}
C {devices/lab_pin.sym} 2660 2400 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2400 0 0 {name=CNB4
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 2340 0 0 {name=l201 sig_type=std_logic lab=NBC4}
C {devices/lab_pin.sym} 3190 2400 0 0 {name=l202 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 3260 2460 0 0 {name=l203 sig_type=std_logic lab=NB4}
C {devices/lab_pin.sym} 3340 2400 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2640 0 0 {name=SNB0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2580 0 0 {name=l205 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 470 2640 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 2700 0 0 {name=l207 sig_type=std_logic lab=NBC0}
C {devices/lab_pin.sym} 620 2640 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2640 0 0 {name=SNB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2580 0 0 {name=l209 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 1150 2640 0 0 {name=l210 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l211 sig_type=std_logic lab=NBC1}
C {devices/lab_pin.sym} 1300 2640 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2640 0 0 {name=SNB2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 2580 0 0 {name=l213 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 1830 2640 0 0 {name=l214 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 1900 2700 0 0 {name=l215 sig_type=std_logic lab=NBC2}
C {devices/lab_pin.sym} 1980 2640 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2640 0 0 {name=SNB3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 2580 0 0 {name=l217 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 2510 2640 0 0 {name=l218 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 2580 2700 0 0 {name=l219 sig_type=std_logic lab=NBC3}
C {devices/lab_pin.sym} 2660 2640 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2640 0 0 {name=SNB4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 2580 0 0 {name=l221 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 3190 2640 0 0 {name=l222 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 3260 2700 0 0 {name=l223 sig_type=std_logic lab=NBC4}
C {devices/lab_pin.sym} 3340 2640 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2880 0 0 {name=MNC0
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2820 0 0 {name=l225 sig_type=std_logic lab=NC0}
C {devices/lab_pin.sym} 470 2880 0 0 {name=l226 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 540 2940 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2880 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2880 0 0 {name=CNC0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2820 0 0 {name=l229 sig_type=std_logic lab=VBNR}
C {devices/lab_pin.sym} 1150 2880 0 0 {name=l230 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1220 2940 0 0 {name=l231 sig_type=std_logic lab=NC0}
C {devices/lab_pin.sym} 1300 2880 0 1 {name=l232 sig_type=std_logic lab=VSS}
