v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_array  four cascoded sinks and four sources} 0 -140 0 0 0.5 0.5 {}
T {thirty 10u fingers
150 um2 for matching
W/L 600 for a low Vdsat} 400 40 0 0 0.25 0.25 {}
T {forty 10u fingers
weak inversion keeps
the Vdsat low when hot} 400 145 0 0 0.25 0.25 {}
T {twenty 10u fingers, gate
VCN driven by the output's
own booster} 400 405 0 0 0.25 0.25 {}
T {forty 10u fingers
W/L 133 for a low Vdsat,
L = 3u against DIBL} 400 500 0 0 0.25 0.25 {}
N 40 -20 260 -20 {}
N 260 -20 680 -20 {}
N 680 -20 1100 -20 {}
N 1100 -20 1520 -20 {}
N 40 640 260 640 {}
N 260 640 680 640 {}
N 680 640 1100 640 {}
N 1100 640 1520 640 {}
N 40 0 220 0 {}
N 220 0 640 0 {}
N 640 0 1060 0 {}
N 1060 0 1480 0 {}
N 40 575 220 575 {}
N 220 575 640 575 {}
N 640 575 1060 575 {}
N 1060 575 1480 575 {}
N 260 60 260 30 {}
N 260 30 260 -20 {}
N 220 60 220 0 {}
N 260 90 260 110 {}
N 260 110 260 130 {}
N 260 160 340 160 {}
N 220 160 220 215 {}
N 260 190 260 260 {}
N 260 390 260 330 {}
N 260 420 340 420 {}
N 220 420 220 355 {}
N 260 450 260 470 {}
N 260 470 260 490 {}
N 260 520 260 550 {}
N 260 550 260 640 {}
N 220 520 220 575 {}
N 680 60 680 30 {}
N 680 30 680 -20 {}
N 640 60 640 0 {}
N 680 90 680 110 {}
N 680 110 680 130 {}
N 680 160 760 160 {}
N 640 160 640 215 {}
N 680 190 680 260 {}
N 680 390 680 330 {}
N 680 420 760 420 {}
N 640 420 640 355 {}
N 680 450 680 470 {}
N 680 470 680 490 {}
N 680 520 680 550 {}
N 680 550 680 640 {}
N 640 520 640 575 {}
N 1100 60 1100 30 {}
N 1100 30 1100 -20 {}
N 1060 60 1060 0 {}
N 1100 90 1100 110 {}
N 1100 110 1100 130 {}
N 1100 160 1180 160 {}
N 1060 160 1060 215 {}
N 1100 190 1100 260 {}
N 1100 390 1100 330 {}
N 1100 420 1180 420 {}
N 1060 420 1060 355 {}
N 1100 450 1100 470 {}
N 1100 470 1100 490 {}
N 1100 520 1100 550 {}
N 1100 550 1100 640 {}
N 1060 520 1060 575 {}
N 1520 60 1520 30 {}
N 1520 30 1520 -20 {}
N 1480 60 1480 0 {}
N 1520 90 1520 110 {}
N 1520 110 1520 130 {}
N 1520 160 1600 160 {}
N 1480 160 1480 215 {}
N 1520 190 1520 260 {}
N 1520 390 1520 330 {}
N 1520 420 1600 420 {}
N 1480 420 1480 355 {}
N 1520 450 1520 470 {}
N 1520 470 1520 490 {}
N 1520 520 1520 550 {}
N 1520 550 1520 640 {}
N 1480 520 1480 575 {}
C {devices/iopin.sym} 40 -20 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 40 640 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 40 575 0 1 {name=p3 lab=VBN sim_pinnumber=3}
C {devices/iopin.sym} 40 0 0 1 {name=p5 lab=VBP sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 60 0 0 {name=MP0
l=0.5u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 160 0 0 {name=MQ0
l=0.3u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/iopin.sym} 260 260 0 0 {name=p11 lab=SOURCE0 sim_pinnumber=25}
C {devices/iopin.sym} 260 330 0 0 {name=p7 lab=SINK0 sim_pinnumber=21}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 420 0 0 {name=MC0
l=3u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 520 0 0 {name=MB0
l=3u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 60 0 0 {name=MP1
l=0.5u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 160 0 0 {name=MQ1
l=0.3u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/iopin.sym} 680 260 0 0 {name=p12 lab=SOURCE1 sim_pinnumber=26}
C {devices/iopin.sym} 680 330 0 0 {name=p8 lab=SINK1 sim_pinnumber=22}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 420 0 0 {name=MC1
l=3u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=MB1
l=3u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 60 0 0 {name=MP2
l=0.5u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=MQ2
l=0.3u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/iopin.sym} 1100 260 0 0 {name=p13 lab=SOURCE2 sim_pinnumber=27}
C {devices/iopin.sym} 1100 330 0 0 {name=p9 lab=SINK2 sim_pinnumber=23}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 420 0 0 {name=MC2
l=3u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=MB2
l=3u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=MP3
l=0.5u
w=300u
ng=30
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 160 0 0 {name=MQ3
l=0.3u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/iopin.sym} 1520 260 0 0 {name=p14 lab=SOURCE3 sim_pinnumber=28}
C {devices/iopin.sym} 1520 330 0 0 {name=p10 lab=SINK3 sim_pinnumber=24}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 420 0 0 {name=MC3
l=3u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MB3
l=3u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/iopin.sym} 260 110 0 1 {name=p0x lab=XP0 sim_pinnumber=17}
C {devices/lab_pin.sym} 340 160 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 420 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 260 470 0 1 {name=p3x lab=XS0 sim_pinnumber=13}
C {devices/iopin.sym} 680 110 0 1 {name=p4x lab=XP1 sim_pinnumber=18}
C {devices/lab_pin.sym} 760 160 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 420 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 680 470 0 1 {name=p7x lab=XS1 sim_pinnumber=14}
C {devices/iopin.sym} 1100 110 0 1 {name=p8x lab=XP2 sim_pinnumber=19}
C {devices/lab_pin.sym} 1180 160 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 420 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 1100 470 0 1 {name=p11x lab=XS2 sim_pinnumber=15}
C {devices/iopin.sym} 1520 110 0 1 {name=p12x lab=XP3 sim_pinnumber=20}
C {devices/lab_pin.sym} 1600 160 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 420 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 1520 470 0 1 {name=p15x lab=XS3 sim_pinnumber=16}
C {devices/iopin.sym} 220 215 1 0 {name=pq0 lab=VCP0 sim_pinnumber=9}
C {devices/iopin.sym} 220 355 3 0 {name=pc0 lab=VCN0 sim_pinnumber=5}
C {devices/iopin.sym} 640 215 1 0 {name=pq1 lab=VCP1 sim_pinnumber=10}
C {devices/iopin.sym} 640 355 3 0 {name=pc1 lab=VCN1 sim_pinnumber=6}
C {devices/iopin.sym} 1060 215 1 0 {name=pq2 lab=VCP2 sim_pinnumber=11}
C {devices/iopin.sym} 1060 355 3 0 {name=pc2 lab=VCN2 sim_pinnumber=7}
C {devices/iopin.sym} 1480 215 1 0 {name=pq3 lab=VCP3 sim_pinnumber=12}
C {devices/iopin.sym} 1480 355 3 0 {name=pc3 lab=VCN3 sim_pinnumber=8}
