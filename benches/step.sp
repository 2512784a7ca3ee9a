* cinchbias master loop step bench
* ----------------------------------------------------------------------------
* step.sp   NMOS master loop, current step into DBN
* ----------------------------------------------------------------------------
.include cells/cinchbias_wires.spice

* The leaves are wired as in the top level, so that the step can enter DBN.
.param istep = {range > 0.5 ? 0.2u : 0.04u}

* supply and range
Vdd     VDD    0      {vdd}
Erange  RIN    0      VDD  0  {range}
Rrange  RIN    RANGE  1k

xref   VDD 0 PREF NREF                                   cb_reference
xbank  VDD 0 RANGE PREF NREF DBN VCNR VBNR VBPR VCPR     cb_bank
xgen   VDD 0 RANGE DBN VCNR VBNR VBPR VCPR               cb_biasgen
xfilt  VDD 0 VBNR VCNR VBPR VCPR VBN VCN VBP VCP
+      SOURCE0 SOURCE1 SOURCE2 SOURCE3                   cb_filter
xarray VDD 0 VBN VCN VBP VCP SINK0 SINK1 SINK2 SINK3
+      SOURCE0 SOURCE1 SOURCE2 SOURCE3                   cb_array
xwires VDD 0 PREF NREF DBN VCNR VCPR VBNR VBPR cinchbias_wires

* 2% step of the master current at 2 us, 1 ns edge
Istep   VDD    DBN    pulse(0 {istep} 2u 1n 1n 1 2)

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
save v(VBNR)
tran 1n 6u 0 2n

let vbnr = v(VBNR)

set wr_singlescale
set wr_vecnames
wrdata step.dat vbnr
.endc
.end
