* cinchbias supply bench
* ----------------------------------------------------------------------------
* supply.sp   output current against VDD at 0.6 V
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

.control
dc Vdd 1.08 1.32 10m

let vdd     = v(VDD)
let sink0   = -i(Vms0)
let sink1   = -i(Vms1)
let sink2   = -i(Vms2)
let sink3   = -i(Vms3)
let source0 = i(Vmq0)
let source1 = i(Vmq1)
let source2 = i(Vmq2)
let source3 = i(Vmq3)

set wr_singlescale
set wr_vecnames
wrdata supply.dat vdd sink0 sink1 sink2 sink3 source0 source1 source2 source3
.endc
.end
