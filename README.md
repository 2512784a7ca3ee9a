# cinchbias

cinchbias is a bias-current distribution macro on IHP SG13G2 for the receive
lanes of an optical-link chip. It sinks 20 uA or 100 uA into each of four
outputs and sources the same from four more, chosen by the RANGE pin, from a
1.2 V supply shared with switching logic. Each output holds its current within
1% down to 0.4 V of headroom. A constant-gm reference feeds a bank of unit
mirrors, the bias generator's masters set the bottom-gate lines and its
resistor strings the references for the cascode sources, and every output's
cascode gate is driven by its own booster amplifier, which holds that
cascode's source at the reference. Every bias line is filtered to the rail of
its own devices. PD powers the macro down, and the six-bit TRIM bus scales
every current by 0.709% a code from 0.773 to 1.220 of nominal, with code 32 at
nominal.

```
                         RANGE   TRIM5..0
                           |        |
 +------------+ PREF +-----v--------v--+ DBN DBP   +------------+
 |cb_reference|----->|     cb_bank     |---------->| cb_biasgen |
 | beta-mult. | NREF | trim DAC, 1x/5x | VXNR VXPR |  masters,  |
 +------------+      +-----------------+ VBNR      | VX strings |
   ^   | PREF NREF                                 +-----+------+
   |   |                                                 | VBNR VBPR VXNR VXPR
  PD   |                                           +-----v------+
   |   |                                           | cb_filter  |  N lines to VSS, P lines to VDD
   |   |                                           +-----+------+
   |   |                                                 | VBN VBP VXN VXP
   |   |   +-----------+  VCN0..3 VCP0..3          +-----v------+
   |   +-->| cb_boostn |-------------------------->|  cb_array  |--> SINK0..3
   |       | cb_boostp |<--------------------------| 4 N + 4 P  |--> SOURCE0..3
   |       |  5 + 5    |  XS0..3 XP0..3            +-----^------+
   |       +-----------+                                 | clamps on every gate line
   +---------------------------------------------->  cb_power  (and in cb_biasgen)
```

The macro's pins are listed below. Every digital input is a static CMOS level
and is driven through 1 kohm with real edges in every testbench.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| VSS | ground | substrate and NMOS sources |
| RANGE | input | 1 selects 100 uA, 0 selects 20 uA |
| PD | input | 1 powers the macro down, every output then leaks at most 0.1 uA at tt |
| TRIM5..0 | input | binary trim code, 32 (100000) is nominal, 0.709% of nominal a code |
| SINK0..3 | output | current into the pin, from 0.4 V to VDD |
| SOURCE0..3 | output | current out of the pin, from 0 V to VDD - 0.4 V |

## 1 Results

