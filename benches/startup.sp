* cinchbias startup bench
* ----------------------------------------------------------------------------
* startup.sp   reference start-up from a supply ramp
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

.param tstop = {ramp + 30u}
.param tmax  = {ramp / 200 < 20n ? ramp / 200 : 20n}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* 0 to VDD ramp through 10 ohm, 100 uA range
Vsup    SUP    0      pwl(0 0 {ramp} {vdd})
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

* Start from an unpowered circuit, because an operating point would begin with the reference already on.
.ic v(VDD)=0 v(SUP)=0

.control
save v(xdut.xref.RS) i(Vms0) i(Vms1) i(Vms2) i(Vms3) i(Vmq0) i(Vmq1) i(Vmq2) i(Vmq3)
tran $&tmax $&tstop 0 $&tmax uic

* The rppd voltage reads the reference current with the resistor's value cancelled.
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
