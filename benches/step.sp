* cinchbias master loop step bench
* ----------------------------------------------------------------------------
* step.sp   master loops, current step into DBN or out of DBP
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

.param istep = {range > 0.5 ? 0.2u : 0.04u}

* supply and range
Vdd     VDD    0      {vdd}
Erange  RIN    0      VDD  0  {range}
Rrange  RIN    RANGE  1k

xpins VDD PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* 2% step of the master current at 2 us, 1 ns edge, into the NMOS master
* (side = 0) or out of the PMOS master (side = 1)
.param side  = 0
.param stepn = {side > 0.5 ? 0 : istep}
.param stepp = {side > 0.5 ? istep : 0}
Istepn  VDD       xdut.DBN  pulse(0 {stepn} 2u 1n 1n 1 2)
Istepp  xdut.DBP  0         pulse(0 {stepp} 2u 1n 1n 1 2)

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
save v(xdut.VBNR) v(xdut.VBPR)
tran 1n 6u 0 2n

let vbnr = v(xdut.VBNR)
let vbpr = v(xdut.VBPR)

set wr_singlescale
set wr_vecnames
wrdata step.dat vbnr vbpr
.endc
.end
