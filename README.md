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
at its worst corner. Every figure comes from the schematic netlists (xschem
leaf cells, hand-written top level and estimated wire loads), in the run
`signoff run signoff/cinchbias.toml` made by `make check`, whose report is
build/signoff/cinchbias/report.json. The corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot (1.32 V, 125 C). The last
three rows are the project's own, for a start from rest at steady VDD and for
the stability of the NMOS master loop.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_typical, error against 20 or 100 uA | at most 5 % | 1.42 % | tt only | met, schematic |
| function_corners, current over nominal | 0.5 to 2.0 | 1.004 to 1.014 | 0.635 (ss_cold), 1.746 (ff_hot) | met, schematic |
| range_ratio | 4.90 to 5.10 | 4.985 to 5.001 | 4.949 (ff_hot) | met, schematic |
| compliance_sink | at most 1 % | 0.60 % | 0.67 % (ff_hot, 20 uA) | met, schematic |
| compliance_source | at most 1 % | 0.18 % | 0.40 % (ss_cold, 100 uA) | met, schematic |
| supply, 1.08 to 1.32 V | at most 2 % | 1.49 % | 1.82 % (ss_cold, 100 uA) | met, schematic |
| ripple | at most 3 % | 1.16 % | 1.61 % (ss_cold, 20 uA) | met, schematic |
| ripple_stretch | at most 1 % | 1.16 % | 1.61 % (ss_cold, 20 uA) | missed, stretch |
| startup, settling after the ramp | at most 5 us | 1.28 us | 1.94 us (ff_hot, 1 us ramp) | met, schematic |
| startup_alive | at least 0.5 | 1.004 | 0.634 (ss_cold) | met, schematic |
| power, 100 uA range | at most 150 uW | 80.0 uW | tt only | met, schematic |
| mismatch, sinks, sigma of 40 | at most 1 % | 0.16 to 0.19 % | tt only | met, schematic |
| mismatch, sources, sigma of 40 | at most 1 % | 0.26 to 0.30 % | tt only | met, schematic |
| rout_stretch | at least 3 MOhm | 0.87 MOhm | 0.47 MOhm (ff_hot) | missed, stretch |
| model_agreement | at most 2 % | not built | not built | pending |
| startup_zero, settling from rest | at most 5 us | 1.80 us | 2.10 us (ss_cold) | met, schematic |
| startup_zero_alive | at least 0.5 | 1.004 | 0.634 (ss_cold) | met, schematic |
| master_loop, VBNR overshoot after a 2% step | at most 10 % | 6.0 % | 8.3 % (ff_hot, 100 uA) | met, schematic |

The array is not drawn yet, so no figure comes from an extracted layout, and
the Verilog-A model is not written yet. Both are listed in signoff/pending,
which CI prints, together with the datasheet and the runs at the crossings
outside the four corners. The verdict of the run above is SIGNOFF OPEN.

## 2 Set-up

The project needs these tools on the machine: `signoff` (the sign-off command,
whose last line is the verdict, and only SIGNOFF PASS is signed off), ngspice
45, xschem, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), GNU make
and Python 3 with numpy and pytest.

```
make          # netlists the leaf cells into build/ and prints every output's current at tt
make check    # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs make, numpy and pytest, prints signoff/pending and calls
`make check`. On 8 cores the whole `signoff run`, with its two planted faults,
took 66 s of wall time, and its longest bench, ripple, took 30 to 33 s a run
with the other benches sharing the cores.

## 3 Files

The files below make up the design and its verification.

| Path | Contents |
|---|---|
| cells/*.cir | hand-written leaf subcircuits, with the reason for each size |
| cells/*.sch | xschem schematics typed out from the .cir files by tools/cir2sch.py |
| cells/cinchbias.spice | hand-written top level |
| cells/cinchbias_wires.spice | estimated wire loads of the top level |
| benches/*.sp | ngspice testbenches, one per bench |
| cinchbias/ | Python post-processing of the bench tables |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests, their input cases and the planted faults |
| doc/ | architecture, design review table and design notes |
