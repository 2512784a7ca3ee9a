v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_power  power-down clamps on the array's gate lines} 0 -140 0 0 0.5 0.5 {}
T {Every clamp sits on a gate line, never in an output's current path.} 0 -95 0 0 0.25 0.25 {}
T {PDB for the PMOS clamps,
minimum widths, long PMOS
against leakage} 280 330 0 0 0.25 0.25 {}
T {as the cascode clamps, 0.6 nA
off at ff_hot lifts VBP 12 uV
through its 20 kohm filter} 440 190 0 0 0.25 0.25 {}
T {0.3u / 0.5u, long L leaks least,
0.6 nA off at ff_hot into
a booster output} 800 190 0 0 0.25 0.25 {}
T {0.3u / 0.13u, the halo makes the
shortest L leak least: 1.3 nA off
at ff_hot lowers VBN 26 uV through
its 20 kohm filter} 800 320 0 0 0.25 0.25 {}
N -40 -20 180 -20 {}
N 180 -20 420 -20 {}
N 420 -20 580 -20 {}
N 580 -20 740 -20 {}
N 740 -20 900 -20 {}
N 900 -20 1060 -20 {}
N 1060 -20 1220 -20 {}
N -40 640 180 640 {}
N 180 640 420 640 {}
N 420 640 580 640 {}
N 580 640 740 640 {}
N 740 640 900 640 {}
N 900 640 1060 640 {}
N 1060 640 1220 640 {}
N -40 300 100 300 {}
N 100 240 140 240 {}
N 100 240 100 300 {}
N 100 300 100 360 {}
N 100 360 140 360 {}
N 180 210 180 -20 {}
N 180 240 180 210 {}
N 180 270 180 300 {}
N 180 300 180 330 {}
N 180 360 180 390 {}
N 180 390 180 640 {}
N 180 300 260 300 {}
N 260 300 260 0 {}
N 100 360 100 575 {}
N 260 0 380 0 {}
N 380 0 540 0 {}
N 540 0 700 0 {}
N 700 0 860 0 {}
N 860 0 1020 0 {}
N 1020 0 1180 0 {}
N 100 575 380 575 {}
N 380 575 540 575 {}
N 540 575 700 575 {}
N 700 575 860 575 {}
N 860 575 1020 575 {}
N 1020 575 1180 575 {}
N 420 60 420 30 {}
N 420 30 420 -20 {}
N 380 60 380 0 {}
N 420 90 420 150 {}
N 420 520 420 550 {}
N 420 550 420 640 {}
N 380 520 380 575 {}
N 420 490 420 430 {}
N 580 60 580 30 {}
N 580 30 580 -20 {}
N 540 60 540 0 {}
N 580 90 580 150 {}
N 580 520 580 550 {}
N 580 550 580 640 {}
N 540 520 540 575 {}
N 580 490 580 430 {}
N 740 60 740 30 {}
N 740 30 740 -20 {}
N 700 60 700 0 {}
N 740 90 740 150 {}
N 740 520 740 550 {}
N 740 550 740 640 {}
N 700 520 700 575 {}
N 740 490 740 430 {}
N 900 60 900 30 {}
N 900 30 900 -20 {}
N 860 60 860 0 {}
N 900 90 900 150 {}
N 900 520 900 550 {}
N 900 550 900 640 {}
N 860 520 860 575 {}
N 900 490 900 430 {}
N 1060 60 1060 30 {}
N 1060 30 1060 -20 {}
N 1020 60 1020 0 {}
N 1060 90 1060 150 {}
N 1060 520 1060 550 {}
N 1060 550 1060 640 {}
N 1020 520 1020 575 {}
N 1060 490 1060 430 {}
N 1220 60 1220 30 {}
N 1220 30 1220 -20 {}
N 1180 60 1180 0 {}
N 1220 90 1220 150 {}
N 1220 520 1220 550 {}
N 1220 550 1220 640 {}
N 1180 520 1180 575 {}
N 1220 490 1220 430 {}
C {devices/iopin.sym} -40 -20 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -40 640 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -40 300 0 1 {name=p3 lab=PD sim_pinnumber=3}
C {devices/iopin.sym} 420 150 0 0 {name=p5 lab=VBP sim_pinnumber=5}
C {devices/iopin.sym} 580 150 0 0 {name=p11 lab=VCPM sim_pinnumber=11}
C {devices/iopin.sym} 740 150 0 0 {name=p12 lab=VCP0 sim_pinnumber=12}
C {devices/iopin.sym} 900 150 0 0 {name=p13 lab=VCP1 sim_pinnumber=13}
C {devices/iopin.sym} 1060 150 0 0 {name=p14 lab=VCP2 sim_pinnumber=14}
C {devices/iopin.sym} 1220 150 0 0 {name=p15 lab=VCP3 sim_pinnumber=15}
C {devices/iopin.sym} 420 430 0 0 {name=p4 lab=VBN sim_pinnumber=4}
C {devices/iopin.sym} 580 430 0 0 {name=p6 lab=VCNM sim_pinnumber=6}
C {devices/iopin.sym} 740 430 0 0 {name=p7 lab=VCN0 sim_pinnumber=7}
C {devices/iopin.sym} 900 430 0 0 {name=p8 lab=VCN1 sim_pinnumber=8}
C {devices/iopin.sym} 1060 430 0 0 {name=p9 lab=VCN2 sim_pinnumber=9}
C {devices/iopin.sym} 1220 430 0 0 {name=p10 lab=VCN3 sim_pinnumber=10}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 240 0 0 {name=MI1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 360 0 0 {name=MI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=MPBP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 60 0 0 {name=MPCPM
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 60 0 0 {name=MPCP0
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 60 0 0 {name=MPCP1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MPCP2
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 60 0 0 {name=MPCP3
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MNBN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=MNCNM
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MNCN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=MNCN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MNCN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNCN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 320 0 0 0 {name=l1 sig_type=std_logic lab=PDB}
