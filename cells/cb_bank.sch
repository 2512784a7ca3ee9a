v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_bank  range-select unit mirror bank} -450 1270 0 0 0.5 0.5 {}
T {PMOS units into the NMOS master} 940 -70 0 0 0.3 0.3 {}
T {PMOS units into the NMOS replica} 2180 -70 0 0 0.3 0.3 {}
T {NMOS units out of the PMOS master} 940 1165 0 0 0.3 0.3 {}
T {NMOS units out of the PMOS replica} 2180 1165 0 0 0.3 0.3 {}
T {follower bias} 290 1165 0 0 0.3 0.3 {}
T {cascode bias} -60 -70 0 0 0.3 0.3 {}
T {range buffer} 360 150 0 0 0.3 0.3 {}
T {unit copy, 2 uA into
the diode stack} 140 105 0 0 0.25 0.25 {}
T {diode copy of the
unit cascode} -380 860 0 0 0.25 0.25 {}
T {diode copy of the unit,
holds each unit at
Vds = NREF} -380 1000 0 0 0.25 0.25 {}
T {two units, 4 uA keeps
the VBNR pole well above
the loop crossover} 290 660 0 0 0.25 0.25 {}
T {minimum inverters,
RANGE sees one gate} 360 470 0 0 0.25 0.25 {}
T {2 uA each,
copy of the reference PMOS} 3270 105 0 0 0.25 0.25 {}
T {L = 0.5u leaks least hot
unit 0 is always on to match} 3270 245 0 0 0.25 0.25 {}
T {two short series switches leak
far less hot than one, because
lv NMOS Vt is higher at
minimum L} 3270 650 0 0 0.25 0.25 {}
T {cascode against DIBL} 3270 855 0 0 0.25 0.25 {}
T {2 uA each,
copy of the reference NMOS} 3270 995 0 0 0.25 0.25 {}
N -450 0 20 0 {lab=VDD}
N -450 60 -50 60 {lab=PREF}
N -450 310 370 310 {lab=RANGE}
N -450 1070 300 1070 {lab=NREF}
N -450 1130 20 1130 {lab=VSS}
N -50 60 950 60 {lab=PREF}
N -50 60 -50 120 {lab=PREF}
N -90 820 -50 820 {lab=NCAS}
N -50 820 20 820 {lab=NCAS}
N -50 820 -50 870 {lab=NCAS}
N -50 960 20 960 {lab=NCD}
N -50 960 -50 1010 {lab=NCD}
N -50 120 -20 120 {lab=PREF}
N -50 870 -20 870 {lab=NCAS}
N -50 1010 -20 1010 {lab=NCD}
N 20 0 20 120 {lab=VDD}
N 20 0 1020 0 {lab=VDD}
N 20 150 20 820 {lab=NCAS}
N 20 820 20 840 {lab=NCAS}
N 20 870 120 870 {lab=VSS}
N 20 900 20 960 {lab=NCD}
N 20 960 20 980 {lab=NCD}
N 20 1010 120 1010 {lab=VSS}
N 20 1010 20 1130 {lab=VSS}
N 20 1130 370 1130 {lab=VSS}
N 120 870 120 1010 {lab=VSS}
N 260 950 300 950 {lab=NCAS}
N 300 870 300 950 {lab=NCAS}
N 300 950 520 950 {lab=NCAS}
N 300 1010 300 1070 {lab=NREF}
N 300 1070 520 1070 {lab=NREF}
N 300 870 330 870 {lab=NCAS}
N 300 1010 330 1010 {lab=NREF}
N 370 250 370 310 {lab=RANGE}
N 370 310 370 370 {lab=RANGE}
N 370 370 400 370 {lab=RANGE}
N 370 800 590 800 {lab=VBNR}
N 370 800 370 840 {lab=VBNR}
N 370 870 470 870 {lab=VSS}
N 370 900 370 980 {lab=NC0}
N 370 1010 470 1010 {lab=VSS}
N 370 1010 370 1130 {lab=VSS}
N 370 1130 590 1130 {lab=VSS}
N 370 250 400 250 {lab=RANGE}
N 440 190 440 250 {lab=VDD}
N 440 280 440 310 {lab=RANGEB}
N 440 310 440 340 {lab=RANGEB}
N 440 310 630 310 {lab=RANGEB}
N 440 370 440 430 {lab=VSS}
N 470 870 470 1010 {lab=VSS}
N 520 870 520 950 {lab=NCAS}
N 520 950 950 950 {lab=NCAS}
N 520 1010 520 1070 {lab=NREF}
N 520 1070 950 1070 {lab=NREF}
N 520 870 550 870 {lab=NCAS}
N 520 1010 550 1010 {lab=NREF}
N 590 800 740 800 {lab=VBNR}
N 590 800 590 840 {lab=VBNR}
N 590 870 690 870 {lab=VSS}
N 590 900 590 980 {lab=NC1}
N 590 1010 690 1010 {lab=VSS}
N 590 1010 590 1130 {lab=VSS}
N 590 1130 1020 1130 {lab=VSS}
N 630 250 630 310 {lab=RANGEB}
N 630 310 630 370 {lab=RANGEB}
N 630 370 660 370 {lab=RANGEB}
N 630 250 660 250 {lab=RANGEB}
N 690 870 690 1010 {lab=VSS}
N 700 190 700 250 {lab=VDD}
N 700 280 700 310 {lab=RANGEP}
N 700 310 700 340 {lab=RANGEP}
N 700 310 780 310 {lab=RANGEP}
N 700 370 700 430 {lab=VSS}
N 740 455 3600 455 {lab=VBNR}
N 740 455 740 800 {lab=VBNR}
N 950 60 1170 60 {lab=PREF}
N 950 60 950 120 {lab=PREF}
N 950 630 950 690 {lab=VDD}
N 920 690 950 690 {lab=VDD}
N 950 690 950 750 {lab=VDD}
N 950 870 950 950 {lab=NCAS}
N 950 950 1170 950 {lab=NCAS}
N 950 1010 950 1070 {lab=NREF}
N 950 1070 1170 1070 {lab=NREF}
N 950 120 980 120 {lab=PREF}
N 940 260 980 260 {lab=VSS}
N 950 630 980 630 {lab=VDD}
N 950 750 980 750 {lab=VDD}
N 950 870 980 870 {lab=NCAS}
N 950 1010 980 1010 {lab=NREF}
N 1020 0 1020 120 {lab=VDD}
N 1020 0 1240 0 {lab=VDD}
N 1020 120 1120 120 {lab=VDD}
N 1020 150 1020 230 {lab=PA0}
N 1020 260 1120 260 {lab=VDD}
N 1020 290 1020 360 {lab=DBN}
N 1020 360 1240 360 {lab=DBN}
N 1020 535 1240 535 {lab=VBPR}
N 1020 535 1020 600 {lab=VBPR}
N 1020 630 1120 630 {lab=VSS}
N 1020 660 1020 720 {lab=NTA0}
N 1020 750 1120 750 {lab=VSS}
N 1020 780 1020 840 {lab=NAC0}
N 1020 870 1120 870 {lab=VSS}
N 1020 900 1020 980 {lab=NA0}
N 1020 1010 1120 1010 {lab=VSS}
N 1020 1010 1020 1130 {lab=VSS}
N 1020 1130 1240 1130 {lab=VSS}
N 1120 120 1120 260 {lab=VDD}
N 1120 630 1120 750 {lab=VSS}
N 1120 750 1120 870 {lab=VSS}
N 1120 870 1120 1010 {lab=VSS}
N 1170 60 1390 60 {lab=PREF}
N 1170 60 1170 120 {lab=PREF}
N 1170 260 1170 325 {lab=RANGEB}
N 1130 325 1170 325 {lab=RANGEB}
N 1170 325 1390 325 {lab=RANGEB}
N 1130 570 1170 570 {lab=RANGEP}
N 1170 570 1390 570 {lab=RANGEP}
N 1170 570 1170 630 {lab=RANGEP}
N 1170 630 1170 750 {lab=RANGEP}
N 1170 870 1170 950 {lab=NCAS}
N 1170 950 1390 950 {lab=NCAS}
N 1170 1010 1170 1070 {lab=NREF}
N 1170 1070 1390 1070 {lab=NREF}
N 1170 120 1200 120 {lab=PREF}
N 1170 260 1200 260 {lab=RANGEB}
N 1170 630 1200 630 {lab=RANGEP}
N 1170 750 1200 750 {lab=RANGEP}
N 1170 870 1200 870 {lab=NCAS}
N 1170 1010 1200 1010 {lab=NREF}
N 1240 0 1240 120 {lab=VDD}
N 1240 0 1460 0 {lab=VDD}
N 1240 120 1340 120 {lab=VDD}
N 1240 150 1240 230 {lab=PA1}
N 1240 260 1340 260 {lab=VDD}
N 1240 290 1240 360 {lab=DBN}
N 1240 360 1460 360 {lab=DBN}
N 1240 535 1460 535 {lab=VBPR}
N 1240 535 1240 600 {lab=VBPR}
N 1240 630 1340 630 {lab=VSS}
N 1240 660 1240 720 {lab=NTA1}
N 1240 750 1340 750 {lab=VSS}
N 1240 780 1240 840 {lab=NAC1}
N 1240 870 1340 870 {lab=VSS}
N 1240 900 1240 980 {lab=NA1}
N 1240 1010 1340 1010 {lab=VSS}
N 1240 1010 1240 1130 {lab=VSS}
N 1240 1130 1460 1130 {lab=VSS}
N 1340 120 1340 260 {lab=VDD}
N 1340 630 1340 750 {lab=VSS}
N 1340 750 1340 870 {lab=VSS}
N 1340 870 1340 1010 {lab=VSS}
N 1390 60 1610 60 {lab=PREF}
N 1390 60 1390 120 {lab=PREF}
N 1390 260 1390 325 {lab=RANGEB}
N 1390 325 1610 325 {lab=RANGEB}
N 1390 570 1610 570 {lab=RANGEP}
N 1390 570 1390 630 {lab=RANGEP}
N 1390 630 1390 750 {lab=RANGEP}
N 1390 870 1390 950 {lab=NCAS}
N 1390 950 1610 950 {lab=NCAS}
N 1390 1010 1390 1070 {lab=NREF}
N 1390 1070 1610 1070 {lab=NREF}
N 1390 120 1420 120 {lab=PREF}
N 1390 260 1420 260 {lab=RANGEB}
N 1390 630 1420 630 {lab=RANGEP}
N 1390 750 1420 750 {lab=RANGEP}
N 1390 870 1420 870 {lab=NCAS}
N 1390 1010 1420 1010 {lab=NREF}
N 1460 0 1460 120 {lab=VDD}
N 1460 0 1680 0 {lab=VDD}
N 1460 120 1560 120 {lab=VDD}
N 1460 150 1460 230 {lab=PA2}
N 1460 260 1560 260 {lab=VDD}
N 1460 290 1460 360 {lab=DBN}
N 1460 360 1680 360 {lab=DBN}
N 1460 535 1680 535 {lab=VBPR}
N 1460 535 1460 600 {lab=VBPR}
N 1460 630 1560 630 {lab=VSS}
N 1460 660 1460 720 {lab=NTA2}
N 1460 750 1560 750 {lab=VSS}
N 1460 780 1460 840 {lab=NAC2}
N 1460 870 1560 870 {lab=VSS}
N 1460 900 1460 980 {lab=NA2}
N 1460 1010 1560 1010 {lab=VSS}
N 1460 1010 1460 1130 {lab=VSS}
N 1460 1130 1680 1130 {lab=VSS}
N 1560 120 1560 260 {lab=VDD}
N 1560 630 1560 750 {lab=VSS}
N 1560 750 1560 870 {lab=VSS}
N 1560 870 1560 1010 {lab=VSS}
N 1610 60 1830 60 {lab=PREF}
N 1610 60 1610 120 {lab=PREF}
N 1610 260 1610 325 {lab=RANGEB}
N 1610 325 1830 325 {lab=RANGEB}
N 1610 570 1830 570 {lab=RANGEP}
N 1610 570 1610 630 {lab=RANGEP}
N 1610 630 1610 750 {lab=RANGEP}
N 1610 870 1610 950 {lab=NCAS}
N 1610 950 1830 950 {lab=NCAS}
N 1610 1010 1610 1070 {lab=NREF}
N 1610 1070 1830 1070 {lab=NREF}
N 1610 120 1640 120 {lab=PREF}
N 1610 260 1640 260 {lab=RANGEB}
N 1610 630 1640 630 {lab=RANGEP}
N 1610 750 1640 750 {lab=RANGEP}
N 1610 870 1640 870 {lab=NCAS}
N 1610 1010 1640 1010 {lab=NREF}
N 1680 0 1680 120 {lab=VDD}
N 1680 0 1900 0 {lab=VDD}
N 1680 120 1780 120 {lab=VDD}
N 1680 150 1680 230 {lab=PA3}
N 1680 260 1780 260 {lab=VDD}
N 1680 290 1680 360 {lab=DBN}
N 1680 360 1900 360 {lab=DBN}
N 1680 535 1900 535 {lab=VBPR}
N 1680 535 1680 600 {lab=VBPR}
N 1680 630 1780 630 {lab=VSS}
N 1680 660 1680 720 {lab=NTA3}
N 1680 750 1780 750 {lab=VSS}
N 1680 780 1680 840 {lab=NAC3}
N 1680 870 1780 870 {lab=VSS}
N 1680 900 1680 980 {lab=NA3}
N 1680 1010 1780 1010 {lab=VSS}
N 1680 1010 1680 1130 {lab=VSS}
N 1680 1130 1900 1130 {lab=VSS}
N 1780 120 1780 260 {lab=VDD}
N 1780 630 1780 750 {lab=VSS}
N 1780 750 1780 870 {lab=VSS}
N 1780 870 1780 1010 {lab=VSS}
N 1830 60 2190 60 {lab=PREF}
N 1830 60 1830 120 {lab=PREF}
N 1830 260 1830 325 {lab=RANGEB}
N 1830 570 1830 630 {lab=RANGEP}
N 1830 630 1830 750 {lab=RANGEP}
N 1830 870 1830 950 {lab=NCAS}
N 1830 950 2190 950 {lab=NCAS}
N 1830 1010 1830 1070 {lab=NREF}
N 1830 1070 2190 1070 {lab=NREF}
N 1830 120 1860 120 {lab=PREF}
N 1830 260 1860 260 {lab=RANGEB}
N 1830 630 1860 630 {lab=RANGEP}
N 1830 750 1860 750 {lab=RANGEP}
N 1830 870 1860 870 {lab=NCAS}
N 1830 1010 1860 1010 {lab=NREF}
N 1900 0 1900 120 {lab=VDD}
N 1900 0 2260 0 {lab=VDD}
N 1900 120 2000 120 {lab=VDD}
N 1900 150 1900 230 {lab=PA4}
N 1900 260 2000 260 {lab=VDD}
N 1900 290 1900 360 {lab=DBN}
N 1900 360 1900 400 {lab=DBN}
N 1900 400 3600 400 {lab=DBN}
N 1900 495 3600 495 {lab=VBPR}
N 1900 495 1900 535 {lab=VBPR}
N 1900 535 1900 600 {lab=VBPR}
N 1900 630 2000 630 {lab=VSS}
N 1900 660 1900 720 {lab=NTA4}
N 1900 750 2000 750 {lab=VSS}
N 1900 780 1900 840 {lab=NAC4}
N 1900 870 2000 870 {lab=VSS}
N 1900 900 1900 980 {lab=NA4}
N 1900 1010 2000 1010 {lab=VSS}
N 1900 1010 1900 1130 {lab=VSS}
N 1900 1130 2260 1130 {lab=VSS}
N 2000 120 2000 260 {lab=VDD}
N 2000 630 2000 750 {lab=VSS}
N 2000 750 2000 870 {lab=VSS}
N 2000 870 2000 1010 {lab=VSS}
N 2190 60 2410 60 {lab=PREF}
N 2190 60 2190 120 {lab=PREF}
N 2190 630 2190 690 {lab=VDD}
N 2160 690 2190 690 {lab=VDD}
N 2190 690 2190 750 {lab=VDD}
N 2190 870 2190 950 {lab=NCAS}
N 2190 950 2410 950 {lab=NCAS}
N 2190 1010 2190 1070 {lab=NREF}
N 2190 1070 2410 1070 {lab=NREF}
N 2190 120 2220 120 {lab=PREF}
N 2180 260 2220 260 {lab=VSS}
N 2190 630 2220 630 {lab=VDD}
N 2190 750 2220 750 {lab=VDD}
N 2190 870 2220 870 {lab=NCAS}
N 2190 1010 2220 1010 {lab=NREF}
N 2260 0 2260 120 {lab=VDD}
N 2260 0 2480 0 {lab=VDD}
N 2260 120 2360 120 {lab=VDD}
N 2260 150 2260 230 {lab=PB0}
N 2260 260 2360 260 {lab=VDD}
N 2260 290 2260 360 {lab=VCNR}
N 2260 360 2480 360 {lab=VCNR}
N 2260 535 2480 535 {lab=VCPR}
N 2260 535 2260 600 {lab=VCPR}
N 2260 630 2360 630 {lab=VSS}
N 2260 660 2260 720 {lab=NTB0}
N 2260 750 2360 750 {lab=VSS}
N 2260 780 2260 840 {lab=NBC0}
N 2260 870 2360 870 {lab=VSS}
N 2260 900 2260 980 {lab=NB0}
N 2260 1010 2360 1010 {lab=VSS}
N 2260 1010 2260 1130 {lab=VSS}
N 2260 1130 2480 1130 {lab=VSS}
N 2360 120 2360 260 {lab=VDD}
N 2360 630 2360 750 {lab=VSS}
N 2360 750 2360 870 {lab=VSS}
N 2360 870 2360 1010 {lab=VSS}
N 2410 60 2630 60 {lab=PREF}
N 2410 60 2410 120 {lab=PREF}
N 2410 260 2410 325 {lab=RANGEB}
N 2370 325 2410 325 {lab=RANGEB}
N 2410 325 2630 325 {lab=RANGEB}
N 2370 570 2410 570 {lab=RANGEP}
N 2410 570 2630 570 {lab=RANGEP}
N 2410 570 2410 630 {lab=RANGEP}
N 2410 630 2410 750 {lab=RANGEP}
N 2410 870 2410 950 {lab=NCAS}
N 2410 950 2630 950 {lab=NCAS}
N 2410 1010 2410 1070 {lab=NREF}
N 2410 1070 2630 1070 {lab=NREF}
N 2410 120 2440 120 {lab=PREF}
N 2410 260 2440 260 {lab=RANGEB}
N 2410 630 2440 630 {lab=RANGEP}
N 2410 750 2440 750 {lab=RANGEP}
N 2410 870 2440 870 {lab=NCAS}
N 2410 1010 2440 1010 {lab=NREF}
N 2480 0 2480 120 {lab=VDD}
N 2480 0 2700 0 {lab=VDD}
N 2480 120 2580 120 {lab=VDD}
N 2480 150 2480 230 {lab=PB1}
N 2480 260 2580 260 {lab=VDD}
N 2480 290 2480 360 {lab=VCNR}
N 2480 360 2700 360 {lab=VCNR}
N 2480 535 2700 535 {lab=VCPR}
N 2480 535 2480 600 {lab=VCPR}
N 2480 630 2580 630 {lab=VSS}
N 2480 660 2480 720 {lab=NTB1}
N 2480 750 2580 750 {lab=VSS}
N 2480 780 2480 840 {lab=NBC1}
N 2480 870 2580 870 {lab=VSS}
N 2480 900 2480 980 {lab=NB1}
N 2480 1010 2580 1010 {lab=VSS}
N 2480 1010 2480 1130 {lab=VSS}
N 2480 1130 2700 1130 {lab=VSS}
N 2580 120 2580 260 {lab=VDD}
N 2580 630 2580 750 {lab=VSS}
N 2580 750 2580 870 {lab=VSS}
N 2580 870 2580 1010 {lab=VSS}
N 2630 60 2850 60 {lab=PREF}
N 2630 60 2630 120 {lab=PREF}
N 2630 260 2630 325 {lab=RANGEB}
N 2630 325 2850 325 {lab=RANGEB}
N 2630 570 2850 570 {lab=RANGEP}
N 2630 570 2630 630 {lab=RANGEP}
N 2630 630 2630 750 {lab=RANGEP}
N 2630 870 2630 950 {lab=NCAS}
N 2630 950 2850 950 {lab=NCAS}
N 2630 1010 2630 1070 {lab=NREF}
N 2630 1070 2850 1070 {lab=NREF}
N 2630 120 2660 120 {lab=PREF}
N 2630 260 2660 260 {lab=RANGEB}
N 2630 630 2660 630 {lab=RANGEP}
N 2630 750 2660 750 {lab=RANGEP}
N 2630 870 2660 870 {lab=NCAS}
N 2630 1010 2660 1010 {lab=NREF}
N 2700 0 2700 120 {lab=VDD}
N 2700 0 2920 0 {lab=VDD}
N 2700 120 2800 120 {lab=VDD}
N 2700 150 2700 230 {lab=PB2}
N 2700 260 2800 260 {lab=VDD}
N 2700 290 2700 360 {lab=VCNR}
N 2700 360 2920 360 {lab=VCNR}
N 2700 535 2920 535 {lab=VCPR}
N 2700 535 2700 600 {lab=VCPR}
N 2700 630 2800 630 {lab=VSS}
N 2700 660 2700 720 {lab=NTB2}
N 2700 750 2800 750 {lab=VSS}
N 2700 780 2700 840 {lab=NBC2}
N 2700 870 2800 870 {lab=VSS}
N 2700 900 2700 980 {lab=NB2}
N 2700 1010 2800 1010 {lab=VSS}
N 2700 1010 2700 1130 {lab=VSS}
N 2700 1130 2920 1130 {lab=VSS}
N 2800 120 2800 260 {lab=VDD}
N 2800 630 2800 750 {lab=VSS}
N 2800 750 2800 870 {lab=VSS}
N 2800 870 2800 1010 {lab=VSS}
N 2850 60 3070 60 {lab=PREF}
N 2850 60 2850 120 {lab=PREF}
N 2850 260 2850 325 {lab=RANGEB}
N 2850 325 3070 325 {lab=RANGEB}
N 2850 570 3070 570 {lab=RANGEP}
N 2850 570 2850 630 {lab=RANGEP}
N 2850 630 2850 750 {lab=RANGEP}
N 2850 870 2850 950 {lab=NCAS}
N 2850 950 3070 950 {lab=NCAS}
N 2850 1010 2850 1070 {lab=NREF}
N 2850 1070 3070 1070 {lab=NREF}
N 2850 120 2880 120 {lab=PREF}
N 2850 260 2880 260 {lab=RANGEB}
N 2850 630 2880 630 {lab=RANGEP}
N 2850 750 2880 750 {lab=RANGEP}
N 2850 870 2880 870 {lab=NCAS}
N 2850 1010 2880 1010 {lab=NREF}
N 2920 0 2920 120 {lab=VDD}
N 2920 0 3140 0 {lab=VDD}
N 2920 120 3020 120 {lab=VDD}
N 2920 150 2920 230 {lab=PB3}
N 2920 260 3020 260 {lab=VDD}
N 2920 290 2920 360 {lab=VCNR}
N 2920 360 3140 360 {lab=VCNR}
N 2920 535 3140 535 {lab=VCPR}
N 2920 535 2920 600 {lab=VCPR}
N 2920 630 3020 630 {lab=VSS}
N 2920 660 2920 720 {lab=NTB3}
N 2920 750 3020 750 {lab=VSS}
N 2920 780 2920 840 {lab=NBC3}
N 2920 870 3020 870 {lab=VSS}
N 2920 900 2920 980 {lab=NB3}
N 2920 1010 3020 1010 {lab=VSS}
N 2920 1010 2920 1130 {lab=VSS}
N 2920 1130 3140 1130 {lab=VSS}
N 3020 120 3020 260 {lab=VDD}
N 3020 630 3020 750 {lab=VSS}
N 3020 750 3020 870 {lab=VSS}
N 3020 870 3020 1010 {lab=VSS}
N 3070 60 3070 120 {lab=PREF}
N 3070 260 3070 325 {lab=RANGEB}
N 3070 570 3070 630 {lab=RANGEP}
N 3070 630 3070 750 {lab=RANGEP}
N 3070 870 3070 950 {lab=NCAS}
N 3070 1010 3070 1070 {lab=NREF}
N 3070 120 3100 120 {lab=PREF}
N 3070 260 3100 260 {lab=RANGEB}
N 3070 630 3100 630 {lab=RANGEP}
N 3070 750 3100 750 {lab=RANGEP}
N 3070 870 3100 870 {lab=NCAS}
N 3070 1010 3100 1010 {lab=NREF}
N 3140 0 3140 120 {lab=VDD}
N 3140 120 3240 120 {lab=VDD}
N 3140 150 3140 230 {lab=PB4}
N 3140 260 3240 260 {lab=VDD}
N 3140 290 3140 360 {lab=VCNR}
N 3140 360 3600 360 {lab=VCNR}
N 3140 535 3600 535 {lab=VCPR}
N 3140 535 3140 600 {lab=VCPR}
N 3140 630 3240 630 {lab=VSS}
N 3140 660 3140 720 {lab=NTB4}
N 3140 750 3240 750 {lab=VSS}
N 3140 780 3140 840 {lab=NBC4}
N 3140 870 3240 870 {lab=VSS}
N 3140 900 3140 980 {lab=NB4}
N 3140 1010 3240 1010 {lab=VSS}
N 3140 1010 3140 1130 {lab=VSS}
N 3240 120 3240 260 {lab=VDD}
N 3240 630 3240 750 {lab=VSS}
N 3240 750 3240 870 {lab=VSS}
N 3240 870 3240 1010 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=MPA0
w=32u
l=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 260 0 0 {name=SPA0
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_wire.sym} 1020 180 0 1 {name=l1 sig_type=std_logic lab=PA0}
C {devices/lab_pin.sym} 940 260 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 120 0 0 {name=MPA1
w=32u
l=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 260 0 0 {name=SPA1
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_wire.sym} 1240 180 0 1 {name=l3 sig_type=std_logic lab=PA1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 120 0 0 {name=MPA2
w=32u
l=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=SPA2
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_wire.sym} 1460 180 0 1 {name=l4 sig_type=std_logic lab=PA2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 120 0 0 {name=MPA3
w=32u
l=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 260 0 0 {name=SPA3
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_wire.sym} 1680 180 0 1 {name=l5 sig_type=std_logic lab=PA3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 120 0 0 {name=MPA4
w=32u
l=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 260 0 0 {name=SPA4
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_wire.sym} 1900 180 0 1 {name=l6 sig_type=std_logic lab=PA4}
C {devices/lab_pin.sym} 1130 325 0 0 {name=l7 sig_type=std_logic lab=RANGEB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 120 0 0 {name=MPB0
w=32u
l=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 260 0 0 {name=SPB0
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_wire.sym} 2260 180 0 1 {name=l8 sig_type=std_logic lab=PB0}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 120 0 0 {name=MPB1
w=32u
l=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 260 0 0 {name=SPB1
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_wire.sym} 2480 180 0 1 {name=l10 sig_type=std_logic lab=PB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 120 0 0 {name=MPB2
w=32u
l=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 260 0 0 {name=SPB2
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_wire.sym} 2700 180 0 1 {name=l11 sig_type=std_logic lab=PB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 120 0 0 {name=MPB3
w=32u
l=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 260 0 0 {name=SPB3
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_wire.sym} 2920 180 0 1 {name=l12 sig_type=std_logic lab=PB3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 120 0 0 {name=MPB4
w=32u
l=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 260 0 0 {name=SPB4
w=4u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_wire.sym} 3140 180 0 1 {name=l13 sig_type=std_logic lab=PB4}
C {devices/lab_pin.sym} 2370 325 0 0 {name=l14 sig_type=std_logic lab=RANGEB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1010 0 0 {name=MNA0
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 870 0 0 {name=CNA0
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=TNA0
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 630 0 0 {name=SNA0
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 1020 922 0 1 {name=l15 sig_type=std_logic lab=NA0}
C {devices/lab_wire.sym} 1020 805 0 1 {name=l16 sig_type=std_logic lab=NAC0}
C {devices/lab_wire.sym} 1020 685 0 1 {name=l17 sig_type=std_logic lab=NTA0}
C {devices/lab_pin.sym} 920 690 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1010 0 0 {name=MNA1
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 870 0 0 {name=CNA1
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 750 0 0 {name=TNA1
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 630 0 0 {name=SNA1
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 1240 922 0 1 {name=l19 sig_type=std_logic lab=NA1}
C {devices/lab_wire.sym} 1240 805 0 1 {name=l20 sig_type=std_logic lab=NAC1}
C {devices/lab_wire.sym} 1240 685 0 1 {name=l21 sig_type=std_logic lab=NTA1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1010 0 0 {name=MNA2
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 870 0 0 {name=CNA2
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 750 0 0 {name=TNA2
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 630 0 0 {name=SNA2
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 1460 922 0 1 {name=l22 sig_type=std_logic lab=NA2}
C {devices/lab_wire.sym} 1460 805 0 1 {name=l23 sig_type=std_logic lab=NAC2}
C {devices/lab_wire.sym} 1460 685 0 1 {name=l24 sig_type=std_logic lab=NTA2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1010 0 0 {name=MNA3
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 870 0 0 {name=CNA3
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 750 0 0 {name=TNA3
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 630 0 0 {name=SNA3
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 1680 922 0 1 {name=l25 sig_type=std_logic lab=NA3}
C {devices/lab_wire.sym} 1680 805 0 1 {name=l26 sig_type=std_logic lab=NAC3}
C {devices/lab_wire.sym} 1680 685 0 1 {name=l27 sig_type=std_logic lab=NTA3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1010 0 0 {name=MNA4
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 870 0 0 {name=CNA4
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 750 0 0 {name=TNA4
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 630 0 0 {name=SNA4
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 1900 922 0 1 {name=l28 sig_type=std_logic lab=NA4}
C {devices/lab_wire.sym} 1900 805 0 1 {name=l29 sig_type=std_logic lab=NAC4}
C {devices/lab_wire.sym} 1900 685 0 1 {name=l30 sig_type=std_logic lab=NTA4}
C {devices/lab_pin.sym} 1130 570 0 0 {name=l31 sig_type=std_logic lab=RANGEP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1010 0 0 {name=MNB0
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 870 0 0 {name=CNB0
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 750 0 0 {name=TNB0
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 630 0 0 {name=SNB0
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 2260 922 0 1 {name=l32 sig_type=std_logic lab=NB0}
C {devices/lab_wire.sym} 2260 805 0 1 {name=l33 sig_type=std_logic lab=NBC0}
C {devices/lab_wire.sym} 2260 685 0 1 {name=l34 sig_type=std_logic lab=NTB0}
C {devices/lab_pin.sym} 2160 690 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 1010 0 0 {name=MNB1
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 870 0 0 {name=CNB1
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 750 0 0 {name=TNB1
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 630 0 0 {name=SNB1
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 2480 922 0 1 {name=l36 sig_type=std_logic lab=NB1}
C {devices/lab_wire.sym} 2480 805 0 1 {name=l37 sig_type=std_logic lab=NBC1}
C {devices/lab_wire.sym} 2480 685 0 1 {name=l38 sig_type=std_logic lab=NTB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1010 0 0 {name=MNB2
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 870 0 0 {name=CNB2
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 750 0 0 {name=TNB2
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 630 0 0 {name=SNB2
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 2700 922 0 1 {name=l39 sig_type=std_logic lab=NB2}
C {devices/lab_wire.sym} 2700 805 0 1 {name=l40 sig_type=std_logic lab=NBC2}
C {devices/lab_wire.sym} 2700 685 0 1 {name=l41 sig_type=std_logic lab=NTB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1010 0 0 {name=MNB3
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 870 0 0 {name=CNB3
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 750 0 0 {name=TNB3
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 630 0 0 {name=SNB3
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 2920 922 0 1 {name=l42 sig_type=std_logic lab=NB3}
C {devices/lab_wire.sym} 2920 805 0 1 {name=l43 sig_type=std_logic lab=NBC3}
C {devices/lab_wire.sym} 2920 685 0 1 {name=l44 sig_type=std_logic lab=NTB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1010 0 0 {name=MNB4
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 870 0 0 {name=CNB4
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 750 0 0 {name=TNB4
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 630 0 0 {name=SNB4
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 3140 922 0 1 {name=l45 sig_type=std_logic lab=NB4}
C {devices/lab_wire.sym} 3140 805 0 1 {name=l46 sig_type=std_logic lab=NBC4}
C {devices/lab_wire.sym} 3140 685 0 1 {name=l47 sig_type=std_logic lab=NTB4}
C {devices/lab_pin.sym} 2370 570 0 0 {name=l48 sig_type=std_logic lab=RANGEP}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1010 0 0 {name=MNC0
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 870 0 0 {name=CNC0
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 370 922 0 1 {name=l49 sig_type=std_logic lab=NC0}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 1010 0 0 {name=MNC1
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 870 0 0 {name=CNC1
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_wire.sym} 590 922 0 1 {name=l50 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 260 950 0 0 {name=l51 sig_type=std_logic lab=NCAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPB
w=32u
l=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 870 0 0 {name=MNBC
w=4u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1010 0 0 {name=MNBB
w=8u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} -90 820 0 0 {name=l52 sig_type=std_logic lab=NCAS}
C {devices/lab_wire.sym} 20 922 0 1 {name=l53 sig_type=std_logic lab=NCD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 250 0 0 {name=MI1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 370 0 0 {name=MI2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 250 0 0 {name=MI3
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 370 0 0 {name=MI4
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 700 190 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 430 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 530 310 0 0 {name=l58 sig_type=std_logic lab=RANGEB}
C {devices/lab_pin.sym} 780 310 2 0 {name=l59 sig_type=std_logic lab=RANGEP}
C {devices/iopin.sym} -450 0 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -450 1130 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -450 310 0 1 {name=p3 lab=RANGE sim_pinnumber=3}
C {devices/iopin.sym} -450 60 0 1 {name=p4 lab=PREF sim_pinnumber=10}
C {devices/iopin.sym} -450 1070 0 1 {name=p5 lab=NREF sim_pinnumber=11}
C {devices/iopin.sym} 3600 400 0 0 {name=p6 lab=DBN sim_pinnumber=12}
C {devices/iopin.sym} 3600 360 0 0 {name=p7 lab=VCNR sim_pinnumber=13}
C {devices/iopin.sym} 3600 455 0 0 {name=p8 lab=VBNR sim_pinnumber=14}
C {devices/iopin.sym} 3600 495 0 0 {name=p9 lab=VBPR sim_pinnumber=15}
C {devices/iopin.sym} 3600 535 0 0 {name=p10 lab=VCPR sim_pinnumber=16}
C {devices/iopin.sym} -450 1200 0 1 {name=p11 lab=TRIM5 sim_pinnumber=4}
C {devices/iopin.sym} -450 1240 0 1 {name=p12 lab=TRIM4 sim_pinnumber=5}
C {devices/iopin.sym} -450 1280 0 1 {name=p13 lab=TRIM3 sim_pinnumber=6}
C {devices/iopin.sym} -450 1320 0 1 {name=p14 lab=TRIM2 sim_pinnumber=7}
C {devices/iopin.sym} -450 1360 0 1 {name=p15 lab=TRIM1 sim_pinnumber=8}
C {devices/iopin.sym} -450 1400 0 1 {name=p16 lab=TRIM0 sim_pinnumber=9}