The table below gives every row of the specification at the typical corner and
at its worst corner. The figures come from the run `signoff run
signoff/cinchbias.toml` made by `make check` in `.ci/run` on a clean clone of
commit 9767d65 (report in build/signoff/cinchbias/report.json), in which cb_array, cb_boostn and
cb_boostp are the netlists extracted from their drawn layouts, with wiring
capacitance, and the other four blocks are their schematics with estimated wire
loads. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot
(1.08 V, 125 C) and ff_hot (1.32 V, 125 C), and the compliance rows run each
corner at both 1.08 V and 1.32 V. The rows after model_agreement are the
project's own.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_typical, error against 20 or 100 uA | at most 5 % | 0.50 to 0.66 % | tt only | met |
| function_corners, current over nominal | 0.5 to 2.0 | 0.993 to 0.996 | 0.619 (ss_cold), 1.737 (ff_hot) | met |
| range_ratio | 4.90 to 5.10 | 4.991 to 4.992 | 4.960 (ff_hot) | met |
| compliance_sink, both supply ends | at most 1 % | 0.022 to 0.037 % | 0.064 % (ff_hot, 20 uA, 1.32 V) | met |
| compliance_source, both supply ends | at most 1 % | 0.002 to 0.006 % | 0.089 % (ss_hot, 20 uA, 1.08 V) | met |
| supply, 1.08 to 1.32 V | at most 2 % | 0.96 to 1.31 % | 1.62 % (ff_hot, 100 uA) | met |
| ripple, 50 mV peak to peak on VDD, current through each load | at most 3 % | 0.06 to 1.42 % | 2.13 % (ss_cold, 20 uA) | met |
| ripple_stretch | at most 1 % | 1.42 % | 2.13 % (ss_cold, 20 uA) | missed, stretch |
| startup, settling after the ramp | at most 5 us | 1.09 us | 2.05 us (ss_hot, 1 us ramp) | met |
| startup_alive | at least 0.5 | 0.993 | 0.619 (ss_cold) | met |
| power, 100 uA range | at most 150 uW | 114.4 uW | tt only | met |
| mismatch, sinks, sigma of 40 | at most 1 % | 0.21 to 0.29 % | tt only | met |
| mismatch, sources, sigma of 40 | at most 1 % | 0.28 to 0.34 % | tt only | met |
| rout_stretch | at least 3 MOhm | 12.3 MOhm | 6.29 MOhm (ff_hot) | met, stretch |
| model_agreement, model against the chain at 0.6 V | at most 2 % | 0.02 to 0.03 % | 0.11 % (ff_hot, 100 uA) | met |
| startup_zero, settling from rest | at most 5 us | 0 us | 1.32 us (ff_hot) | met |
| startup_zero_alive | at least 0.5 | 0.993 | 0.619 (ss_cold) | met |
| master_loop, VBNR overshoot after a 2% step | at most 10 % | 4.1 to 7.0 % | 7.3 % (ss_hot, 20 uA) | met |
| array_saturation, least Vds less Vdsat at 0.6 V | at least 50 mV | 71.2 mV | 14.8 mV (ff_hot, 100 uA, source booster pair) | missed, in signoff/pending |
| pmaster_loop, VBPR overshoot after a 2% step | at most 10 % | 1.8 to 4.6 % | 5.6 % (ss_cold, 20 uA) | met |
| ripple_drift, across the ripple window | at most 0.3 % | 0.08 % | 0.19 % (ss_cold, 20 uA) | met |
| boost_loop, booster rebound after an output step | at most 10 % | 0.6 % | 2.0 % (ss_hot, 20 uA, 5 pF) | met |
| pd_supply, supply current with PD high | at most 1 uA at tt, 20 uA | 0.15 to 0.24 uA | 9.69 uA (ff_hot, 100 uA) | met |
| pd_output, largest output current with PD high | at most 0.1 uA at tt, 5 uA | 0.056 uA | 3.74 uA (ff_hot) | met |
| wake_reference, reference after PD falls | at most 5 us | 1.58 to 1.60 us | 1.69 us (ff_hot, 20 uA) | met |
| wake_outputs, outputs after PD falls | at most 10 us | 3.25 to 4.72 us | 6.85 us (ss_cold, 100 uA) | met |
| wake_cycle, PD released in a ramp, RANGE toggled while down | at most 10 us | 4.83 to 5.39 us | 7.02 us (ff_hot, 100 uA) | met |
| trim_error, error at the code found at 27 C | at most 1 % | 0.33 % (code 33) | 0.36 % (ss, wcs, code 54) | met |
| trim_step, largest step of 64 codes, without mismatch | at most 0.8 % | 0.707 % | 0.707 % (tt) | met without mismatch, missed under mismatch (signoff/pending) |
| trim_monotonic, smallest step | at least 0.05 % | 0.703 % | 0.703 % (ff_hot) | met |
| trim_temperature, trimmed current over nominal times T / 300.15 K | 0.97 to 1.03 | 1.000 to 1.003 | 0.921 (ss_cold), 1.148 (ff_hot) | missed, stretch |

The drawn leaves are signed off on their own, each by `signoff run
signoff/NAME.toml` (reports in build/signoff/NAME/report.json), with the
figures below. The array's configuration extracts wire resistance too.

| Figure | Limit | Value | Source |
|---|---|---|---|
| DRC errors, kit deck | 0 | 0 on all three | drawn layouts |
| LVS | match | all three match (array 16 devices, 28 ports) | drawn layouts |
| cb_array.area_um2 | at most 15,000 um2 | 14,646 um2 | drawn layout |
| cb_array.wiring_fF | none | 5,891 fF | extracted layout |
| array_copy, each output over its master at 0.6 V | at most 0.5 % | 0.08 to 0.12 % | extracted with resistance |
| output_spread, four sinks or four sources at 0.6 V | at most 0.1 % | 0.002 to 0.003 % | extracted with resistance |
| lub_worst, N+ distance to a substrate tie (tools/rules.py) | at most 20 um | 10.48 um | drawn layout |
| lub_violations, wide_space_violations | 0 | 0, 0 (least space 0.24 um) | drawn layout |
| cb_boostn.area_um2, cb_boostp.area_um2 | none | 3,836 um2, 2,652 um2 | drawn layouts |
| boostn_gain, sink booster DC gain | at least 30 dB | 29.2 dB at tt, 27.1 dB at ff_hot | extracted layout, missed, in signoff/pending |
| boostp_gain, source booster DC gain | at least 30 dB | 39.8 dB at tt, 36.1 dB at ss_cold | extracted layout |

