* cinchbias array operating point bench
* ----------------------------------------------------------------------------
* array.sp   saturation margin of the array, masters and booster pairs
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

* supply and range
Vdd     VDD    0      {vdd}
Erange  RIN    0      VDD  0  {range}
Rrange  RIN    RANGE  1k

xpins VDD PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* outputs held at 0.6 V
Vhold  HOLD  0  0.6
Vms0   SINK0    HOLD  0
Vms1   SINK1    HOLD  0
Vms2   SINK2    HOLD  0
Vms3   SINK3    HOLD  0
Vmq0   SOURCE0  HOLD  0
Vmq1   SOURCE1  HOLD  0
Vmq2   SOURCE2  HOLD  0
Vmq3   SOURCE3  HOLD  0

* probe copies
* Device names inside an extracted leaf are not stable, so each device is
* copied here at its own gate, source, drain and body voltages, buffered so
* that the copy loads nothing, and its saturation voltage is read from the
* copy. Array devices are copied as one finger, masters and booster pairs
* whole.
.param wb = 10u  lb = 3u   wc = 10u  lc = 3u
.param wp = 10u  lp = 0.5u wq = 10u  lq = 0.3u

* buffered nodes
EVBN   PVBN   0  xdut.VBN  0  1
EVBP   PVBP   0  xdut.VBP  0  1
EVXN   PVXN   0  xdut.VXN  0  1
EVXP   PVXP   0  xdut.VXP  0  1
EVBNR  PVBNR  0  xdut.VBNR  0  1
EVBPR  PVBPR  0  xdut.VBPR  0  1
EDBN   PDBN   0  xdut.DBN  0  1
EDBP   PDBP   0  xdut.DBP  0  1
EVCNM  PVCNM  0  xdut.VCNM  0  1
EXNM   PXNM   0  xdut.XNM  0  1
EVCPM  PVCPM  0  xdut.VCPM  0  1
EXPM   PXPM   0  xdut.XPM  0  1
EVCN0  PVCN0  0  xdut.VCN0  0  1
EVCN1  PVCN1  0  xdut.VCN1  0  1
EVCN2  PVCN2  0  xdut.VCN2  0  1
EVCN3  PVCN3  0  xdut.VCN3  0  1
EVCP0  PVCP0  0  xdut.VCP0  0  1
EVCP1  PVCP1  0  xdut.VCP1  0  1
EVCP2  PVCP2  0  xdut.VCP2  0  1
EVCP3  PVCP3  0  xdut.VCP3  0  1
EXS0   PXS0   0  xdut.XS0  0  1
EXS1   PXS1   0  xdut.XS1  0  1
EXS2   PXS2   0  xdut.XS2  0  1
EXS3   PXS3   0  xdut.XS3  0  1
EXP0   PXP0   0  xdut.XP0  0  1
EXP1   PXP1   0  xdut.XP1  0  1
EXP2   PXP2   0  xdut.XP2  0  1
EXP3   PXP3   0  xdut.XP3  0  1
* booster internal nodes
ETNm   PTNm   0  xdut.xbnm.TAIL  0  1
EN1Nm  PN1Nm  0  xdut.xbnm.N1    0  1
ETPm   PTPm   0  xdut.xbpm.TAIL  0  1
EF1Pm  PF1Pm  0  xdut.xbpm.F1    0  1
EF2Pm  PF2Pm  0  xdut.xbpm.F2    0  1
ETN0   PTN0   0  xdut.xbn0.TAIL  0  1
EN1N0  PN1N0  0  xdut.xbn0.N1    0  1
ETP0   PTP0   0  xdut.xbp0.TAIL  0  1
EF1P0  PF1P0  0  xdut.xbp0.F1    0  1
EF2P0  PF2P0  0  xdut.xbp0.F2    0  1
ETN1   PTN1   0  xdut.xbn1.TAIL  0  1
EN1N1  PN1N1  0  xdut.xbn1.N1    0  1
ETP1   PTP1   0  xdut.xbp1.TAIL  0  1
EF1P1  PF1P1  0  xdut.xbp1.F1    0  1
EF2P1  PF2P1  0  xdut.xbp1.F2    0  1
ETN2   PTN2   0  xdut.xbn2.TAIL  0  1
EN1N2  PN1N2  0  xdut.xbn2.N1    0  1
ETP2   PTP2   0  xdut.xbp2.TAIL  0  1
EF1P2  PF1P2  0  xdut.xbp2.F1    0  1
EF2P2  PF2P2  0  xdut.xbp2.F2    0  1
ETN3   PTN3   0  xdut.xbn3.TAIL  0  1
EN1N3  PN1N3  0  xdut.xbn3.N1    0  1
ETP3   PTP3   0  xdut.xbp3.TAIL  0  1
EF1P3  PF1P3  0  xdut.xbp3.F1    0  1
EF2P3  PF2P3  0  xdut.xbp3.F2    0  1

