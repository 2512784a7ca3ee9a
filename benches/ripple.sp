* cinchbias ripple bench
* ----------------------------------------------------------------------------
* ripple.sp   supply aggressor on VDD, output current ripple
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

.param lload = {range > 0.5 ? 11.4u : 58.1u}

* 50 mV square at 100 MHz, 100 ps edges, through 10 ohm
* The square starts low, and Vkick lifts its first 100 ps by 25 mV, so the
* operating point sits at the square's mean and the bias lines start where
* they settle.
Vsup    SUP    0      pulse({vdd - 25m} {vdd + 25m} 0 100p 100p 4.9n 10n)
Vkick   KICK   SUP    pwl(0 25m 100p 0)
Rsup    KICK   VDD    10
Erange  RIN    0      VDD  0  {range}
Rrange  RIN    RANGE  1k

xpins VDD PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* Each output either drives its rppd load or, with held = 1, is held at
* 0.6 V by a quiet source. The path not in use is opened by a 1 Tohm series
* resistor. Sink loads return to a quiet supply, so the figure is the
* macro's own ripple.
.param held  = 0
.param rload = {held > 0.5 ? 1e12 : 1e-3}
.param rhold = {held > 0.5 ? 1e-3 : 1e12}
Vquiet  QUIET  0  {vdd}
Vhold   HOLD   0  0.6
Vms0  QUIET  LS0  0
Vms1  QUIET  LS1  0
Vms2  QUIET  LS2  0
Vms3  QUIET  LS3  0
RLS0  LS0    NS0  {rload}
RLS1  LS1    NS1  {rload}
RLS2  LS2    NS2  {rload}
RLS3  LS3    NS3  {rload}
XRS0  NS0    SINK0  0  rppd  w=1u  l={lload}  b=0  m=1
XRS1  NS1    SINK1  0  rppd  w=1u  l={lload}  b=0  m=1
XRS2  NS2    SINK2  0  rppd  w=1u  l={lload}  b=0  m=1
XRS3  NS3    SINK3  0  rppd  w=1u  l={lload}  b=0  m=1
Vhs0  HOLD   HS0  0
Vhs1  HOLD   HS1  0
Vhs2  HOLD   HS2  0
Vhs3  HOLD   HS3  0
RHS0  HS0    SINK0  {rhold}
RHS1  HS1    SINK1  {rhold}
RHS2  HS2    SINK2  {rhold}
RHS3  HS3    SINK3  {rhold}

* source loads
Vmq0  LQ0  0  0
Vmq1  LQ1  0  0
Vmq2  LQ2  0  0
Vmq3  LQ3  0  0
RLQ0  NQ0  LQ0  {rload}
RLQ1  NQ1  LQ1  {rload}
RLQ2  NQ2  LQ2  {rload}
RLQ3  NQ3  LQ3  {rload}
XRQ0  SOURCE0  NQ0  0  rppd  w=1u  l={lload}  b=0  m=1
XRQ1  SOURCE1  NQ1  0  rppd  w=1u  l={lload}  b=0  m=1
XRQ2  SOURCE2  NQ2  0  rppd  w=1u  l={lload}  b=0  m=1
XRQ3  SOURCE3  NQ3  0  rppd  w=1u  l={lload}  b=0  m=1
Vhq0  HQ0  HOLD  0
Vhq1  HQ1  HOLD  0
Vhq2  HQ2  HOLD  0
Vhq3  HQ3  HOLD  0
RHQ0  SOURCE0  HQ0  {rhold}
RHQ1  SOURCE1  HQ1  {rhold}
RHQ2  SOURCE2  HQ2  {rhold}
RHQ3  SOURCE3  HQ3  {rhold}

.control
save v(VDD) v(SOURCE0) v(xdut.VBN) v(xdut.VBP) v(xdut.VCN0) v(xdut.VCP0)
+    i(Vms0) i(Vms1) i(Vms2) i(Vms3) i(Vmq0) i(Vmq1) i(Vmq2) i(Vmq3)
+    i(Vhs0) i(Vhs1) i(Vhs2) i(Vhs3) i(Vhq0) i(Vhq1) i(Vhq2) i(Vhq3)
tran 10p 500n 0 20p

* Node voltages first, because a vector named source0 hides the node. Each
* gate line is taken against the rail of its own devices.
let vsource0 = v(SOURCE0)
let vbn      = v(xdut.VBN)
let vbp      = v(xdut.VBP) - v(VDD)
let vcn0     = v(xdut.VCN0)
let vcp0     = v(xdut.VCP0) - v(VDD)
let sink0    = i(Vms0) + i(Vhs0)
let sink1    = i(Vms1) + i(Vhs1)
let sink2    = i(Vms2) + i(Vhs2)
let sink3    = i(Vms3) + i(Vhs3)
let source0  = i(Vmq0) + i(Vhq0)
let source1  = i(Vmq1) + i(Vhq1)
let source2  = i(Vmq2) + i(Vhq2)
let source3  = i(Vmq3) + i(Vhq3)

set wr_singlescale
set wr_vecnames
wrdata ripple.dat sink0 sink1 sink2 sink3 source0 source1 source2 source3
+      vbn vbp vcn0 vcp0 vsource0
.endc
.end
