v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_biasgen
regulated masters and VX references} 1040 1225 0 0 0.5 0.5 {}
T {Follower holds DBN one Vgs
above VBNR, so MNC stays
saturated when hot.} 300 565 0 0 0.3 0.3 {}
T {tenth of an output
cascode} 300 735 0 0 0.3 0.3 {}
T {tenth of an output
bottom device} 300 815 0 0 0.3 0.3 {}
T {shorts RN2 and RP4
in the 100 uA range} 620 950 0 0 0.3 0.3 {}
T {shorts RP2 and RH2
in the 100 uA range} 690 150 0 0 0.3 0.3 {}
T {VXP reference, VDD less
the string's drop} 1040 455 0 0 0.3 0.3 {}
T {VXN reference, the
string's drop over VSS} 1040 765 0 0 0.3 0.3 {}
T {rppd plus rhigh sets VX. The rhigh share cancels the part
of the constant-gm current rising faster than T, so VX keeps
50 mV or more over the bottom Vdsat at both temperature ends.} 1150 933 0 0 0.3 0.3 {}
T {range inverter for
the VXP string
switch} 60 500 0 0 0.3 0.3 {}
T {VXP string, resistors over n-well at VDD} 1150 228 0 0 0.3 0.3 {}
T {one tenth of an output,
cascode gate from its booster} 580 400 0 1 0.3 0.3 {}
T {0.6 pF to VDD, a larger DBP
cap slows the loop} 520 510 0 1 0.3 0.3 {}
T {1.8 pF over 21 kohm, dominant
pole and a zero of the
follower loop} 740 718 0 0 0.3 0.3 {}
T {1 uA, a tenth
of the reference} -555 58 0 0 0.25 0.25 {}
T {PTAT drop of
the shift} -530 180 0 0 0.25 0.25 {}
T {4 pF bypass, so the
followers drive VBPR
at loop frequencies} -975 150 0 0 0.25 0.25 {}
T {1 uA, half a
bank unit} -280 415 0 0 0.25 0.25 {}
T {NMOS then PMOS follower
hold VBPR over DBP by a
shift that grows when hot,
so MPC stays saturated} -750 445 0 0 0.3 0.3 {}
T {power-down inverter} -760 570 0 0 0.25 0.25 {}
T {PD holds DBN at VSS,
so MNF cannot lift VBNR
into the VBN clamp} -400 590 0 0 0.25 0.25 {}
T {PDB holds SL at VDD,
so MPL cannot pull VBPR
down against the VBP clamp} -400 730 0 0 0.25 0.25 {}
N 1000 0 1000 40 {}
N 1000 100 1000 140 {}
N 1000 200 1000 240 {}
N 1000 300 1000 340 {}
N 1000 400 1000 440 {}
N 1000 500 1000 530 {}
N 830 200 1000 200 {}
N 830 260 830 400 {}
N 830 400 1000 400 {}
N 830 230 900 230 {}
N 790 230 760 230 {}
N 670 380 670 0 {}
N 670 410 670 440 {}
N 670 470 600 470 {}
N 1000 750 1000 720 {}
N 1000 810 1000 850 {}
N 1000 910 1000 950 {}
N 1000 1010 1000 1050 {}
N 1000 1110 1000 1150 {}
N 1000 1210 1000 1300 {}
N 830 850 1000 850 {}
N 830 910 830 1010 {}
N 830 1010 1000 1010 {}
N 830 880 900 880 {}
N 790 880 760 880 {}
N 560 780 490 780 {}
N 560 810 560 840 {}
N 560 870 560 1300 {}
N 560 750 560 700 {}
N 560 700 320 700 {}
N 560 700 560 620 {}
N 280 670 280 0 {}
N 280 700 210 700 {}
N 280 730 280 870 {}
N 280 870 520 870 {}
N 40 620 40 0 {}
N 40 720 40 1300 {}
N 40 650 40 690 {}
N 0 620 -20 620 {}
N -20 620 -20 720 {}
N -20 720 0 720 {}
N 40 670 80 670 {}
N 40 0 1000 0 {}
N 40 1300 1000 1300 {}
N 1000 440 1000 500 {}
N 1000 750 1000 810 {}
N 710 470 760 470 {}
N 600 780 650 780 {}
N 670 500 670 520 {}
N 670 520 670 540 {}
N 600 520 670 520 {}
N 600 580 600 600 {}
N 580 380 630 380 {}
N 560 620 635 620 {}
N 635 620 680 620 {}
N 635 620 635 630 {}
N 635 690 635 705 {}
N 635 705 970 705 {}
N 970 645 970 625 {}
N -650 20 -650 50 {}
N -650 50 -650 80 {}
N -690 80 -730 80 {}
N -650 110 -650 140 {}
N -650 140 -650 170 {}
N -650 140 -990 140 {}
N -990 140 -990 170 {}
N -650 140 -550 140 {}
N -650 230 -650 260 {}
N -990 230 -990 260 {}
N -990 260 -650 260 {}
N -650 260 -650 330 {}
N -650 330 -650 360 {}
N -650 390 -650 420 {}
N -610 360 -390 360 {}
N -390 280 -390 265 {}
N -430 310 -470 310 {}
N -390 310 -300 310 {}
N -390 340 -390 360 {}
N -390 360 -390 400 {}
N -390 430 -390 460 {}
N -390 460 -390 490 {}
N -430 430 -470 430 {}
N -620 670 -620 710 {lab=PDB}
N -620 690 -560 690 {lab=PDB}
N -660 640 -680 640 {lab=PD}
N -660 740 -680 740 {lab=PD}
N -680 640 -680 740 {lab=PD}
N -720 690 -680 690 {lab=PD}
N -620 610 -620 590 {lab=VDD}
N -620 770 -620 790 {lab=VSS}
N -620 640 -590 640 {lab=VDD}
N -620 740 -590 740 {lab=VSS}
N -440 610 -440 590 {lab=DBN}
N -440 670 -440 690 {lab=VSS}
N -480 640 -510 640 {lab=PD}
N -440 640 -410 640 {lab=VSS}
N -440 730 -440 710 {lab=VDD}
N -440 790 -440 810 {lab=SL}
N -480 760 -510 760 {lab=PDB}
N -440 760 -410 760 {lab=VDD}
C {sg13g2_pr/rppd.sym} 1000 70 0 0 {name=RP1
w=0.5u
l=2.2u
b=0
m=1
model=rppd
body=VDD
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1000 170 0 0 {name=RH1
w=0.5u
l=4.7u
b=0
m=1
model=rhigh
body=VDD
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 270 0 0 {name=RP2
w=0.5u
l=52.6u
b=0
m=1
model=rppd
body=VDD
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1000 370 0 0 {name=RH2
w=0.5u
l=18.4u
b=0
m=1
model=rhigh
body=VDD
spiceprefix=X}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l1 sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l2 sig_type=std_logic lab=XPA}
C {devices/lab_pin.sym} 1000 320 0 0 {name=l3 sig_type=std_logic lab=XPC}
C {devices/iopin.sym} 1000 530 0 0 {name=p1 lab=VXPR sim_pinnumber=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 810 230 0 0 {name=SP
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 230 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 230 0 0 {name=l7 sig_type=std_logic lab=RANGEB}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 380 0 0 {name=MPB
l=0.5u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 690 470 0 1 {name=MPC
l=0.3u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/iopin.sym} 670 425 0 1 {name=p10 lab=XPM sim_pinnumber=12}
C {devices/lab_pin.sym} 600 470 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 670 540 0 0 {name=p2 lab=DBP sim_pinnumber=13}
C {sg13g2_pr/rhigh.sym} 1000 880 0 0 {name=RN2
w=0.5u
l=24.4u
b=0
m=1
model=rhigh
body=VSS
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 980 0 0 {name=RP4
w=0.5u
l=21.8u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1000 1080 0 0 {name=RH3
w=0.5u
l=6.3u
b=0
m=1
model=rhigh
body=VSS
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1000 1180 0 0 {name=RP3
w=0.5u
l=2.1u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {devices/iopin.sym} 1000 720 0 0 {name=p3 lab=VXNR sim_pinnumber=5}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l12 sig_type=std_logic lab=XND}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l13 sig_type=std_logic lab=XNA}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l14 sig_type=std_logic lab=XNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 810 880 0 0 {name=SN
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 880 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 880 0 0 {name=l16 sig_type=std_logic lab=RANGE}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 780 0 1 {name=MNC
l=3u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 870 0 0 {name=MNB
l=3u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 490 780 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 560 825 0 0 {name=p12 lab=XNM sim_pinnumber=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 1 {name=MNF
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} 680 620 0 0 {name=p4 lab=DBN sim_pinnumber=4}
C {devices/lab_pin.sym} 210 700 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 280 870 0 1 {name=p5 lab=VBNR sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 620 0 0 {name=MI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 720 0 0 {name=MI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/iopin.sym} -20 620 0 1 {name=p6 lab=RANGE sim_pinnumber=3}
C {devices/lab_pin.sym} 80 670 0 1 {name=l21 sig_type=std_logic lab=RANGEB}
C {devices/iopin.sym} 40 0 0 1 {name=p7 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 40 1300 0 1 {name=p8 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 760 470 0 0 {name=p9 lab=VCPM sim_pinnumber=11}
C {devices/iopin.sym} 650 780 0 0 {name=p11 lab=VCNM sim_pinnumber=9}
C {sg13g2_pr/sg13_lv_pmos.sym} -670 80 0 0 {name=MPS
l=8u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -650 200 0 0 {name=RL
w=0.5u
l=240u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -990 200 0 1 {name=CRL
w=52u
l=52u
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -630 360 0 1 {name=MPL
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -410 310 0 0 {name=MNL
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -410 430 0 0 {name=MNS
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -650 20 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -390 265 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -650 420 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -300 310 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -390 490 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -470 310 0 0 {name=l35 sig_type=std_logic lab=DBP}
C {devices/lab_wire.sym} -500 360 0 0 {name=l37 sig_type=std_logic lab=SL}
C {devices/lab_wire.sym} -810 260 0 0 {name=l38 sig_type=std_logic lab=SP}
C {devices/iopin.sym} -550 140 0 0 {name=p13 lab=VBPR sim_pinnumber=7}
C {devices/iopin.sym} -730 80 0 1 {name=p14 lab=PREF sim_pinnumber=14}
C {devices/iopin.sym} -470 430 0 1 {name=p15 lab=NREF sim_pinnumber=15}
C {devices/lab_pin.sym} 580 380 0 0 {name=l41 sig_type=std_logic lab=VBPR}
C {sg13g2_pr/cap_cmim.sym} 600 550 0 1 {name=CDP
w=20u
l=20u
m=1
model=cap_cmim
spiceprefix=X}
C {devices/lab_pin.sym} 600 600 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 635 660 0 1 {name=CD
w=35u
l=35u
m=1
model=cap_cmim
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 970 675 2 1 {name=RD
w=0.5u
l=40u
b=0
m=1
model=rppd
body=VSS
spiceprefix=X}
C {devices/lab_wire.sym} 900 705 0 0 {name=l39 sig_type=std_logic lab=DBNZ}
C {devices/lab_pin.sym} 970 625 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 640 0 0 {name=MIP1
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 740 0 0 {name=MIP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 640 0 0 {name=MCD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 760 0 0 {name=MCL
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/iopin.sym} -720 690 0 1 {name=p16 lab=PD sim_pinnumber=16}
C {devices/lab_wire.sym} -560 690 0 0 {name=l50 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -620 590 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -620 790 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -590 640 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -590 740 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 590 0 0 {name=l55 sig_type=std_logic lab=DBN}
C {devices/lab_pin.sym} -440 690 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -510 640 0 0 {name=l57 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -410 640 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 710 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -440 810 0 0 {name=l60 sig_type=std_logic lab=SL}
C {devices/lab_pin.sym} -510 760 0 0 {name=l61 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} -410 760 0 1 {name=l62 sig_type=std_logic lab=VDD}