The Verilog-A model (models/cinchbias.va) takes its parameters, the trim step
and the power-down leakage among them, from block runs at each corner, and its
agreement with the chain is the row model_agreement. In that run
`signoff run signoff/cinchbias.toml` ended in SIGNOFF FAIL, because
array_saturation misses its 50 mV at ff_hot in the source booster's input
pair, which was narrowed for the wake-up time (design notes, note 38). The row
now stands in signoff/pending, so the same run gives SIGNOFF OPEN, which is not
signed off. `signoff run signoff/cb_array.toml` and `signoff/cb_boostp.toml`
end in SIGNOFF PASS and `signoff/cb_boostn.toml` in SIGNOFF OPEN (its gain
row). Only SIGNOFF PASS is signed off. signoff/pending, which CI prints, lists
what is still open: array_saturation at ff_hot, the sink booster's gain,
array_saturation at four crossings outside the sign-off corners, the source
gate path of review finding R9, the macro's estimated area, the ripple and
trim temperature stretch rows, compliance at trimmed codes, the trim under
mismatch and the trim crossings. The datasheet is doc/datasheet.rst. Runs
outside CI at the crossings and with 300 mismatch samples are recorded in
doc/corners.rst.

## 2 Set-up

The project needs these tools on the machine: `signoff` (the sign-off command,
whose last line is the verdict, and only SIGNOFF PASS is signed off), ngspice
45, xschem, Magic, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT` (default
/opt/pdk), GNU make, Python 3 with numpy and pytest, and a Python with
KLayout's module in `$PYTHON_EXE` for the rules script. `make pictures` also
needs ImageMagick and rsvg-convert (Debian package librsvg2-bin), and
`make datasheet` needs matplotlib.

```
make          # netlists the leaf cells into build/ and prints every output's current at tt
make check    # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs make, numpy and pytest, prints signoff/pending and calls
`make check`, which draws the array and the boosters with Magic into
build/layout first. In the last run of `.ci/run` on a clean clone with an empty
HOME (15 min 25 s in all, on 8 cores), `signoff run signoff/cinchbias.toml`
took 712 s of wall time (636 s of benches and 75 s for its three planted
faults), `signoff run signoff/cb_array.toml`, with DRC, LVS, extraction with
wire resistance, its benches and its planted layout fault, 171 s, and the two
booster configurations 6 s and 7 s.

Outside CI, `make crossings` runs the array, ratio, step and startup_zero
benches at the crossings outside the sign-off corners and the compliance bench
at both supply ends at every process and temperature crossing, `make
mismatch` runs 300 mismatch samples at tt and ss_cold, `make pictures` exports
the schematics to doc/, `make area` prints the floorplan estimate, and `make
datasheet` runs the datasheet benches (signoff/datasheet/datasheet.toml) and
the runs behind the plots, and draws the plots into doc/.

## 3 Files

The files below make up the design and its verification.

| Path | Contents |
|---|---|
| cells/*.sch | xschem schematics of the seven leaf cells, drawn by hand, with the reason for each size beside its device |
| cells/cinchbias.spice | hand-written top level |
| cells/cinchbias_wires.spice | estimated wire loads of the top level |
| layout/cb_array.tcl | Magic script that draws the output array |
| layout/cb_boostn.tcl, layout/cb_boostp.tcl, layout/cb_boost_common.tcl | Magic scripts that draw the two boosters, and their shared helpers |
| models/cinchbias.va | Verilog-A model of the outputs |
| tools/rules.py | LU.b and wide-metal spacing measured on the array's GDS |
| tools/area.py | floorplan estimate of the macro's area |
| tools/datasheet.py | datasheet plots from named runs |
| benches/*.sp | ngspice testbenches, one per bench |
| cinchbias/ | Python post-processing of the bench tables and the model fit |
| signoff/ | sign-off configurations, locked limits, the crossing corners, the datasheet benches and the pending list |
| tests/ | pytest tests, their input cases and the planted faults |
| doc/ | datasheet, architecture, design review table, design notes, corner records, plots and schematic pictures |
