* cinchbias range step bench
* ----------------------------------------------------------------------------
* range_step.sp   output settling after RANGE edges
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

* RANGE 0 to 1 at 2 us and back at 22 us, 1 ns edges through 1 kohm
Vdd     VDD    0      {vdd}
Vquiet  QUIET  0      {vdd}
Vrange  RIN    0      pulse(0 {vdd} 2u 1n 1n 19.999u 100u)
Rrange  RIN    RANGE  1k

xpins VDD PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* The 3 kohm loads of the 100 uA range serve both ranges, so no load is switched.
Vms0  QUIET  LS0  0
Vms1  QUIET  LS1  0
Vms2  QUIET  LS2  0
Vms3  QUIET  LS3  0
XRS0  LS0    SINK0  0  rppd  w=1u  l=11.4u  b=0  m=1
XRS1  LS1    SINK1  0  rppd  w=1u  l=11.4u  b=0  m=1
XRS2  LS2    SINK2  0  rppd  w=1u  l=11.4u  b=0  m=1
XRS3  LS3    SINK3  0  rppd  w=1u  l=11.4u  b=0  m=1

* source loads
Vmq0  LQ0  0  0
Vmq1  LQ1  0  0
Vmq2  LQ2  0  0
Vmq3  LQ3  0  0
XRQ0  SOURCE0  LQ0  0  rppd  w=1u  l=11.4u  b=0  m=1
XRQ1  SOURCE1  LQ1  0  rppd  w=1u  l=11.4u  b=0  m=1
XRQ2  SOURCE2  LQ2  0  rppd  w=1u  l=11.4u  b=0  m=1
XRQ3  SOURCE3  LQ3  0  rppd  w=1u  l=11.4u  b=0  m=1

.control
save v(RANGE) i(Vms0) i(Vms1) i(Vms2) i(Vms3) i(Vmq0) i(Vmq1) i(Vmq2) i(Vmq3)
tran 10n 42u 0 20n

let range   = v(RANGE)
let sink0   = i(Vms0)
let sink1   = i(Vms1)
let sink2   = i(Vms2)
let sink3   = i(Vms3)
let source0 = i(Vmq0)
let source1 = i(Vmq1)
let source2 = i(Vmq2)
let source3 = i(Vmq3)

set wr_singlescale
set wr_vecnames
wrdata range_step.dat range sink0 sink1 sink2 sink3 source0 source1 source2 source3
.endc
.end
