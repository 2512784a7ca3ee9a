* cinchbias power-down bench
* ----------------------------------------------------------------------------
* pd.sp   supply and output leakage with PD high
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

Vsup    SUP    0      {vdd}
Vdd     SUP    VDD    0
Erange  RIN    0      SUP  0  {range}
Rrange  RIN    RANGE  1k

* The operating point holds PD high, the long-term state of power-down. The
* transient starts powered up and raises PD at 2 us with a 10 ns edge.
.csparam vdd = {vdd}
Vpd     PDIN   0      pwl(0 0 2u 0 2.01u {vdd})
Rpd     PDIN   PD     1k
xpins SUP PDOPEN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* Every output sits at its worst voltage: sinks at VDD, sources at VSS.
Vms0  SUP      SINK0  0
Vms1  SUP      SINK1  0
Vms2  SUP      SINK2  0
Vms3  SUP      SINK3  0
Vmq0  SOURCE0  0      0
Vmq1  SOURCE1  0      0
Vmq2  SOURCE2  0      0
Vmq3  SOURCE3  0      0

.control
set wr_singlescale
set wr_vecnames
save i(Vdd) i(Vms0) i(Vms1) i(Vms2) i(Vms3) i(Vmq0) i(Vmq1) i(Vmq2) i(Vmq3)
alter @vpd[pwl] = [ 0 $&vdd 1 $&vdd ]
op
let isupply = i(Vdd)
let sink0   = i(Vms0)
let sink1   = i(Vms1)
let sink2   = i(Vms2)
let sink3   = i(Vms3)
let source0 = i(Vmq0)
let source1 = i(Vmq1)
let source2 = i(Vmq2)
let source3 = i(Vmq3)
wrdata pd_op.dat isupply sink0 sink1 sink2 sink3 source0 source1 source2 source3

alter @vpd[pwl] = [ 0 0 2e-6 0 2.01e-6 $&vdd ]
tran 20n 40u 0 100n

let isupply = i(Vdd)
let sink0   = i(Vms0)
let sink1   = i(Vms1)
let sink2   = i(Vms2)
let sink3   = i(Vms3)
let source0 = i(Vmq0)
let source1 = i(Vmq1)
let source2 = i(Vmq2)
let source3 = i(Vmq3)
wrdata pd.dat isupply sink0 sink1 sink2 sink3 source0 source1 source2 source3
.endc
.end