* array fingers
XB0  PXS0  PVBN   0     0    sg13_lv_nmos  w={wb}  l={lb}  ng=1
XB1  PXS1  PVBN   0     0    sg13_lv_nmos  w={wb}  l={lb}  ng=1
XB2  PXS2  PVBN   0     0    sg13_lv_nmos  w={wb}  l={lb}  ng=1
XB3  PXS3  PVBN   0     0    sg13_lv_nmos  w={wb}  l={lb}  ng=1
XC0  HOLD  PVCN0  PXS0  0    sg13_lv_nmos  w={wc}  l={lc}  ng=1
XC1  HOLD  PVCN1  PXS1  0    sg13_lv_nmos  w={wc}  l={lc}  ng=1
XC2  HOLD  PVCN2  PXS2  0    sg13_lv_nmos  w={wc}  l={lc}  ng=1
XC3  HOLD  PVCN3  PXS3  0    sg13_lv_nmos  w={wc}  l={lc}  ng=1
XP0  PXP0  PVBP   VDD   VDD  sg13_lv_pmos  w={wp}  l={lp}  ng=1
XP1  PXP1  PVBP   VDD   VDD  sg13_lv_pmos  w={wp}  l={lp}  ng=1
XP2  PXP2  PVBP   VDD   VDD  sg13_lv_pmos  w={wp}  l={lp}  ng=1
XP3  PXP3  PVBP   VDD   VDD  sg13_lv_pmos  w={wp}  l={lp}  ng=1
XQ0  HOLD  PVCP0  PXP0  VDD  sg13_lv_pmos  w={wq}  l={lq}  ng=1
XQ1  HOLD  PVCP1  PXP1  VDD  sg13_lv_pmos  w={wq}  l={lq}  ng=1
XQ2  HOLD  PVCP2  PXP2  VDD  sg13_lv_pmos  w={wq}  l={lq}  ng=1
XQ3  HOLD  PVCP3  PXP3  VDD  sg13_lv_pmos  w={wq}  l={lq}  ng=1

* masters
XMNC  PDBN   PVCNM  PXNM   0    sg13_lv_nmos  w=20u  l=3u    ng=2
XMNB  PXNM   PVBNR  0      0    sg13_lv_nmos  w=40u  l=3u    ng=4
XMPB  PXPM   PVBPR  VDD    VDD  sg13_lv_pmos  w=30u  l=0.5u  ng=3
XMPC  PDBP   PVCPM  PXPM   VDD  sg13_lv_pmos  w=40u  l=0.3u  ng=4

