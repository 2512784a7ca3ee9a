* cinchbias chain bench
* ----------------------------------------------------------------------------
* chain.sp   whole chain powered up into rppd loads
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

* rppd loads drop 0.3 V at tt, 256.9 ohm/um plus 70 ohm at w = 1u
.param lload = {range > 0.5 ? 11.4u : 58.1u}

* supply and range
Vsup    SUP    0      pwl(0 0 1u {vdd})
Vquiet  QUIET  0      pwl(0 0 1u {vdd})
Erange  RIN    0      SUP  0  {range}
Rrange  RIN    RANGE  1k

xpins SUP PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias
Vdd     SUP    VDD    0

* Sink loads return to their own supply, so the quiescent figure excludes them.
Vms0  QUIET  LS0  0
Vms1  QUIET  LS1  0
Vms2  QUIET  LS2  0
Vms3  QUIET  LS3  0
XRS0  LS0    SINK0  0  rppd  w=1u  l={lload}  b=0  m=1
XRS1  LS1    SINK1  0  rppd  w=1u  l={lload}  b=0  m=1
XRS2  LS2    SINK2  0  rppd  w=1u  l={lload}  b=0  m=1
XRS3  LS3    SINK3  0  rppd  w=1u  l={lload}  b=0  m=1

* source loads
Vmq0  LQ0  0  0
Vmq1  LQ1  0  0
Vmq2  LQ2  0  0
Vmq3  LQ3  0  0
XRQ0  SOURCE0  LQ0  0  rppd  w=1u  l={lload}  b=0  m=1
XRQ1  SOURCE1  LQ1  0  rppd  w=1u  l={lload}  b=0  m=1
XRQ2  SOURCE2  LQ2  0  rppd  w=1u  l={lload}  b=0  m=1
XRQ3  SOURCE3  LQ3  0  rppd  w=1u  l={lload}  b=0  m=1

.control
save v(VDD) i(Vdd) i(Vms0) i(Vms1) i(Vms2) i(Vms3) i(Vmq0) i(Vmq1) i(Vmq2) i(Vmq3)
+    v(SINK0) v(SINK1) v(SINK2) v(SINK3) v(SOURCE0) v(SOURCE1) v(SOURCE2) v(SOURCE3)
tran 20n 21u 0 50n

* Node voltages first, because a vector named sink0 hides the node SINK0.
let vsink0   = v(SINK0)
let vsink1   = v(SINK1)
let vsink2   = v(SINK2)
let vsink3   = v(SINK3)
let vsource0 = v(SOURCE0)
let vsource1 = v(SOURCE1)
let vsource2 = v(SOURCE2)
let vsource3 = v(SOURCE3)
let vdd     = v(VDD)
let isupply = i(Vdd)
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
wrdata chain.dat vdd isupply sink0 sink1 sink2 sink3 source0 source1 source2 source3
+      vsink0 vsink1 vsink2 vsink3 vsource0 vsource1 vsource2 vsource3
.endc
.end
