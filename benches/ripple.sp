* cinchbias ripple bench
* ----------------------------------------------------------------------------
* ripple.sp   supply aggressor on VDD, output current ripple
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice

.param lload = {range > 0.5 ? 11.4u : 58.1u}

* 50 mV square at 100 MHz, 100 ps edges, through 10 ohm
Vsup    SUP    0      pulse({vdd - 25m} {vdd + 25m} 0 100p 100p 4.9n 10n)
Rsup    SUP    VDD    10
Erange  RIN    0      VDD  0  {range}
Rrange  RIN    RANGE  1k

xdut VDD 0 RANGE SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* Hold the sink loads on a quiet supply, so the figure is the macro's own ripple.
Vquiet  QUIET  0  {vdd}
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
save v(VDD) v(SOURCE0) v(xdut.VBN) v(xdut.VCN) v(xdut.VBP) v(xdut.VCP)
+    i(Vms0) i(Vms1) i(Vms2) i(Vms3) i(Vmq0) i(Vmq1) i(Vmq2) i(Vmq3)
tran 10p 500n 0 20p

* node voltages first, a vector named source0 hides the node
let vsource0 = v(SOURCE0)
let vbn      = v(xdut.VBN)
let vcn      = v(xdut.VCN)
let vbp      = v(xdut.VBP) - v(VDD)
let vcp      = v(xdut.VCP) - v(VDD)
let sink0    = i(Vms0)
let sink1    = i(Vms1)
let sink2    = i(Vms2)
let sink3    = i(Vms3)
let source0  = i(Vmq0)
let source1  = i(Vmq1)
let source2  = i(Vmq2)
let source3  = i(Vmq3)

set wr_singlescale
set wr_vecnames
wrdata ripple.dat sink0 sink1 sink2 sink3 source0 source1 source2 source3
+      vbn vcn vbp vcp vsource0
.endc
.end
