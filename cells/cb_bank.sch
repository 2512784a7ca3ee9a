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
A diode copy of the unit cascode
stacked on a diode copy of the unit
holds
every unit at Vds = NREF, the
reference diode's own drain voltage.} 680 290 0 0 0.3 0.3 {}
T {PMOS units into the NMOS master
2 uA each, copies of the reference
PMOS} 680 610 0 0 0.3 0.3 {}
T {always on, matches the switched
units; L = 0.5u leaks least hot} 680 930 0 0 0.3 0.3 {}
T {PMOS units into the NMOS replica} 680 1250 0 0 0.3 0.3 {}
T {NMOS units out of the PMOS master
2 uA each, copies of the reference
NMOS, cascoded against DIBL
Two short switches in series leak
far less hot than one, because the
lv NMOS
threshold is higher at minimum
length.} 680 1890 0 0 0.3 0.3 {}
T {NMOS units out of the PMOS replica} 680 3170 0 0 0.3 0.3 {}
T {NMOS follower bias} 680 4450 0 0 0.3 0.3 {}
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
N 540 350 540 380 {lab=NCAS}
N 470 320 500 320 {lab=PREF}
N 540 260 540 290 {lab=VDD}
N 540 320 620 320 {lab=VDD}
N 1220 260 1220 290 {lab=NCAS}
N 1150 320 1180 320 {lab=NCAS}
N 1220 350 1220 380 {lab=NCD}
N 1220 320 1300 320 {lab=VSS}
N 1900 260 1900 290 {lab=NCD}
N 1830 320 1860 320 {lab=NCD}
N 1900 350 1900 380 {lab=VSS}
N 1900 320 1980 320 {lab=VSS}
N 540 670 540 700 {lab=PA0}
N 470 640 500 640 {lab=PREF}
N 540 580 540 610 {lab=VDD}
N 540 640 620 640 {lab=VDD}
N 1220 670 1220 700 {lab=PA1}
N 1150 640 1180 640 {lab=PREF}
N 1220 580 1220 610 {lab=VDD}
N 1220 640 1300 640 {lab=VDD}
N 1900 670 1900 700 {lab=PA2}
N 1830 640 1860 640 {lab=PREF}
N 1900 580 1900 610 {lab=VDD}
N 1900 640 1980 640 {lab=VDD}
N 2580 670 2580 700 {lab=PA3}
N 2510 640 2540 640 {lab=PREF}
N 2580 580 2580 610 {lab=VDD}
N 2580 640 2660 640 {lab=VDD}
N 3260 670 3260 700 {lab=PA4}
N 3190 640 3220 640 {lab=PREF}
N 3260 580 3260 610 {lab=VDD}
N 3260 640 3340 640 {lab=VDD}
N 540 990 540 1020 {lab=DBN}
N 470 960 500 960 {lab=VSS}
N 540 900 540 930 {lab=PA0}
N 540 960 620 960 {lab=VDD}
N 1220 990 1220 1020 {lab=DBN}
N 1150 960 1180 960 {lab=RANGEB}
N 1220 900 1220 930 {lab=PA1}
N 1220 960 1300 960 {lab=VDD}
N 1900 990 1900 1020 {lab=DBN}
N 1830 960 1860 960 {lab=RANGEB}
N 1900 900 1900 930 {lab=PA2}
N 1900 960 1980 960 {lab=VDD}
N 2580 990 2580 1020 {lab=DBN}
N 2510 960 2540 960 {lab=RANGEB}
N 2580 900 2580 930 {lab=PA3}
N 2580 960 2660 960 {lab=VDD}
N 3260 990 3260 1020 {lab=DBN}
N 3190 960 3220 960 {lab=RANGEB}
N 3260 900 3260 930 {lab=PA4}
N 3260 960 3340 960 {lab=VDD}
N 540 1310 540 1340 {lab=PB0}
N 470 1280 500 1280 {lab=PREF}
N 540 1220 540 1250 {lab=VDD}
N 540 1280 620 1280 {lab=VDD}
N 1220 1310 1220 1340 {lab=PB1}
N 1150 1280 1180 1280 {lab=PREF}
N 1220 1220 1220 1250 {lab=VDD}
N 1220 1280 1300 1280 {lab=VDD}
N 1900 1310 1900 1340 {lab=PB2}
N 1830 1280 1860 1280 {lab=PREF}
N 1900 1220 1900 1250 {lab=VDD}
N 1900 1280 1980 1280 {lab=VDD}
N 2580 1310 2580 1340 {lab=PB3}
N 2510 1280 2540 1280 {lab=PREF}
N 2580 1220 2580 1250 {lab=VDD}
N 2580 1280 2660 1280 {lab=VDD}
N 3260 1310 3260 1340 {lab=PB4}
N 3190 1280 3220 1280 {lab=PREF}
N 3260 1220 3260 1250 {lab=VDD}
N 3260 1280 3340 1280 {lab=VDD}
N 540 1630 540 1660 {lab=VCNR}
N 470 1600 500 1600 {lab=VSS}
N 540 1540 540 1570 {lab=PB0}
N 540 1600 620 1600 {lab=VDD}
N 1220 1630 1220 1660 {lab=VCNR}
N 1150 1600 1180 1600 {lab=RANGEB}
N 1220 1540 1220 1570 {lab=PB1}
N 1220 1600 1300 1600 {lab=VDD}
N 1900 1630 1900 1660 {lab=VCNR}
N 1830 1600 1860 1600 {lab=RANGEB}
N 1900 1540 1900 1570 {lab=PB2}
N 1900 1600 1980 1600 {lab=VDD}
N 2580 1630 2580 1660 {lab=VCNR}
N 2510 1600 2540 1600 {lab=RANGEB}
N 2580 1540 2580 1570 {lab=PB3}
N 2580 1600 2660 1600 {lab=VDD}
N 3260 1630 3260 1660 {lab=VCNR}
N 3190 1600 3220 1600 {lab=RANGEB}
N 3260 1540 3260 1570 {lab=PB4}
N 3260 1600 3340 1600 {lab=VDD}
N 540 1860 540 1890 {lab=NA0}
N 470 1920 500 1920 {lab=NREF}
N 540 1950 540 1980 {lab=VSS}
N 540 1920 620 1920 {lab=VSS}
N 1220 1860 1220 1890 {lab=NA1}
N 1150 1920 1180 1920 {lab=NREF}
N 1220 1950 1220 1980 {lab=VSS}
N 1220 1920 1300 1920 {lab=VSS}
N 1900 1860 1900 1890 {lab=NA2}
N 1830 1920 1860 1920 {lab=NREF}
N 1900 1950 1900 1980 {lab=VSS}
N 1900 1920 1980 1920 {lab=VSS}
N 2580 1860 2580 1890 {lab=NA3}
N 2510 1920 2540 1920 {lab=NREF}
N 2580 1950 2580 1980 {lab=VSS}
N 2580 1920 2660 1920 {lab=VSS}
N 3260 1860 3260 1890 {lab=NA4}
N 3190 1920 3220 1920 {lab=NREF}
N 3260 1950 3260 1980 {lab=VSS}
N 3260 1920 3340 1920 {lab=VSS}
N 540 2180 540 2210 {lab=NAC0}
N 470 2240 500 2240 {lab=NCAS}
N 540 2270 540 2300 {lab=NA0}
N 540 2240 620 2240 {lab=VSS}
N 1220 2180 1220 2210 {lab=NAC1}
N 1150 2240 1180 2240 {lab=NCAS}
N 1220 2270 1220 2300 {lab=NA1}
N 1220 2240 1300 2240 {lab=VSS}
N 1900 2180 1900 2210 {lab=NAC2}
N 1830 2240 1860 2240 {lab=NCAS}
N 1900 2270 1900 2300 {lab=NA2}
N 1900 2240 1980 2240 {lab=VSS}
N 2580 2180 2580 2210 {lab=NAC3}
N 2510 2240 2540 2240 {lab=NCAS}
N 2580 2270 2580 2300 {lab=NA3}
N 2580 2240 2660 2240 {lab=VSS}
N 3260 2180 3260 2210 {lab=NAC4}
N 3190 2240 3220 2240 {lab=NCAS}
N 3260 2270 3260 2300 {lab=NA4}
N 3260 2240 3340 2240 {lab=VSS}
N 540 2500 540 2530 {lab=VBPR}
N 470 2560 500 2560 {lab=VDD}
N 540 2590 540 2620 {lab=NTA0}
N 540 2560 620 2560 {lab=VSS}
N 1220 2500 1220 2530 {lab=NTA0}
N 1150 2560 1180 2560 {lab=VDD}
N 1220 2590 1220 2620 {lab=NAC0}
N 1220 2560 1300 2560 {lab=VSS}
N 1900 2500 1900 2530 {lab=VBPR}
N 1830 2560 1860 2560 {lab=RANGEP}
N 1900 2590 1900 2620 {lab=NTA1}
N 1900 2560 1980 2560 {lab=VSS}
N 2580 2500 2580 2530 {lab=NTA1}
N 2510 2560 2540 2560 {lab=RANGEP}
N 2580 2590 2580 2620 {lab=NAC1}
N 2580 2560 2660 2560 {lab=VSS}
N 3260 2500 3260 2530 {lab=VBPR}
N 3190 2560 3220 2560 {lab=RANGEP}
N 3260 2590 3260 2620 {lab=NTA2}
N 3260 2560 3340 2560 {lab=VSS}
N 540 2820 540 2850 {lab=NTA2}
N 470 2880 500 2880 {lab=RANGEP}
N 540 2910 540 2940 {lab=NAC2}
N 540 2880 620 2880 {lab=VSS}
N 1220 2820 1220 2850 {lab=VBPR}
N 1150 2880 1180 2880 {lab=RANGEP}
N 1220 2910 1220 2940 {lab=NTA3}
N 1220 2880 1300 2880 {lab=VSS}
N 1900 2820 1900 2850 {lab=NTA3}
N 1830 2880 1860 2880 {lab=RANGEP}
N 1900 2910 1900 2940 {lab=NAC3}
N 1900 2880 1980 2880 {lab=VSS}
N 2580 2820 2580 2850 {lab=VBPR}
N 2510 2880 2540 2880 {lab=RANGEP}
N 2580 2910 2580 2940 {lab=NTA4}
N 2580 2880 2660 2880 {lab=VSS}
N 3260 2820 3260 2850 {lab=NTA4}
N 3190 2880 3220 2880 {lab=RANGEP}
N 3260 2910 3260 2940 {lab=NAC4}
N 3260 2880 3340 2880 {lab=VSS}
N 540 3140 540 3170 {lab=NB0}
N 470 3200 500 3200 {lab=NREF}
N 540 3230 540 3260 {lab=VSS}
N 540 3200 620 3200 {lab=VSS}
N 1220 3140 1220 3170 {lab=NB1}
N 1150 3200 1180 3200 {lab=NREF}
N 1220 3230 1220 3260 {lab=VSS}
N 1220 3200 1300 3200 {lab=VSS}
N 1900 3140 1900 3170 {lab=NB2}
N 1830 3200 1860 3200 {lab=NREF}
N 1900 3230 1900 3260 {lab=VSS}
N 1900 3200 1980 3200 {lab=VSS}
N 2580 3140 2580 3170 {lab=NB3}
N 2510 3200 2540 3200 {lab=NREF}
N 2580 3230 2580 3260 {lab=VSS}
N 2580 3200 2660 3200 {lab=VSS}
N 3260 3140 3260 3170 {lab=NB4}
N 3190 3200 3220 3200 {lab=NREF}
N 3260 3230 3260 3260 {lab=VSS}
N 3260 3200 3340 3200 {lab=VSS}
N 540 3460 540 3490 {lab=NBC0}
N 470 3520 500 3520 {lab=NCAS}
N 540 3550 540 3580 {lab=NB0}
N 540 3520 620 3520 {lab=VSS}
N 1220 3460 1220 3490 {lab=NBC1}
N 1150 3520 1180 3520 {lab=NCAS}
N 1220 3550 1220 3580 {lab=NB1}
N 1220 3520 1300 3520 {lab=VSS}
N 1900 3460 1900 3490 {lab=NBC2}
N 1830 3520 1860 3520 {lab=NCAS}
N 1900 3550 1900 3580 {lab=NB2}
N 1900 3520 1980 3520 {lab=VSS}
N 2580 3460 2580 3490 {lab=NBC3}
N 2510 3520 2540 3520 {lab=NCAS}
N 2580 3550 2580 3580 {lab=NB3}
N 2580 3520 2660 3520 {lab=VSS}
N 3260 3460 3260 3490 {lab=NBC4}
N 3190 3520 3220 3520 {lab=NCAS}
N 3260 3550 3260 3580 {lab=NB4}
N 3260 3520 3340 3520 {lab=VSS}
N 540 3780 540 3810 {lab=VCPR}
N 470 3840 500 3840 {lab=VDD}
N 540 3870 540 3900 {lab=NTB0}
N 540 3840 620 3840 {lab=VSS}
N 1220 3780 1220 3810 {lab=NTB0}
N 1150 3840 1180 3840 {lab=VDD}
N 1220 3870 1220 3900 {lab=NBC0}
N 1220 3840 1300 3840 {lab=VSS}
N 1900 3780 1900 3810 {lab=VCPR}
N 1830 3840 1860 3840 {lab=RANGEP}
N 1900 3870 1900 3900 {lab=NTB1}
N 1900 3840 1980 3840 {lab=VSS}
N 2580 3780 2580 3810 {lab=NTB1}
N 2510 3840 2540 3840 {lab=RANGEP}
N 2580 3870 2580 3900 {lab=NBC1}
N 2580 3840 2660 3840 {lab=VSS}
N 3260 3780 3260 3810 {lab=VCPR}
N 3190 3840 3220 3840 {lab=RANGEP}
N 3260 3870 3260 3900 {lab=NTB2}
N 3260 3840 3340 3840 {lab=VSS}
N 540 4100 540 4130 {lab=NTB2}
N 470 4160 500 4160 {lab=RANGEP}
N 540 4190 540 4220 {lab=NBC2}
N 540 4160 620 4160 {lab=VSS}
N 1220 4100 1220 4130 {lab=VCPR}
N 1150 4160 1180 4160 {lab=RANGEP}
N 1220 4190 1220 4220 {lab=NTB3}
N 1220 4160 1300 4160 {lab=VSS}
N 1900 4100 1900 4130 {lab=NTB3}
N 1830 4160 1860 4160 {lab=RANGEP}
N 1900 4190 1900 4220 {lab=NBC3}
N 1900 4160 1980 4160 {lab=VSS}
N 2580 4100 2580 4130 {lab=VCPR}
N 2510 4160 2540 4160 {lab=RANGEP}
N 2580 4190 2580 4220 {lab=NTB4}
N 2580 4160 2660 4160 {lab=VSS}
N 3260 4100 3260 4130 {lab=NTB4}
N 3190 4160 3220 4160 {lab=RANGEP}
N 3260 4190 3260 4220 {lab=NBC4}
N 3260 4160 3340 4160 {lab=VSS}
N 540 4420 540 4450 {lab=NC0}
N 470 4480 500 4480 {lab=NREF}
N 540 4510 540 4540 {lab=VSS}
N 540 4480 620 4480 {lab=VSS}
N 1220 4420 1220 4450 {lab=VBNR}
N 1150 4480 1180 4480 {lab=NCAS}
N 1220 4510 1220 4540 {lab=NC0}
N 1220 4480 1300 4480 {lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=MPB
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 380 0 0 {name=l17 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 470 320 0 0 {name=l18 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 540 260 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 320 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MNBC
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l21 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1150 320 0 0 {name=l22 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l23 sig_type=std_logic lab=NCD}
C {devices/lab_pin.sym} 1300 320 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 320 0 0 {name=MNBB
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l25 sig_type=std_logic lab=NCD}
C {devices/lab_pin.sym} 1830 320 0 0 {name=l26 sig_type=std_logic lab=NCD}
C {devices/lab_pin.sym} 1900 380 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=MPA0
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 700 0 0 {name=l29 sig_type=std_logic lab=PA0}
C {devices/lab_pin.sym} 470 640 0 0 {name=l30 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 540 580 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 640 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MPA1
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l33 sig_type=std_logic lab=PA1}
C {devices/lab_pin.sym} 1150 640 0 0 {name=l34 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 640 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 640 0 0 {name=MPA2
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 700 0 0 {name=l37 sig_type=std_logic lab=PA2}
C {devices/lab_pin.sym} 1830 640 0 0 {name=l38 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1900 580 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 640 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 640 0 0 {name=MPA3
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l41 sig_type=std_logic lab=PA3}
C {devices/lab_pin.sym} 2510 640 0 0 {name=l42 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 2580 580 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 640 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 640 0 0 {name=MPA4
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 700 0 0 {name=l45 sig_type=std_logic lab=PA4}
C {devices/lab_pin.sym} 3190 640 0 0 {name=l46 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 3260 580 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 640 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 960 0 0 {name=SPA0
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1020 0 0 {name=l49 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 470 960 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 900 0 0 {name=l51 sig_type=std_logic lab=PA0}
C {devices/lab_pin.sym} 620 960 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=SPA1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l53 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 1150 960 0 0 {name=l54 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l55 sig_type=std_logic lab=PA1}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 960 0 0 {name=SPA2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 1020 0 0 {name=l57 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 1830 960 0 0 {name=l58 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l59 sig_type=std_logic lab=PA2}
C {devices/lab_pin.sym} 1980 960 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 960 0 0 {name=SPA3
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 1020 0 0 {name=l61 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 2510 960 0 0 {name=l62 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 2580 900 0 0 {name=l63 sig_type=std_logic lab=PA3}
C {devices/lab_pin.sym} 2660 960 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 960 0 0 {name=SPA4
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 1020 0 0 {name=l65 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} 3190 960 0 0 {name=l66 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 3260 900 0 0 {name=l67 sig_type=std_logic lab=PA4}
C {devices/lab_pin.sym} 3340 960 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1280 0 0 {name=MPB0
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1340 0 0 {name=l69 sig_type=std_logic lab=PB0}
C {devices/lab_pin.sym} 470 1280 0 0 {name=l70 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 540 1220 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1280 0 0 {name=MPB1
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1340 0 0 {name=l73 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 1150 1280 0 0 {name=l74 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 1280 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1280 0 0 {name=MPB2
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 1340 0 0 {name=l77 sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 1830 1280 0 0 {name=l78 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1900 1220 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 1280 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1280 0 0 {name=MPB3
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 1340 0 0 {name=l81 sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 2510 1280 0 0 {name=l82 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 2580 1220 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 1280 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1280 0 0 {name=MPB4
l=8u
w=32u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 1340 0 0 {name=l85 sig_type=std_logic lab=PB4}
C {devices/lab_pin.sym} 3190 1280 0 0 {name=l86 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 3260 1220 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3340 1280 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=SPB0
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1660 0 0 {name=l89 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 470 1600 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1540 0 0 {name=l91 sig_type=std_logic lab=PB0}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=SPB1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1660 0 0 {name=l93 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 1150 1600 0 0 {name=l94 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1220 1540 0 0 {name=l95 sig_type=std_logic lab=PB1}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1600 0 0 {name=SPB2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 1660 0 0 {name=l97 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 1830 1600 0 0 {name=l98 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 1900 1540 0 0 {name=l99 sig_type=std_logic lab=PB2}
C {devices/lab_pin.sym} 1980 1600 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1600 0 0 {name=SPB3
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 1660 0 0 {name=l101 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 2510 1600 0 0 {name=l102 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 2580 1540 0 0 {name=l103 sig_type=std_logic lab=PB3}
C {devices/lab_pin.sym} 2660 1600 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 1600 0 0 {name=SPB4
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 1660 0 0 {name=l105 sig_type=std_logic lab=VCNR}
C {devices/lab_pin.sym} 3190 1600 0 0 {name=l106 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 3260 1540 0 0 {name=l107 sig_type=std_logic lab=PB4}
C {devices/lab_pin.sym} 3340 1600 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1920 0 0 {name=MNA0
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 1860 0 0 {name=l109 sig_type=std_logic lab=NA0}
C {devices/lab_pin.sym} 470 1920 0 0 {name=l110 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 540 1980 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1920 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1920 0 0 {name=MNA1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1860 0 0 {name=l113 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 1150 1920 0 0 {name=l114 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1220 1980 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1920 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1920 0 0 {name=MNA2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 1860 0 0 {name=l117 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 1830 1920 0 0 {name=l118 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1900 1980 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 1920 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1920 0 0 {name=MNA3
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 1860 0 0 {name=l121 sig_type=std_logic lab=NA3}
C {devices/lab_pin.sym} 2510 1920 0 0 {name=l122 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 2580 1980 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 1920 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1920 0 0 {name=MNA4
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 1860 0 0 {name=l125 sig_type=std_logic lab=NA4}
C {devices/lab_pin.sym} 3190 1920 0 0 {name=l126 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 3260 1980 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3340 1920 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2240 0 0 {name=CNA0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2180 0 0 {name=l129 sig_type=std_logic lab=NAC0}
C {devices/lab_pin.sym} 470 2240 0 0 {name=l130 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 540 2300 0 0 {name=l131 sig_type=std_logic lab=NA0}
C {devices/lab_pin.sym} 620 2240 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2240 0 0 {name=CNA1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2180 0 0 {name=l133 sig_type=std_logic lab=NAC1}
C {devices/lab_pin.sym} 1150 2240 0 0 {name=l134 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1220 2300 0 0 {name=l135 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 1300 2240 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2240 0 0 {name=CNA2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 2180 0 0 {name=l137 sig_type=std_logic lab=NAC2}
C {devices/lab_pin.sym} 1830 2240 0 0 {name=l138 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1900 2300 0 0 {name=l139 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 1980 2240 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2240 0 0 {name=CNA3
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 2180 0 0 {name=l141 sig_type=std_logic lab=NAC3}
C {devices/lab_pin.sym} 2510 2240 0 0 {name=l142 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 2580 2300 0 0 {name=l143 sig_type=std_logic lab=NA3}
C {devices/lab_pin.sym} 2660 2240 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2240 0 0 {name=CNA4
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 2180 0 0 {name=l145 sig_type=std_logic lab=NAC4}
C {devices/lab_pin.sym} 3190 2240 0 0 {name=l146 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 3260 2300 0 0 {name=l147 sig_type=std_logic lab=NA4}
C {devices/lab_pin.sym} 3340 2240 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2560 0 0 {name=SNA0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2500 0 0 {name=l149 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 470 2560 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 2620 0 0 {name=l151 sig_type=std_logic lab=NTA0}
C {devices/lab_pin.sym} 620 2560 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2560 0 0 {name=TNA0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l153 sig_type=std_logic lab=NTA0}
C {devices/lab_pin.sym} 1150 2560 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 2620 0 0 {name=l155 sig_type=std_logic lab=NAC0}
C {devices/lab_pin.sym} 1300 2560 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2560 0 0 {name=SNA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 2500 0 0 {name=l157 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1830 2560 0 0 {name=l158 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 1900 2620 0 0 {name=l159 sig_type=std_logic lab=NTA1}
C {devices/lab_pin.sym} 1980 2560 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2560 0 0 {name=TNA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 2500 0 0 {name=l161 sig_type=std_logic lab=NTA1}
C {devices/lab_pin.sym} 2510 2560 0 0 {name=l162 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 2580 2620 0 0 {name=l163 sig_type=std_logic lab=NAC1}
C {devices/lab_pin.sym} 2660 2560 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2560 0 0 {name=SNA2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 2500 0 0 {name=l165 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 3190 2560 0 0 {name=l166 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 3260 2620 0 0 {name=l167 sig_type=std_logic lab=NTA2}
C {devices/lab_pin.sym} 3340 2560 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2880 0 0 {name=TNA2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 2820 0 0 {name=l169 sig_type=std_logic lab=NTA2}
C {devices/lab_pin.sym} 470 2880 0 0 {name=l170 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 540 2940 0 0 {name=l171 sig_type=std_logic lab=NAC2}
C {devices/lab_pin.sym} 620 2880 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2880 0 0 {name=SNA3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2820 0 0 {name=l173 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1150 2880 0 0 {name=l174 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 1220 2940 0 0 {name=l175 sig_type=std_logic lab=NTA3}
C {devices/lab_pin.sym} 1300 2880 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2880 0 0 {name=TNA3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 2820 0 0 {name=l177 sig_type=std_logic lab=NTA3}
C {devices/lab_pin.sym} 1830 2880 0 0 {name=l178 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 1900 2940 0 0 {name=l179 sig_type=std_logic lab=NAC3}
C {devices/lab_pin.sym} 1980 2880 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2880 0 0 {name=SNA4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 2820 0 0 {name=l181 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 2510 2880 0 0 {name=l182 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 2580 2940 0 0 {name=l183 sig_type=std_logic lab=NTA4}
C {devices/lab_pin.sym} 2660 2880 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 2880 0 0 {name=TNA4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 2820 0 0 {name=l185 sig_type=std_logic lab=NTA4}
C {devices/lab_pin.sym} 3190 2880 0 0 {name=l186 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 3260 2940 0 0 {name=l187 sig_type=std_logic lab=NAC4}
C {devices/lab_pin.sym} 3340 2880 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3200 0 0 {name=MNB0
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3140 0 0 {name=l189 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 470 3200 0 0 {name=l190 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 540 3260 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 3200 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=MNB1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 3140 0 0 {name=l193 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 1150 3200 0 0 {name=l194 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1220 3260 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 3200 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3200 0 0 {name=MNB2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 3140 0 0 {name=l197 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 1830 3200 0 0 {name=l198 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1900 3260 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 3200 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 3200 0 0 {name=MNB3
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 3140 0 0 {name=l201 sig_type=std_logic lab=NB3}
C {devices/lab_pin.sym} 2510 3200 0 0 {name=l202 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 2580 3260 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 3200 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 3200 0 0 {name=MNB4
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 3140 0 0 {name=l205 sig_type=std_logic lab=NB4}
C {devices/lab_pin.sym} 3190 3200 0 0 {name=l206 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 3260 3260 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3340 3200 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3520 0 0 {name=CNB0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3460 0 0 {name=l209 sig_type=std_logic lab=NBC0}
C {devices/lab_pin.sym} 470 3520 0 0 {name=l210 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 540 3580 0 0 {name=l211 sig_type=std_logic lab=NB0}
C {devices/lab_pin.sym} 620 3520 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3520 0 0 {name=CNB1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 3460 0 0 {name=l213 sig_type=std_logic lab=NBC1}
C {devices/lab_pin.sym} 1150 3520 0 0 {name=l214 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1220 3580 0 0 {name=l215 sig_type=std_logic lab=NB1}
C {devices/lab_pin.sym} 1300 3520 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3520 0 0 {name=CNB2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 3460 0 0 {name=l217 sig_type=std_logic lab=NBC2}
C {devices/lab_pin.sym} 1830 3520 0 0 {name=l218 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1900 3580 0 0 {name=l219 sig_type=std_logic lab=NB2}
C {devices/lab_pin.sym} 1980 3520 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 3520 0 0 {name=CNB3
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 3460 0 0 {name=l221 sig_type=std_logic lab=NBC3}
C {devices/lab_pin.sym} 2510 3520 0 0 {name=l222 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 2580 3580 0 0 {name=l223 sig_type=std_logic lab=NB3}
C {devices/lab_pin.sym} 2660 3520 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 3520 0 0 {name=CNB4
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 3460 0 0 {name=l225 sig_type=std_logic lab=NBC4}
C {devices/lab_pin.sym} 3190 3520 0 0 {name=l226 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 3260 3580 0 0 {name=l227 sig_type=std_logic lab=NB4}
C {devices/lab_pin.sym} 3340 3520 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3840 0 0 {name=SNB0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 3780 0 0 {name=l229 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 470 3840 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 3900 0 0 {name=l231 sig_type=std_logic lab=NTB0}
C {devices/lab_pin.sym} 620 3840 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3840 0 0 {name=TNB0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 3780 0 0 {name=l233 sig_type=std_logic lab=NTB0}
C {devices/lab_pin.sym} 1150 3840 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 3900 0 0 {name=l235 sig_type=std_logic lab=NBC0}
C {devices/lab_pin.sym} 1300 3840 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 3840 0 0 {name=SNB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 3780 0 0 {name=l237 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 1830 3840 0 0 {name=l238 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 1900 3900 0 0 {name=l239 sig_type=std_logic lab=NTB1}
C {devices/lab_pin.sym} 1980 3840 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 3840 0 0 {name=TNB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 3780 0 0 {name=l241 sig_type=std_logic lab=NTB1}
C {devices/lab_pin.sym} 2510 3840 0 0 {name=l242 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 2580 3900 0 0 {name=l243 sig_type=std_logic lab=NBC1}
C {devices/lab_pin.sym} 2660 3840 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 3840 0 0 {name=SNB2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 3780 0 0 {name=l245 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 3190 3840 0 0 {name=l246 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 3260 3900 0 0 {name=l247 sig_type=std_logic lab=NTB2}
C {devices/lab_pin.sym} 3340 3840 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4160 0 0 {name=TNB2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 4100 0 0 {name=l249 sig_type=std_logic lab=NTB2}
C {devices/lab_pin.sym} 470 4160 0 0 {name=l250 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 540 4220 0 0 {name=l251 sig_type=std_logic lab=NBC2}
C {devices/lab_pin.sym} 620 4160 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4160 0 0 {name=SNB3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 4100 0 0 {name=l253 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 1150 4160 0 0 {name=l254 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 1220 4220 0 0 {name=l255 sig_type=std_logic lab=NTB3}
C {devices/lab_pin.sym} 1300 4160 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 4160 0 0 {name=TNB3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1900 4100 0 0 {name=l257 sig_type=std_logic lab=NTB3}
C {devices/lab_pin.sym} 1830 4160 0 0 {name=l258 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 1900 4220 0 0 {name=l259 sig_type=std_logic lab=NBC3}
C {devices/lab_pin.sym} 1980 4160 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 4160 0 0 {name=SNB4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 4100 0 0 {name=l261 sig_type=std_logic lab=VCPR}
C {devices/lab_pin.sym} 2510 4160 0 0 {name=l262 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 2580 4220 0 0 {name=l263 sig_type=std_logic lab=NTB4}
C {devices/lab_pin.sym} 2660 4160 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 4160 0 0 {name=TNB4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3260 4100 0 0 {name=l265 sig_type=std_logic lab=NTB4}
C {devices/lab_pin.sym} 3190 4160 0 0 {name=l266 sig_type=std_logic lab=RANGEP}
C {devices/lab_pin.sym} 3260 4220 0 0 {name=l267 sig_type=std_logic lab=NBC4}
C {devices/lab_pin.sym} 3340 4160 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4480 0 0 {name=MNC0
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 4420 0 0 {name=l269 sig_type=std_logic lab=NC0}
C {devices/lab_pin.sym} 470 4480 0 0 {name=l270 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 540 4540 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 4480 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4480 0 0 {name=CNC0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 4420 0 0 {name=l273 sig_type=std_logic lab=VBNR}
C {devices/lab_pin.sym} 1150 4480 0 0 {name=l274 sig_type=std_logic lab=NCAS}
C {devices/lab_pin.sym} 1220 4540 0 0 {name=l275 sig_type=std_logic lab=NC0}
C {devices/lab_pin.sym} 1300 4480 0 1 {name=l276 sig_type=std_logic lab=VSS}
