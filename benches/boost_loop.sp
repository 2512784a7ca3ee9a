* cinchbias booster loop bench
* ----------------------------------------------------------------------------
* boost_loop.sp   booster outputs after a small output voltage step
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

.param lload = {range > 0.5 ? 11.4u : 58.1u}

* supply and range
Vdd     VDD    0      {vdd}
Erange  RIN    0      VDD  0  {range}
Rrange  RIN    RANGE  1k

xpins VDD PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* 100 mV steps at 2 us, 10 ns edges, on the far ends of the rppd loads
Vhigh   HIGH   0      pulse({vdd} {vdd + 0.1} 2u 10n 10n 1 2)
Vlow    LOW    0      pulse(0 -0.1 2u 10n 10n 1 2)
XRS0  HIGH     SINK0    0  rppd  w=1u  l={lload}  b=0  m=1
XRS1  HIGH     SINK1    0  rppd  w=1u  l={lload}  b=0  m=1
XRS2  HIGH     SINK2    0  rppd  w=1u  l={lload}  b=0  m=1
XRS3  HIGH     SINK3    0  rppd  w=1u  l={lload}  b=0  m=1
XRQ0  SOURCE0  LOW      0  rppd  w=1u  l={lload}  b=0  m=1
XRQ1  SOURCE1  LOW      0  rppd  w=1u  l={lload}  b=0  m=1
XRQ2  SOURCE2  LOW      0  rppd  w=1u  l={lload}  b=0  m=1
XRQ3  SOURCE3  LOW      0  rppd  w=1u  l={lload}  b=0  m=1

* pin load, 0 or 5 pF
.param cload = 0
Cs0  SINK0    0  {cload}
Cq0  SOURCE0  0  {cload}

.control
save v(xdut.VCN0) v(xdut.VCP0)
tran 2n 6u 0 2n

let vcn0 = v(xdut.VCN0)
let vcp0 = v(xdut.VCP0)

set wr_singlescale
set wr_vecnames
wrdata boost_loop.dat vcn0 vcp0
.endc
.end
