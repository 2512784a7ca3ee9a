* cinchbias output impedance bench
* ----------------------------------------------------------------------------
* rout.sp   small-signal output impedance at 0.6 V, 1 kHz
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
.param drive = 0
Vs0  SINK0    0  dc 0.6 ac {drive == 0 ? 1 : 0}
Vs1  SINK1    0  dc 0.6 ac {drive == 1 ? 1 : 0}
Vs2  SINK2    0  dc 0.6 ac {drive == 2 ? 1 : 0}
Vs3  SINK3    0  dc 0.6 ac {drive == 3 ? 1 : 0}
Vq0  SOURCE0  0  dc 0.6 ac {drive == 4 ? 1 : 0}
Vq1  SOURCE1  0  dc 0.6 ac {drive == 5 ? 1 : 0}
Vq2  SOURCE2  0  dc 0.6 ac {drive == 6 ? 1 : 0}
Vq3  SOURCE3  0  dc 0.6 ac {drive == 7 ? 1 : 0}

.control
let index = 0
foreach holder vs0 vs1 vs2 vs3 vq0 vq1 vq2 vq3
  alterparam drive = $&index
  reset
  ac lin 1 1k 1k
  let rout_mohm = 1e-6 / mag(i($holder))
  print rout_mohm
  let index = index + 1
end
.endc
.end
