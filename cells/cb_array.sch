v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/cir2sch.py from cb_array.cir. Do not edit by hand.} -120 -160 0 0 0.4 0.4 {}
T {sinks
ten 20u fingers, L = 4u against
DIBL, 800 um2 for matching} 680 -30 0 0 0.3 0.3 {}
T {ten 40u fingers, weak inversion, L =
2u for output resistance} 680 210 0 0 0.3 0.3 {}
T {sources
ten 25u fingers, 125 um2 for
matching} 680 450 0 0 0.3 0.3 {}
T {ten 25u fingers, weak inversion} 680 690 0 0 0.3 0.3 {}
N 540 -60 540 -30 {lab=XS0}
N 470 0 500 0 {lab=VBN}
N 540 30 540 60 {lab=VSS}
N 540 0 620 0 {lab=VSS}
N 1180 -60 1180 -30 {lab=XS1}
N 1110 0 1140 0 {lab=VBN}
N 1180 30 1180 60 {lab=VSS}
N 1180 0 1260 0 {lab=VSS}
N 1820 -60 1820 -30 {lab=XS2}
N 1750 0 1780 0 {lab=VBN}
N 1820 30 1820 60 {lab=VSS}
N 1820 0 1900 0 {lab=VSS}
N 2460 -60 2460 -30 {lab=XS3}
N 2390 0 2420 0 {lab=VBN}
N 2460 30 2460 60 {lab=VSS}
N 2460 0 2540 0 {lab=VSS}
N 540 180 540 210 {lab=SINK0}
N 470 240 500 240 {lab=VCN}
N 540 270 540 300 {lab=XS0}
N 540 240 620 240 {lab=VSS}
N 1180 180 1180 210 {lab=SINK1}
N 1110 240 1140 240 {lab=VCN}
N 1180 270 1180 300 {lab=XS1}
N 1180 240 1260 240 {lab=VSS}
N 1820 180 1820 210 {lab=SINK2}
N 1750 240 1780 240 {lab=VCN}
N 1820 270 1820 300 {lab=XS2}
N 1820 240 1900 240 {lab=VSS}
N 2460 180 2460 210 {lab=SINK3}
N 2390 240 2420 240 {lab=VCN}
N 2460 270 2460 300 {lab=XS3}
N 2460 240 2540 240 {lab=VSS}
N 540 510 540 540 {lab=XP0}
N 470 480 500 480 {lab=VBP}
N 540 420 540 450 {lab=VDD}
N 540 480 620 480 {lab=VDD}
N 1180 510 1180 540 {lab=XP1}
N 1110 480 1140 480 {lab=VBP}
N 1180 420 1180 450 {lab=VDD}
N 1180 480 1260 480 {lab=VDD}
N 1820 510 1820 540 {lab=XP2}
N 1750 480 1780 480 {lab=VBP}
N 1820 420 1820 450 {lab=VDD}
N 1820 480 1900 480 {lab=VDD}
N 2460 510 2460 540 {lab=XP3}
N 2390 480 2420 480 {lab=VBP}
N 2460 420 2460 450 {lab=VDD}
N 2460 480 2540 480 {lab=VDD}
N 540 750 540 780 {lab=SOURCE0}
N 470 720 500 720 {lab=VCP}
N 540 660 540 690 {lab=XP0}
N 540 720 620 720 {lab=VDD}
N 1180 750 1180 780 {lab=SOURCE1}
N 1110 720 1140 720 {lab=VCP}
N 1180 660 1180 690 {lab=XP1}
N 1180 720 1260 720 {lab=VDD}
N 1820 750 1820 780 {lab=SOURCE2}
N 1750 720 1780 720 {lab=VCP}
N 1820 660 1820 690 {lab=XP2}
N 1820 720 1900 720 {lab=VDD}
N 2460 750 2460 780 {lab=SOURCE3}
N 2390 720 2420 720 {lab=VCP}
N 2460 660 2460 690 {lab=XP3}
N 2460 720 2540 720 {lab=VDD}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=VBN sim_pinnumber=3}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=VCN sim_pinnumber=4}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=VBP sim_pinnumber=5}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=VCP sim_pinnumber=6}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=SINK0 sim_pinnumber=7}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=SINK1 sim_pinnumber=8}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=SINK2 sim_pinnumber=9}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=SINK3 sim_pinnumber=10}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=SOURCE0 sim_pinnumber=11}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=SOURCE1 sim_pinnumber=12}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=SOURCE2 sim_pinnumber=13}
C {devices/iopin.sym} 0 520 0 0 {name=p14 lab=SOURCE3 sim_pinnumber=14}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MB0
l=3u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l1 sig_type=std_logic lab=XS0}
C {devices/lab_pin.sym} 470 0 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 540 60 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MB1
l=3u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l5 sig_type=std_logic lab=XS1}
C {devices/lab_pin.sym} 1110 0 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MB2
l=3u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l9 sig_type=std_logic lab=XS2}
C {devices/lab_pin.sym} 1750 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 0 0 0 {name=MB3
l=3u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 -60 0 0 {name=l13 sig_type=std_logic lab=XS3}
C {devices/lab_pin.sym} 2390 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2460 60 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MC0
l=3u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 180 0 0 {name=l17 sig_type=std_logic lab=SINK0}
C {devices/lab_pin.sym} 470 240 0 0 {name=l18 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 540 300 0 0 {name=l19 sig_type=std_logic lab=XS0}
C {devices/lab_pin.sym} 620 240 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 240 0 0 {name=MC1
l=3u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l21 sig_type=std_logic lab=SINK1}
C {devices/lab_pin.sym} 1110 240 0 0 {name=l22 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l23 sig_type=std_logic lab=XS1}
C {devices/lab_pin.sym} 1260 240 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MC2
l=3u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l25 sig_type=std_logic lab=SINK2}
C {devices/lab_pin.sym} 1750 240 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l27 sig_type=std_logic lab=XS2}
C {devices/lab_pin.sym} 1900 240 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 240 0 0 {name=MC3
l=3u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 180 0 0 {name=l29 sig_type=std_logic lab=SINK3}
C {devices/lab_pin.sym} 2390 240 0 0 {name=l30 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2460 300 0 0 {name=l31 sig_type=std_logic lab=XS3}
C {devices/lab_pin.sym} 2540 240 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=MP0
l=0.5u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 540 0 0 {name=l33 sig_type=std_logic lab=XP0}
C {devices/lab_pin.sym} 470 480 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 540 420 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 480 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 480 0 0 {name=MP1
l=0.5u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l37 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} 1110 480 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=MP2
l=0.5u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 540 0 0 {name=l41 sig_type=std_logic lab=XP2}
C {devices/lab_pin.sym} 1750 480 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 480 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 480 0 0 {name=MP3
l=0.5u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 540 0 0 {name=l45 sig_type=std_logic lab=XP3}
C {devices/lab_pin.sym} 2390 480 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2460 420 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 480 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=MQ0
l=0.3u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 540 780 0 0 {name=l49 sig_type=std_logic lab=SOURCE0}
C {devices/lab_pin.sym} 470 720 0 0 {name=l50 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 540 660 0 0 {name=l51 sig_type=std_logic lab=XP0}
C {devices/lab_pin.sym} 620 720 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 720 0 0 {name=MQ1
l=0.3u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l53 sig_type=std_logic lab=SOURCE1}
C {devices/lab_pin.sym} 1110 720 0 0 {name=l54 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l55 sig_type=std_logic lab=XP1}
C {devices/lab_pin.sym} 1260 720 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=MQ2
l=0.3u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l57 sig_type=std_logic lab=SOURCE2}
C {devices/lab_pin.sym} 1750 720 0 0 {name=l58 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1820 660 0 0 {name=l59 sig_type=std_logic lab=XP2}
C {devices/lab_pin.sym} 1900 720 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 720 0 0 {name=MQ3
l=0.3u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 780 0 0 {name=l61 sig_type=std_logic lab=SOURCE3}
C {devices/lab_pin.sym} 2390 720 0 0 {name=l62 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2460 660 0 0 {name=l63 sig_type=std_logic lab=XP3}
C {devices/lab_pin.sym} 2540 720 0 1 {name=l64 sig_type=std_logic lab=VDD}
