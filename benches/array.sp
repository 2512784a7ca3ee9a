* cinchbias array operating point bench
* ----------------------------------------------------------------------------
* array.sp   saturation margin of the array fingers at 0.6 V
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice

* supply and range
Vdd     VDD    0      {vdd}
Erange  RIN    0      VDD  0  {range}
Rrange  RIN    RANGE  1k

xdut VDD 0 RANGE SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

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

* probe fingers
* Device names inside an extracted array are not stable, so each array finger
* is copied here at its own gate, source and drain voltages, buffered so that
* the copy loads nothing, and its saturation voltage is read from the copy.
* one finger of each array device
.param wb = 10u  lb = 3u   wc = 10u  lc = 3u
.param wp = 10u  lp = 0.5u wq = 10u  lq = 0.3u
EXS0  PXS0  0  xdut.xarray.XS0  0  1
EXS1  PXS1  0  xdut.xarray.XS1  0  1
EXS2  PXS2  0  xdut.xarray.XS2  0  1
EXS3  PXS3  0  xdut.xarray.XS3  0  1
EXP0  PXP0  0  xdut.xarray.XP0  0  1
EXP1  PXP1  0  xdut.xarray.XP1  0  1
EXP2  PXP2  0  xdut.xarray.XP2  0  1
EXP3  PXP3  0  xdut.xarray.XP3  0  1
EVBN  PVBN  0  xdut.VBN  0  1
EVCN  PVCN  0  xdut.VCN  0  1
EVBP  PVBP  0  xdut.VBP  0  1
EVCP  PVCP  0  xdut.VCP  0  1
XB0  PXS0  PVBN  0     0    sg13_lv_nmos  w={wb}  l={lb}  ng=1
XB1  PXS1  PVBN  0     0    sg13_lv_nmos  w={wb}  l={lb}  ng=1
XB2  PXS2  PVBN  0     0    sg13_lv_nmos  w={wb}  l={lb}  ng=1
XB3  PXS3  PVBN  0     0    sg13_lv_nmos  w={wb}  l={lb}  ng=1
XC0  HOLD  PVCN  PXS0  0    sg13_lv_nmos  w={wc}  l={lc}  ng=1
XC1  HOLD  PVCN  PXS1  0    sg13_lv_nmos  w={wc}  l={lc}  ng=1
XC2  HOLD  PVCN  PXS2  0    sg13_lv_nmos  w={wc}  l={lc}  ng=1
XC3  HOLD  PVCN  PXS3  0    sg13_lv_nmos  w={wc}  l={lc}  ng=1
XP0  PXP0  PVBP  VDD   VDD  sg13_lv_pmos  w={wp}  l={lp}  ng=1
XP1  PXP1  PVBP  VDD   VDD  sg13_lv_pmos  w={wp}  l={lp}  ng=1
XP2  PXP2  PVBP  VDD   VDD  sg13_lv_pmos  w={wp}  l={lp}  ng=1
XP3  PXP3  PVBP  VDD   VDD  sg13_lv_pmos  w={wp}  l={lp}  ng=1
XQ0  HOLD  PVCP  PXP0  VDD  sg13_lv_pmos  w={wq}  l={lq}  ng=1
XQ1  HOLD  PVCP  PXP1  VDD  sg13_lv_pmos  w={wq}  l={lq}  ng=1
XQ2  HOLD  PVCP  PXP2  VDD  sg13_lv_pmos  w={wq}  l={lq}  ng=1
XQ3  HOLD  PVCP  PXP3  VDD  sg13_lv_pmos  w={wq}  l={lq}  ng=1

.control
op

* margin of each finger, vds less vdsat, in mV
let b0 = 1000 * (abs(@n.xb0.nsg13_lv_nmos[vds]) - abs(@n.xb0.nsg13_lv_nmos[vdss]))
let b1 = 1000 * (abs(@n.xb1.nsg13_lv_nmos[vds]) - abs(@n.xb1.nsg13_lv_nmos[vdss]))
let b2 = 1000 * (abs(@n.xb2.nsg13_lv_nmos[vds]) - abs(@n.xb2.nsg13_lv_nmos[vdss]))
let b3 = 1000 * (abs(@n.xb3.nsg13_lv_nmos[vds]) - abs(@n.xb3.nsg13_lv_nmos[vdss]))
let c0 = 1000 * (abs(@n.xc0.nsg13_lv_nmos[vds]) - abs(@n.xc0.nsg13_lv_nmos[vdss]))
let c1 = 1000 * (abs(@n.xc1.nsg13_lv_nmos[vds]) - abs(@n.xc1.nsg13_lv_nmos[vdss]))
let c2 = 1000 * (abs(@n.xc2.nsg13_lv_nmos[vds]) - abs(@n.xc2.nsg13_lv_nmos[vdss]))
let c3 = 1000 * (abs(@n.xc3.nsg13_lv_nmos[vds]) - abs(@n.xc3.nsg13_lv_nmos[vdss]))
let p0 = 1000 * (abs(@n.xp0.nsg13_lv_pmos[vds]) - abs(@n.xp0.nsg13_lv_pmos[vdss]))
let p1 = 1000 * (abs(@n.xp1.nsg13_lv_pmos[vds]) - abs(@n.xp1.nsg13_lv_pmos[vdss]))
let p2 = 1000 * (abs(@n.xp2.nsg13_lv_pmos[vds]) - abs(@n.xp2.nsg13_lv_pmos[vdss]))
let p3 = 1000 * (abs(@n.xp3.nsg13_lv_pmos[vds]) - abs(@n.xp3.nsg13_lv_pmos[vdss]))
let q0 = 1000 * (abs(@n.xq0.nsg13_lv_pmos[vds]) - abs(@n.xq0.nsg13_lv_pmos[vdss]))
let q1 = 1000 * (abs(@n.xq1.nsg13_lv_pmos[vds]) - abs(@n.xq1.nsg13_lv_pmos[vdss]))
let q2 = 1000 * (abs(@n.xq2.nsg13_lv_pmos[vds]) - abs(@n.xq2.nsg13_lv_pmos[vdss]))
let q3 = 1000 * (abs(@n.xq3.nsg13_lv_pmos[vds]) - abs(@n.xq3.nsg13_lv_pmos[vdss]))

let bottom_sink_mv    = min(min(b0, b1), min(b2, b3))
let cascode_sink_mv   = min(min(c0, c1), min(c2, c3))
let bottom_source_mv  = min(min(p0, p1), min(p2, p3))
let cascode_source_mv = min(min(q0, q1), min(q2, q3))
let sat_margin_mv     = min(min(bottom_sink_mv, cascode_sink_mv), min(bottom_source_mv, cascode_source_mv))
let vx_sink0   = v(xdut.xarray.XS0)
let vx_source0 = v(VDD) - v(xdut.xarray.XP0)
print bottom_sink_mv cascode_sink_mv bottom_source_mv cascode_source_mv
print vx_sink0 vx_source0
print sat_margin_mv
.endc
.end
