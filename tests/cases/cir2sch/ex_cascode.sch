v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/cir2sch.py from ex_cascode.cir. Do not edit by hand.} -120 -160 0 0 0.4 0.4 {}
T {long channel for output resistance} 680 -30 0 0 0.3 0.3 {}
T {cascode, minimum length is enough} 1360 -30 0 0 0.3 0.3 {}
T {shutdown switch \{off when EN_N is
high\}} 2040 -30 0 0 0.3 0.3 {}
T {bias filter, two fingers of rppd in
series} 680 210 0 0 0.3 0.3 {}
T {tail} 2720 210 0 0 0.3 0.3 {}
N 540 30 540 60 {lab=mid}
N 470 0 500 0 {lab=BIASP}
N 540 -60 540 -30 {lab=VDD}
N 540 0 620 0 {lab=VDD}
N 1220 30 1220 60 {lab=OUT}
N 1150 0 1180 0 {lab=BIASC}
N 1220 -60 1220 -30 {lab=mid}
N 1220 0 1300 0 {lab=VDD}
N 1900 30 1900 60 {lab=BIASP}
N 1830 0 1860 0 {lab=EN_N}
N 1900 -60 1900 -30 {lab=VDD}
N 1900 0 1980 0 {lab=VDD}
N 520 180 520 210 {lab=BIASP}
N 520 270 520 300 {lab=rmid}
N 1200 180 1200 210 {lab=rmid}
N 1200 270 1200 300 {lab=filt}
N 1880 180 1880 210 {lab=filt}
N 1880 270 1880 300 {lab=VDD}
N 2580 180 2580 210 {lab=net_a}
N 2510 240 2540 240 {lab=EN_N}
N 2580 270 2580 300 {lab=VSS}
N 2580 240 2660 240 {lab=VSS}
N 3240 180 3240 210 {lab=net_a}
N 3240 270 3240 300 {lab=VSS}
C {devices/opin.sym} 0 0 0 0 {name=p1 lab=OUT sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VDD sim_pinnumber=2}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=BIASP sim_pinnumber=3}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=BIASC sim_pinnumber=4}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=EN_N sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP1
l=4u
w=4u
ng=4
m=2
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 60 0 0 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 470 0 0 0 {name=l2 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1150 0 0 0 {name=l6 sig_type=std_logic lab=BIASC}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=mp3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=x}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l9 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l10 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 1900 -60 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 520 240 0 0 {name=R1
w=0.5u
l=12u
b=1
m=1
model=rppd
body=VDD
spiceprefix=X}
C {devices/lab_pin.sym} 520 180 0 0 {name=l13 sig_type=std_logic lab=BIASP}
C {devices/lab_pin.sym} 520 300 0 0 {name=l14 sig_type=std_logic lab=rmid}
C {sg13g2_pr/rppd.sym} 1200 240 0 0 {name=R2
w=0.5u
l=12u
b=1
m=1
model=rppd
body=VDD
spiceprefix=X}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l15 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l16 sig_type=std_logic lab=filt}
C {sg13g2_pr/cap_cmim.sym} 1880 240 0 0 {name=C1
w=10u
l=10u
m=4
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l17 sig_type=std_logic lab=filt}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 240 0 0 {name=MN1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2580 180 0 0 {name=l19 sig_type=std_logic lab=net_a}
C {devices/lab_pin.sym} 2510 240 0 0 {name=l20 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2660 240 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3240 240 0 0 {name=Rbleed
w=2u
l=5u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {devices/lab_pin.sym} 3240 180 0 0 {name=l23 sig_type=std_logic lab=net_a}
C {devices/lab_pin.sym} 3240 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
