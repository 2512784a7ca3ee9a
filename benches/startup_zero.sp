* cinchbias zero-state start-up bench
* ----------------------------------------------------------------------------
* startup_zero.sp   reference start-up from rest at steady VDD
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

* steady supply through 10 ohm, 100 uA range
Vsup    SUP    0      {vdd}
Rsup    SUP    VDD    10
Rrange  SUP    RANGE  1k

xpins SUP PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* 3 kohm loads
Vms0  SUP  LS0  0
Vms1  SUP  LS1  0
Vms2  SUP  LS2  0
Vms3  SUP  LS3  0
XRS0  LS0    SINK0  0  rppd  w=1u  l=11.4u  b=0  m=1
XRS1  LS1    SINK1  0  rppd  w=1u  l=11.4u  b=0  m=1
XRS2  LS2    SINK2  0  rppd  w=1u  l=11.4u  b=0  m=1
XRS3  LS3    SINK3  0  rppd  w=1u  l=11.4u  b=0  m=1
Vmq0  LQ0  0  0
Vmq1  LQ1  0  0
Vmq2  LQ2  0  0
Vmq3  LQ3  0  0
XRQ0  SOURCE0  LQ0  0  rppd  w=1u  l=11.4u  b=0  m=1
XRQ1  SOURCE1  LQ1  0  rppd  w=1u  l=11.4u  b=0  m=1
XRQ2  SOURCE2  LQ2  0  rppd  w=1u  l=11.4u  b=0  m=1
XRQ3  SOURCE3  LQ3  0  rppd  w=1u  l=11.4u  b=0  m=1

* The loop is held at rest for the operating point and released at time 0, as after a
* very slow ramp or a disturbance. Only the start-up branch can leave this state fast.
.ic v(xdut.PREF)={vdd} v(xdut.NREF)=0

.control
save v(xdut.xref.RS) i(Vms0) i(Vms1) i(Vms2) i(Vms3) i(Vmq0) i(Vmq1) i(Vmq2) i(Vmq3)
tran 20n 30u 0 20n

let vref    = v(xdut.xref.RS)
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
wrdata startup.dat vref sink0 sink1 sink2 sink3 source0 source1 source2 source3
.endc
.end
