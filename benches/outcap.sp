* cinchbias output capacitance bench
* ----------------------------------------------------------------------------
* outcap.sp   small-signal output admittance at 0.6 V
* ----------------------------------------------------------------------------
.include cells/cinchbias.spice
.include cells/cinchbias_wires.spice
.include benches/pins.spice

* supply and range
Vdd     VDD    0      {vdd}
Erange  RIN    0      VDD  0  {range}
Rrange  RIN    RANGE  1k

xpins VDD PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cb_pins
xdut VDD 0 RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+    SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cinchbias

* Each output is held by its own source, which carries the AC drive in turn.
Vs0  SINK0    0  dc 0.6 ac 0
Vs1  SINK1    0  dc 0.6 ac 0
Vs2  SINK2    0  dc 0.6 ac 0
Vs3  SINK3    0  dc 0.6 ac 0
Vq0  SOURCE0  0  dc 0.6 ac 0
Vq1  SOURCE1  0  dc 0.6 ac 0
Vq2  SOURCE2  0  dc 0.6 ac 0
Vq3  SOURCE3  0  dc 0.6 ac 0

.control
* one plot per driven output, ac1 to ac8
foreach holder vs0 vs1 vs2 vs3 vq0 vq1 vq2 vq3
  alter $holder acmag = 1m
  ac dec 20 1meg 100meg
  alter $holder acmag = 0
end

* admittance into each pin, 1 mV drive
let ysink0   = -1k * ac1.vs0#branch
let ysink1   = -1k * ac2.vs1#branch
let ysink2   = -1k * ac3.vs2#branch
let ysink3   = -1k * ac4.vs3#branch
let ysource0 = -1k * ac5.vq0#branch
let ysource1 = -1k * ac6.vq1#branch
let ysource2 = -1k * ac7.vq2#branch
let ysource3 = -1k * ac8.vq3#branch

* The table takes no complex column, so the susceptance is written alone.
let bsink0   = imag(ysink0)
let bsink1   = imag(ysink1)
let bsink2   = imag(ysink2)
let bsink3   = imag(ysink3)
let bsource0 = imag(ysource0)
let bsource1 = imag(ysource1)
let bsource2 = imag(ysource2)
let bsource3 = imag(ysource3)

set wr_singlescale
set wr_vecnames
wrdata outcap.dat bsink0 bsink1 bsink2 bsink3 bsource0 bsource1 bsource2 bsource3
.endc
.end
