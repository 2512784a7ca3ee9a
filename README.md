# cinchbias

cinchbias is a bias-current distribution macro on IHP SG13G2 for the receive
lanes of an optical-link chip. It sinks 20 uA or 100 uA into each of four
outputs and sources the same from four more, chosen by the RANGE pin, from a
1.2 V supply shared with switching logic. Each output holds its current within
1% down to 0.4 V of headroom. A constant-gm reference feeds a bank of unit
mirrors, a wide-swing cascode bias generator sets the cascode gates from
replica branches that follow the range, and every bias line is filtered to the
rail of its own devices, so supply noise on VDD does not reach the outputs.

```
                        RANGE
                          |
 +------------+ PREF +---------+ DBN VCNR  +------------+
 |cb_reference|----->| cb_bank |---------->| cb_biasgen |
 | beta-mult. | NREF | 1x / 5x | VBNR VBPR |  masters,  |
 +------------+      +---------+ VCPR      |  replicas  |
                                           +-----+------+
                                                 | VBNR VCNR VBPR VCPR
                                           +-----v------+
                                           | cb_filter  |  N lines to VSS, P lines to VDD
                                           +-----+------+
                                                 | VBN VCN VBP VCP
                                           +-----v------+
                                           |  cb_array  |--> SINK0..3
                                           | 4 N + 4 P  |--> SOURCE0..3
                                           +------------+
```

## 1 Results

The table below gives every row of the specification at the typical corner and
at its worst corner. The figures come from the run `signoff run
signoff/cinchbias.toml` made by `make check` (report in
build/signoff/cinchbias/report.json), in which cb_array is the netlist
extracted from its drawn layout, with wiring capacitance, and the other four
blocks are their schematics with estimated wire loads. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot
(1.32 V, 125 C). The rows after model_agreement are the project's own.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_typical, error against 20 or 100 uA | at most 5 % | 0.23 to 0.25 % | tt only | met, extracted array |
| function_corners, current over nominal | 0.5 to 2.0 | 0.997 to 1.001 | 0.623 (ss_cold), 1.745 (ff_hot) | met, extracted array |
| range_ratio | 4.90 to 5.10 | 4.986 to 5.002 | 4.945 (ff_hot) | met, extracted array |
| compliance_sink | at most 1 % | 0.81 % | 0.89 % (ff_hot, 20 uA) | met, extracted array |
| compliance_source | at most 1 % | 0.14 % | 0.21 % (ss_cold, 100 uA) | met, extracted array |
| supply, 1.08 to 1.32 V | at most 2 % | 1.16 % | 1.35 % (ss_cold, 100 uA) | met, extracted array |
| ripple | at most 3 % | 1.50 % | 2.14 % (ss_cold, 20 uA) | met, extracted array |
| ripple_stretch | at most 1 % | 1.50 % | 2.14 % (ss_cold, 20 uA) | missed, stretch |
| startup, settling after the ramp | at most 5 us | 1.37 us | 2.03 us (ss_hot, 1 us ramp) | met, extracted array |
| startup_alive | at least 0.5 | 0.998 | 0.623 (ss_cold) | met, extracted array |
| power, 100 uA range | at most 150 uW | 84.1 uW | tt only | met, extracted array |
| mismatch, sinks, sigma of 40 | at most 1 % | 0.18 to 0.24 % | tt only | met, extracted array |
| mismatch, sources, sigma of 40 | at most 1 % | 0.29 to 0.33 % | tt only | met, extracted array |
| rout_stretch | at least 3 MOhm | 0.67 MOhm | 0.47 MOhm (ff_hot) | missed, stretch |
| model_agreement, model against the chain at 0.6 V | at most 2 % | 0.03 to 0.15 % | 0.96 % (ff_hot, 20 uA) | met, model against extracted array |
| startup_zero, settling from rest | at most 5 us | 1.81 us | 2.12 us (ss_cold) | met, extracted array |
| startup_zero_alive | at least 0.5 | 0.998 | 0.623 (ss_cold) | met, extracted array |
| master_loop, VBNR overshoot after a 2% step | at most 10 % | 3.3 to 7.0 % | 7.6 % (ss_cold, 20 uA) | met, extracted array |
| array_saturation, least Vds less Vdsat at 0.6 V | at least 50 mV | 81.8 mV | 51.7 mV (ss_hot, 100 uA) | met, extracted array |

