* cinchbias wake-up cycle bench
* ----------------------------------------------------------------------------
* wake_cycle.sp   PD released during a supply ramp, RANGE toggled while down
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

* 0 to VDD in 1 us through 10 ohm
Vsup    SUP    0      pwl(0 0 1u {vdd})
Rsup    SUP    VDD    10

* PD falls at 0.5 us inside the ramp, rises at 31 us and falls again at 35 us.
* RANGE starts at {range} and toggles at 33 us, while PD is high.
Vpdsel  PDSEL  0      pwl(0 1 0.5u 1 0.51u 0 31u 0 31.01u 1 35u 1 35.01u 0)
Vrsel   RSEL   0      pwl(0 {range} 33u {range} 33.01u {1 - range})
Bpd     PDIN   0      v = v(SUP) * v(PDSEL)
Brange  RIN    0      v = v(SUP) * v(RSEL)
Rpd     PDIN   PD     1k
Rrange  RIN    RANGE  1k
xpins SUP PDOPEN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* Loads drop 0.3 V at 100 uA, so both ranges keep their headroom.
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

.ic v(VDD)=0 v(SUP)=0

.control
save v(xdut.xref.RS) i(Vms0) i(Vms1) i(Vms2) i(Vms3) i(Vmq0) i(Vmq1) i(Vmq2) i(Vmq3)
tran 10n 65u 0 20n uic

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
wrdata wake_cycle.dat vref sink0 sink1 sink2 sink3 source0 source1 source2 source3
.endc
.end
