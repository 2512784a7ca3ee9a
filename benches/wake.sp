* cinchbias wake-up bench
* ----------------------------------------------------------------------------
* wake.sp   reference and outputs after PD falls, VDD steady
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

.param lload = {range > 0.5 ? 11.4u : 58.1u}

Vdd     VDD    0      {vdd}
Erange  RIN    0      VDD  0  {range}
Rrange  RIN    RANGE  1k

* PD high in the operating point, falls at 2 us with a 10 ns edge
Vpd     PDIN   0      pwl(0 {vdd} 2u {vdd} 2.01u 0)
Rpd     PDIN   PD     1k
xpins VDD PDOPEN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* rppd loads as in the chain bench
Vms0  VDD  LS0  0
Vms1  VDD  LS1  0
Vms2  VDD  LS2  0
Vms3  VDD  LS3  0
XRS0  LS0    SINK0  0  rppd  w=1u  l={lload}  b=0  m=1
XRS1  LS1    SINK1  0  rppd  w=1u  l={lload}  b=0  m=1
XRS2  LS2    SINK2  0  rppd  w=1u  l={lload}  b=0  m=1
XRS3  LS3    SINK3  0  rppd  w=1u  l={lload}  b=0  m=1
Vmq0  LQ0  0  0
Vmq1  LQ1  0  0
Vmq2  LQ2  0  0
Vmq3  LQ3  0  0
XRQ0  SOURCE0  LQ0  0  rppd  w=1u  l={lload}  b=0  m=1
XRQ1  SOURCE1  LQ1  0  rppd  w=1u  l={lload}  b=0  m=1
XRQ2  SOURCE2  LQ2  0  rppd  w=1u  l={lload}  b=0  m=1
XRQ3  SOURCE3  LQ3  0  rppd  w=1u  l={lload}  b=0  m=1

.control
save v(xdut.xref.RS) v(PD) i(Vms0) i(Vms1) i(Vms2) i(Vms3) i(Vmq0) i(Vmq1) i(Vmq2) i(Vmq3)
tran 10n 32u 0 20n

* The rppd voltage reads the reference current with the resistor's value cancelled.
let vref    = v(xdut.xref.RS)
let pd      = v(PD)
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
wrdata wake.dat pd vref sink0 sink1 sink2 sink3 source0 source1 source2 source3
.endc
.end