The drawn array is signed off on its own by `signoff run signoff/cb_array.toml`
(report in build/signoff/cb_array/report.json), with the figures below.

| Figure | Limit | Value | Source |
|---|---|---|---|
| DRC errors, kit deck | 0 | 0 | drawn layout |
| LVS | match | 16 devices, 14 ports match | drawn layout |
| cb_array.area_um2 | at most 15,000 um2 | 14,646 um2 | drawn layout |
| cb_array.wiring_fF | none | 3,708 fF | extracted layout |
| output_spread, four sinks or four sources at 0.6 V | at most 0.1 % | 0.088 % (ss_cold, sources) | extracted layout |
| lub_worst, N+ distance to a substrate tie (tools/rules.py) | at most 20 um | 10.48 um | drawn layout |
| lub_violations | 0 | 0 | drawn layout |
| wide_space_violations, Metal1 to Metal5 and TopMetal2 | 0 | 0 (least space 0.22 um) | drawn layout |

The Verilog-A model (models/cinchbias.va) takes its parameters from block
runs at each corner, and its agreement with the chain is the row
model_agreement. Both configurations end in SIGNOFF PASS, with the two stretch
rows printed as missed. signoff/pending, which CI prints, lists what is still
open: the PMOS master cascode, which is out of saturation when hot (design
notes, note 24). The datasheet is
doc/datasheet.rst, with the area of the whole macro estimated at 26,362 um2
by `make area` from the drawn array and the schematic device areas.
Runs outside CI at the crossings and with 300 mismatch samples are recorded
in doc/corners.rst.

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
`make check`, which draws the array with Magic into build/layout first. On
8 cores, in the last run of `.ci/run` on a clean clone (7 min 54 s in all),
`signoff run signoff/cinchbias.toml`, with its three planted faults, took
358 s of wall time, and its longest bench, ripple in the 100 uA range, took
200 s with the other benches sharing the cores. `signoff run
signoff/cb_array.toml`, with DRC, LVS, extraction, the spread and rules
benches and its planted layout fault, took 83 s.

Outside CI, `make crossings` runs the array, ratio, step and startup_zero
benches at the crossings outside the sign-off corners, `make mismatch` runs
300 mismatch samples at tt and ss_cold, `make pictures` exports the
schematics to doc/, `make area` prints the floorplan estimate, and
`make datasheet` runs the datasheet benches (signoff/datasheet/datasheet.toml)
and the runs behind the plots, and draws the plots into doc/.

## 3 Files

The files below make up the design and its verification.

| Path | Contents |
|---|---|
| cells/*.sch | xschem schematics of the five leaf cells, drawn by hand, with the reason for each size beside its device |
| cells/cinchbias.spice | hand-written top level |
| cells/cinchbias_wires.spice | estimated wire loads of the top level |
| layout/cb_array.tcl | Magic script that draws the output array |
| models/cinchbias.va | Verilog-A model of the outputs |
| tools/rules.py | LU.b and wide-metal spacing measured on the array's GDS |
| tools/area.py | floorplan estimate of the macro's area |
| tools/datasheet.py | datasheet plots from named runs |
| benches/*.sp | ngspice testbenches, one per bench |
| cinchbias/ | Python post-processing of the bench tables and the model fit |
| signoff/ | sign-off configurations, locked limits, the crossing corners, the datasheet benches and the pending list |
| tests/ | pytest tests, their input cases and the planted faults |
| doc/ | datasheet, architecture, design review table, design notes, corner records, plots and schematic pictures |
