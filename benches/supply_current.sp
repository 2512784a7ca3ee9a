* cinchbias supply current bench
* ----------------------------------------------------------------------------
* supply_current.sp   current drawn from VDD, outputs at 0.6 V
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

* supply and range
Vsup    SUP    0      {vdd}
Vdd     SUP    VDD    0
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
* a one-point sweep gives the table a scale column
dc Vhold 0.6 0.6 0.1

let isupply = i(Vdd)
let source0 = i(Vmq0)
let source1 = i(Vmq1)
let source2 = i(Vmq2)
let source3 = i(Vmq3)

set wr_singlescale
set wr_vecnames
wrdata supply_current.dat isupply source0 source1 source2 source3
.endc
.end
