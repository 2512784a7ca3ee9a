v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -40 -20 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -40 640 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -40 300 0 1 {name=p3 lab=PD sim_pinnumber=3}
C {devices/iopin.sym} 800 0 0 0 {name=p4 lab=VBN sim_pinnumber=4}
C {devices/iopin.sym} 800 40 0 0 {name=p5 lab=VBP sim_pinnumber=5}
C {devices/iopin.sym} 800 80 0 0 {name=p6 lab=VCNM sim_pinnumber=6}
C {devices/iopin.sym} 800 120 0 0 {name=p7 lab=VCN0 sim_pinnumber=7}
C {devices/iopin.sym} 800 160 0 0 {name=p8 lab=VCN1 sim_pinnumber=8}
C {devices/iopin.sym} 800 200 0 0 {name=p9 lab=VCN2 sim_pinnumber=9}
C {devices/iopin.sym} 800 240 0 0 {name=p10 lab=VCN3 sim_pinnumber=10}
C {devices/iopin.sym} 800 280 0 0 {name=p11 lab=VCPM sim_pinnumber=11}
C {devices/iopin.sym} 800 320 0 0 {name=p12 lab=VCP0 sim_pinnumber=12}
C {devices/iopin.sym} 800 360 0 0 {name=p13 lab=VCP1 sim_pinnumber=13}
C {devices/iopin.sym} 800 400 0 0 {name=p14 lab=VCP2 sim_pinnumber=14}
C {devices/iopin.sym} 800 440 0 0 {name=p15 lab=VCP3 sim_pinnumber=15}