* booster input pairs, reference side and sensing side
* Each sink booster device is a stack of two, and the drain-side one is the
* one that must stay saturated.
XINmA PINm   PVXN  PTNm  PTNm  sg13_lv_pmos  w=1u  l=10u  ng=1
XINmB PN1Nm  PVXN  PINm  PTNm  sg13_lv_pmos  w=1u  l=10u  ng=1
XSNmA PSNm   PXNM  PTNm  PTNm  sg13_lv_pmos  w=1u  l=10u  ng=1
XSNmB PVCNM  PXNM  PSNm  PTNm  sg13_lv_pmos  w=1u  l=10u  ng=1
XIN0A PIN0   PVXN  PTN0  PTN0  sg13_lv_pmos  w=1u  l=10u  ng=1
XIN0B PN1N0  PVXN  PIN0  PTN0  sg13_lv_pmos  w=1u  l=10u  ng=1
XSN0A PSN0   PXS0  PTN0  PTN0  sg13_lv_pmos  w=1u  l=10u  ng=1
XSN0B PVCN0  PXS0  PSN0  PTN0  sg13_lv_pmos  w=1u  l=10u  ng=1
XIN1A PIN1   PVXN  PTN1  PTN1  sg13_lv_pmos  w=1u  l=10u  ng=1
XIN1B PN1N1  PVXN  PIN1  PTN1  sg13_lv_pmos  w=1u  l=10u  ng=1
XSN1A PSN1   PXS1  PTN1  PTN1  sg13_lv_pmos  w=1u  l=10u  ng=1
XSN1B PVCN1  PXS1  PSN1  PTN1  sg13_lv_pmos  w=1u  l=10u  ng=1
XIN2A PIN2   PVXN  PTN2  PTN2  sg13_lv_pmos  w=1u  l=10u  ng=1
XIN2B PN1N2  PVXN  PIN2  PTN2  sg13_lv_pmos  w=1u  l=10u  ng=1
XSN2A PSN2   PXS2  PTN2  PTN2  sg13_lv_pmos  w=1u  l=10u  ng=1
XSN2B PVCN2  PXS2  PSN2  PTN2  sg13_lv_pmos  w=1u  l=10u  ng=1
XIN3A PIN3   PVXN  PTN3  PTN3  sg13_lv_pmos  w=1u  l=10u  ng=1
XIN3B PN1N3  PVXN  PIN3  PTN3  sg13_lv_pmos  w=1u  l=10u  ng=1
XSN3A PSN3   PXS3  PTN3  PTN3  sg13_lv_pmos  w=1u  l=10u  ng=1
XSN3B PVCN3  PXS3  PSN3  PTN3  sg13_lv_pmos  w=1u  l=10u  ng=1
XIPm  PF1Pm  PVXP  PTPm  0  sg13_lv_nmos  w=1u  l=4u  ng=1
XSPm  PF2Pm  PXPM  PTPm  0  sg13_lv_nmos  w=1u  l=4u  ng=1
XIP0  PF1P0  PVXP  PTP0  0  sg13_lv_nmos  w=1u  l=4u  ng=1
XSP0  PF2P0  PXP0  PTP0  0  sg13_lv_nmos  w=1u  l=4u  ng=1
XIP1  PF1P1  PVXP  PTP1  0  sg13_lv_nmos  w=1u  l=4u  ng=1
XSP1  PF2P1  PXP1  PTP1  0  sg13_lv_nmos  w=1u  l=4u  ng=1
XIP2  PF1P2  PVXP  PTP2  0  sg13_lv_nmos  w=1u  l=4u  ng=1
XSP2  PF2P2  PXP2  PTP2  0  sg13_lv_nmos  w=1u  l=4u  ng=1
XIP3  PF1P3  PVXP  PTP3  0  sg13_lv_nmos  w=1u  l=4u  ng=1
XSP3  PF2P3  PXP3  PTP3  0  sg13_lv_nmos  w=1u  l=4u  ng=1

.control
op

