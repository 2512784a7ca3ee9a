* cinchbias compliance bench
* ----------------------------------------------------------------------------
* compliance.sp   output current against output voltage
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

* supply and range
Vdd     VDD    0      {vdd}
Vrange  RIN    0      {range * vdd}
Rrange  RIN    RANGE  1k

xpins VDD PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* One sweep moves the sources from 0 V to VDD - 0.4 V and the sinks 0.4 V above them.
Vsweep  HQ    0   0
Vlift   HS    HQ  0.4
Vms0    SINK0    HS  0
Vms1    SINK1    HS  0
Vms2    SINK2    HS  0
Vms3    SINK3    HS  0
Vmq0    SOURCE0  HQ  0
Vmq1    SOURCE1  HQ  0
Vmq2    SOURCE2  HQ  0
Vmq3    SOURCE3  HQ  0

.csparam top = {vdd - 0.4}

* The sweep starts 10 mV early. Its first point is solved from scratch and
* came out 0.2% to 0.3% off at ss_cold, while every later point continues
* from its neighbour, so the first point falls outside the measured span.
.control
dc Vsweep -0.01 $&top 5m

let vsink      = v(HS)
let vsource    = v(HQ)
let vx_sink0   = v(xdut.XS0)
let vx_source0 = v(xdut.XP0)
let vdd        = v(VDD)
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
wrdata compliance.dat vsink vsource vdd sink0 sink1 sink2 sink3
+      source0 source1 source2 source3 vx_sink0 vx_source0
.endc
.end