* margin of each copy, vds less vdsat, in mV, worst of each group
let m0 = 1000 * (abs(@n.xb0.nsg13_lv_nmos[vds]) - abs(@n.xb0.nsg13_lv_nmos[vdss]))
let m1 = 1000 * (abs(@n.xb1.nsg13_lv_nmos[vds]) - abs(@n.xb1.nsg13_lv_nmos[vdss]))
let m2 = 1000 * (abs(@n.xb2.nsg13_lv_nmos[vds]) - abs(@n.xb2.nsg13_lv_nmos[vdss]))
let m3 = 1000 * (abs(@n.xb3.nsg13_lv_nmos[vds]) - abs(@n.xb3.nsg13_lv_nmos[vdss]))
let bottom_sink_mv = min(min(min(m0, m1), m2), m3)
let m0 = 1000 * (abs(@n.xc0.nsg13_lv_nmos[vds]) - abs(@n.xc0.nsg13_lv_nmos[vdss]))
let m1 = 1000 * (abs(@n.xc1.nsg13_lv_nmos[vds]) - abs(@n.xc1.nsg13_lv_nmos[vdss]))
let m2 = 1000 * (abs(@n.xc2.nsg13_lv_nmos[vds]) - abs(@n.xc2.nsg13_lv_nmos[vdss]))
let m3 = 1000 * (abs(@n.xc3.nsg13_lv_nmos[vds]) - abs(@n.xc3.nsg13_lv_nmos[vdss]))
let cascode_sink_mv = min(min(min(m0, m1), m2), m3)
let m0 = 1000 * (abs(@n.xp0.nsg13_lv_pmos[vds]) - abs(@n.xp0.nsg13_lv_pmos[vdss]))
let m1 = 1000 * (abs(@n.xp1.nsg13_lv_pmos[vds]) - abs(@n.xp1.nsg13_lv_pmos[vdss]))
let m2 = 1000 * (abs(@n.xp2.nsg13_lv_pmos[vds]) - abs(@n.xp2.nsg13_lv_pmos[vdss]))
let m3 = 1000 * (abs(@n.xp3.nsg13_lv_pmos[vds]) - abs(@n.xp3.nsg13_lv_pmos[vdss]))
let bottom_source_mv = min(min(min(m0, m1), m2), m3)
let m0 = 1000 * (abs(@n.xq0.nsg13_lv_pmos[vds]) - abs(@n.xq0.nsg13_lv_pmos[vdss]))
let m1 = 1000 * (abs(@n.xq1.nsg13_lv_pmos[vds]) - abs(@n.xq1.nsg13_lv_pmos[vdss]))
let m2 = 1000 * (abs(@n.xq2.nsg13_lv_pmos[vds]) - abs(@n.xq2.nsg13_lv_pmos[vdss]))
let m3 = 1000 * (abs(@n.xq3.nsg13_lv_pmos[vds]) - abs(@n.xq3.nsg13_lv_pmos[vdss]))
let cascode_source_mv = min(min(min(m0, m1), m2), m3)
let m0 = 1000 * (abs(@n.xmnc.nsg13_lv_nmos[vds]) - abs(@n.xmnc.nsg13_lv_nmos[vdss]))
let m1 = 1000 * (abs(@n.xmnb.nsg13_lv_nmos[vds]) - abs(@n.xmnb.nsg13_lv_nmos[vdss]))
let master_sink_mv = min(m0, m1)
let m0 = 1000 * (abs(@n.xmpb.nsg13_lv_pmos[vds]) - abs(@n.xmpb.nsg13_lv_pmos[vdss]))
let m1 = 1000 * (abs(@n.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xmpc.nsg13_lv_pmos[vdss]))
let master_source_mv = min(m0, m1)
let m0 = 1000 * (abs(@n.xinmb.nsg13_lv_pmos[vds]) - abs(@n.xinmb.nsg13_lv_pmos[vdss]))
let m1 = 1000 * (abs(@n.xsnmb.nsg13_lv_pmos[vds]) - abs(@n.xsnmb.nsg13_lv_pmos[vdss]))
let m2 = 1000 * (abs(@n.xin0b.nsg13_lv_pmos[vds]) - abs(@n.xin0b.nsg13_lv_pmos[vdss]))
let m3 = 1000 * (abs(@n.xsn0b.nsg13_lv_pmos[vds]) - abs(@n.xsn0b.nsg13_lv_pmos[vdss]))
let m4 = 1000 * (abs(@n.xin1b.nsg13_lv_pmos[vds]) - abs(@n.xin1b.nsg13_lv_pmos[vdss]))
let m5 = 1000 * (abs(@n.xsn1b.nsg13_lv_pmos[vds]) - abs(@n.xsn1b.nsg13_lv_pmos[vdss]))
let m6 = 1000 * (abs(@n.xin2b.nsg13_lv_pmos[vds]) - abs(@n.xin2b.nsg13_lv_pmos[vdss]))
let m7 = 1000 * (abs(@n.xsn2b.nsg13_lv_pmos[vds]) - abs(@n.xsn2b.nsg13_lv_pmos[vdss]))
let m8 = 1000 * (abs(@n.xin3b.nsg13_lv_pmos[vds]) - abs(@n.xin3b.nsg13_lv_pmos[vdss]))
let m9 = 1000 * (abs(@n.xsn3b.nsg13_lv_pmos[vds]) - abs(@n.xsn3b.nsg13_lv_pmos[vdss]))
let booster_sink_mv = min(min(min(min(min(min(min(min(min(m0, m1), m2), m3), m4), m5), m6), m7), m8), m9)
let m0 = 1000 * (abs(@n.xipm.nsg13_lv_nmos[vds]) - abs(@n.xipm.nsg13_lv_nmos[vdss]))
let m1 = 1000 * (abs(@n.xspm.nsg13_lv_nmos[vds]) - abs(@n.xspm.nsg13_lv_nmos[vdss]))
let m2 = 1000 * (abs(@n.xip0.nsg13_lv_nmos[vds]) - abs(@n.xip0.nsg13_lv_nmos[vdss]))
let m3 = 1000 * (abs(@n.xsp0.nsg13_lv_nmos[vds]) - abs(@n.xsp0.nsg13_lv_nmos[vdss]))
let m4 = 1000 * (abs(@n.xip1.nsg13_lv_nmos[vds]) - abs(@n.xip1.nsg13_lv_nmos[vdss]))
let m5 = 1000 * (abs(@n.xsp1.nsg13_lv_nmos[vds]) - abs(@n.xsp1.nsg13_lv_nmos[vdss]))
let m6 = 1000 * (abs(@n.xip2.nsg13_lv_nmos[vds]) - abs(@n.xip2.nsg13_lv_nmos[vdss]))
let m7 = 1000 * (abs(@n.xsp2.nsg13_lv_nmos[vds]) - abs(@n.xsp2.nsg13_lv_nmos[vdss]))
let m8 = 1000 * (abs(@n.xip3.nsg13_lv_nmos[vds]) - abs(@n.xip3.nsg13_lv_nmos[vdss]))
let m9 = 1000 * (abs(@n.xsp3.nsg13_lv_nmos[vds]) - abs(@n.xsp3.nsg13_lv_nmos[vdss]))
let booster_source_mv = min(min(min(min(min(min(min(min(min(m0, m1), m2), m3), m4), m5), m6), m7), m8), m9)
let sat_margin_mv = min(min(min(bottom_sink_mv, cascode_sink_mv), min(bottom_source_mv, cascode_source_mv)), min(min(master_sink_mv, master_source_mv), min(booster_sink_mv, booster_source_mv)))
let vx_sink0   = v(xdut.XS0)
let vx_source0 = v(VDD) - v(xdut.XP0)
let vx_sink_master   = v(xdut.XNM)
let vx_source_master = v(VDD) - v(xdut.XPM)
let gate_sink0   = v(xdut.VCN0)
let gate_source0 = v(VDD) - v(xdut.VCP0)
let master_drain_p = v(xdut.DBP)
let master_shift_p = v(xdut.VBPR) - v(xdut.DBP)
print bottom_sink_mv cascode_sink_mv bottom_source_mv cascode_source_mv
print master_sink_mv master_source_mv booster_sink_mv booster_source_mv
print vx_sink0 vx_source0 vx_sink_master vx_source_master gate_sink0 gate_source0
print master_drain_p master_shift_p
print sat_margin_mv
.endc
.end
