==============================
cinchbias datasheet
==============================

1 Description
=============

cinchbias is a bias-current macro for IHP SG13G2. It sinks 20 uA or 100 uA
into each of four outputs and sources the same from four more, selected by the
RANGE pin, from a 1.2 V supply shared with switching logic. Each output holds
its current within 1% down to 0.4 V of headroom. A constant-gm reference feeds
a bank of unit mirrors, a wide-swing cascode bias generator sets the cascode
gates from replica branches that follow the range, and every bias line is
filtered to the rail of its own devices. The output array is drawn in Magic
with common-centroid fingers and dummies, and every figure below that concerns
the outputs is simulated with the array extracted from its layout.

.. code-block:: text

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

The current is untrimmed. It follows the constant-gm reference over process
and temperature, so the absolute current spreads over the corners while the
match between outputs, the ratio between ranges and the regulation against
output voltage and supply are held tightly.

2 Pins
======

The macro has one supply, one digital input and eight outputs.

=========== ========= ====================================================
Pin         Direction Description
=========== ========= ====================================================
VDD         supply    1.2 V nominal, 1.08 V to 1.32 V
VSS         ground    substrate and NMOS sources
RANGE       input     static CMOS level, 1 selects 100 uA, 0 selects 20 uA
SINK0..3    output    current into the pin, from 0.4 V to VDD
SOURCE0..3  output    current out of the pin, from 0 V to VDD - 0.4 V
=========== ========= ====================================================

3 Operating conditions
======================

The figures of this datasheet hold under the conditions below.

=============================== ===================== ======================
Parameter                       Range                 Note
=============================== ===================== ======================
Supply VDD                      1.08 V to 1.32 V      shared with logic
Junction temperature            -40 C to 125 C
Sink voltage                    0.4 V to VDD
Source voltage                  0 V to VDD - 0.4 V
RANGE                           0 V or VDD            driven through 1 kohm
                                                      in every testbench
=============================== ===================== ======================

The corners are tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs
passives), ss_hot (ss, 1.08 V, 125 C, wcs passives) and ff_hot (ff, 1.32 V,
125 C, bcs passives). The crossings outside them are recorded in the cinchbias
corner records.

4 Electrical characteristics
============================

The table gives every row of the specification with its limit, its typical
figure and its worst figure over the corners, from `signoff run
signoff/cinchbias.toml` (report in build/signoff/cinchbias/report.json). In
that run cb_array is the netlist extracted from its layout and the other
blocks are schematics with estimated wire loads. model_agreement compares the
Verilog-A model with that chain.

================================== ============ ================ ============================ =================
Parameter                          Limit        Typical (tt)     Worst                        Source
================================== ============ ================ ============================ =================
Output error at tt (20, 100 uA)    5 % max      0.23 to 0.25 %   tt only                      extracted array
Current over nominal at corners    0.5 to 2.0   0.997 to 1.001   0.623 (ss_cold), 1.745       extracted array
                                                                 (ff_hot)
Range ratio, 100 uA over 20 uA     4.90 to 5.10 4.986 to 5.002   4.945 (ff_hot)               extracted array
Sink compliance, 0.4 V to VDD      1 % max      0.81 %           0.89 % (ff_hot, 20 uA)       extracted array
Source compliance                  1 % max      0.14 %           0.21 % (ss_cold, 100 uA)     extracted array
Supply, 1.08 V to 1.32 V           2 % max      1.16 %           1.35 % (ss_cold, 100 uA)     extracted array
Ripple, 50 mV at 100 MHz on VDD    3 % max      1.50 %           2.14 % (ss_cold, 20 uA)      extracted array
Ripple, stretch                    1 % max      1.50 %           2.14 %, missed               extracted array
Start-up after a ramp              5 us max     1.37 us          2.03 us (ss_hot, 1 us ramp)  extracted array
Output after start-up over nominal 0.5 min      0.998            0.623 (ss_cold)              extracted array
Quiescent power, 100 uA range      150 uW max   84.1 uW          tt only                      extracted array
Mismatch, sinks, sigma of 40       1 % max      0.18 to 0.24 %   tt only                      extracted array
Mismatch, sources, sigma of 40     1 % max      0.29 to 0.33 %   tt only                      extracted array
Output resistance, stretch         3 MOhm min   0.67 MOhm        0.47 MOhm (ff_hot), missed   extracted array
Model agreement at 0.6 V           2 % max      0.03 to 0.15 %   0.96 % (ff_hot, 20 uA)       model against
                                                                                              extracted array
Start-up from rest                 5 us max     1.81 us          2.12 us (ss_cold)            extracted array
Master loop overshoot, 2 % step    10 % max     3.3 to 7.0 %     7.6 % (ss_cold, 20 uA)       extracted array
Array saturation margin at 0.6 V   50 mV min    81.8 mV          51.7 mV (ss_hot, 100 uA)     extracted array
================================== ============ ================ ============================ =================

The two stretch rows are printed as missed. The sinks' output resistance is set
by the DIBL of the lv NMOS, and the sources' ripple by the coupling of VDD into
the cascode drains. With 300 mismatch samples (`make mismatch`, extracted
array) the sigma is 0.18% to 0.33% at tt and 0.25% to 0.45% at ss_cold.

5 Dynamic and supply figures
============================

The figures below come from the datasheet benches, run outside CI by `make
datasheet` (`signoff sim signoff/datasheet/datasheet.toml outcap range_step
dip supply_current --out build/datasheet/figures`) at the four corners, with
the array extracted from its layout. The first table gives the figures that
depend on the range.

========= ===== ============ ============ ============ ============ ============
Corner    Range Sink C       Source C     Dip recovery IDD          Quiescent
========= ===== ============ ============ ============ ============ ============
tt        20    0.32 pF      4.22 pF      0.39 us      117.9 uA     38.1 uA
tt        100   0.36 pF      4.23 pF      0.20 us      469.2 uA     70.1 uA
ss_cold   20    0.31 pF      4.61 pF      0.64 us      73.8 uA      24.0 uA
ss_cold   100   0.35 pF      4.63 pF      0.47 us      293.0 uA     44.1 uA
ss_hot    20    0.35 pF      4.62 pF      0.49 us      150.1 uA     47.8 uA
ss_hot    100   0.40 pF      4.64 pF      1.22 us      599.8 uA     89.0 uA
ff_hot    20    0.34 pF      3.82 pF      0.26 us      202.2 uA     62.6 uA
ff_hot    100   0.39 pF      3.85 pF      0.11 us      810.8 uA     119.4 uA
========= ===== ============ ============ ============ ============ ============

The output capacitance is the largest of the four outputs of each kind, held at
0.6 V and read as Im(Y) / 2 pi f at 10 MHz (it changes by at most 10.0% up to
100 MHz). Each SOURCE pin includes its 4 pF filter capacitor. IDD is the whole
supply current with every output at 0.6 V, and the quiescent current is IDD
less the four source currents, which the loads carry. Dip recovery is the
time after a 200 mV, 1 us dip of VDD (10 ns edges, through 10 ohm) until every
output is back within 1% of its current before the dip. During the supply's
edges the source pins carry up to 56% of their current through their
capacitors (ss_cold, 20 uA range), which fades within about 20 ns.

The second table gives the settling after a RANGE edge (1 kohm, 1 ns edges,
3 kohm loads in both ranges), the time from the edge until every output stays
within 1% of its final current.

========= =============== ===============
Corner    RANGE rising    RANGE falling
========= =============== ===============
tt        1.92 us         3.00 us
ss_cold   1.85 us         3.27 us
ss_hot    2.45 us         3.48 us
ff_hot    2.15 us         2.88 us
========= =============== ===============

The absolute current follows the reference over the corners. The chain bench
of `signoff run signoff/cinchbias.toml` (extracted array) gives 0.623 times
nominal at ss_cold (about 12.5 uA and 62 uA) and 1.745 times at ff_hot (about
35 uA and 175 uA), with 0.997 to 1.001 at tt.

6 Model
=======

models/cinchbias.va is a continuous-time Verilog-A model of the outputs,
compiled by OpenVAF (`make model`). Each sink's current is

.. code-block:: text

   I = I_range * (1 + k_supply (VDD - VDD_nom)) * (1 + g (V - 0.6)) * (1 - exp(-V / V_knee))

where V is the voltage across the output (the pin voltage for a sink, VDD less
the pin voltage for a source), and the sources follow the same form with their
own parameters. The bench `model` fits the parameters at each corner from
block runs: I_range is ten times the master-branch current of a run of
cb_reference, cb_bank and cb_biasgen, k_supply comes from the same run swept
from 1.08 V to 1.32 V, and g and V_knee come from an output sweep of the chain
with the extracted array. The table gives the parameters fitted in the 100 uA
range by the model bench of `signoff run signoff/cinchbias.toml`.

========== ========== ========== ============== ============== ========== ==========
Corner     I sink     I source   k_supply sink  k_supply src   g sink     V_knee sink
========== ========== ========== ============== ============== ========== ==========
tt         99.5 uA    99.7 uA    4.2 %/V        4.5 %/V        1.1 %/V    50 mV
ss_cold    62.6 uA    62.2 uA    5.6 %/V        5.2 %/V        1.3 %/V    38 mV
ss_hot     126.6 uA   127.6 uA   4.9 %/V        5.1 %/V        1.1 %/V    71 mV
ff_hot     169.2 uA   172.1 uA   3.9 %/V        4.8 %/V        0.9 %/V    72 mV
========== ========== ========== ============== ============== ========== ==========

The model agrees with the chain (extracted array) within 0.96% at every
corner in both ranges, in the same run.
A master bottom device drawn one finger wider (planted fault
master_finger_wide) moves the figure to 24%, which the row catches.

7 Layout and area
=================

The output array is drawn (layout/cb_array.tcl) and signed off on its own by
`signoff run signoff/cb_array.toml`, with the figures below.

==================================== ================== =======================
Figure                               Value              Source
==================================== ================== =======================
Array area                           14,646 um2         LVS of the drawn array
Array wiring capacitance             3,708 fF           extraction
DRC errors, kit deck                 0                  drawn array
LVS                                  16 devices match   drawn array
Worst N+ distance to a tie (LU.b)    10.48 um, 20 max   tools/rules.py
Wide-metal spaces below the rule     0                  tools/rules.py
Least space beside a wide line       0.22 um            tools/rules.py
Output spread at 0.6 V               0.088 %            extracted array alone
==================================== ================== =======================

Each output's bottom and cascode devices are split into 10 um fingers that are
interdigitated across the four outputs of each polarity, with every pattern
symmetric about the row centre, dummy fingers at both ends of every row, and
substrate or well ties beside every row. The NMOS rows hold 40 bottom and 20
cascode fingers per output, paired on shared ties and gate channels, and the
PMOS rows hold 30 bottom and 40 cascode fingers per output, with two cascodes
of one output around each SOURCE diffusion.

The other blocks are not drawn. Their area is an estimate (`make area`, which
runs tools/area.py on the schematic netlists): each block's device and
resistor area is scaled by the drawn array's own ratio of cell area to device
area (1.42), and the MIM capacitors, which lie between Metal5 and TopMetal1,
add area only where they exceed the device footprint beneath them.

============ ================= ================ =================
Block        Device area       Placed estimate  MIM capacitors
============ ================= ================ =================
cb_array     drawn             14,646 um2
cb_reference 4,237 um2         6,016 um2
cb_bank      3,450 um2         4,898 um2
cb_biasgen   424 um2           602 um2          1,089 um2
cb_filter    140 um2           199 um2          19,322 um2
Macro        estimate          26,362 um2       20,411 um2 over it
============ ================= ================ =================

The estimate is 5% above the plan's budget of 25,000 um2. The device
footprint sets it, mostly the array and the reference's long mirror devices,
and the capacitors fit over it.

.. image:: plot_layout.png

8 Application
=============

Each sink is returned through its load to a supply at least 0.4 V above VSS
at the pin, and each source drives a load that keeps its pin at least 0.4 V
below VDD. In the testbenches each output drives an rppd load of 3 kohm
(100 uA) or 15 kohm (20 uA), as a CML stage would, and the sink loads return to
a quiet copy of the supply. The effect of an open output was not simulated.

RANGE is a static level and is driven like any CMOS input. All eight outputs
change together when it toggles, and they settle in the times given in
section 5. The macro has no enable pin. It starts by itself from a supply ramp
of 1 us to 100 us, or from rest with VDD already up, and the outputs settle
within 2.12 us after the supply is valid at every corner.

The ripple figure of section 4 holds for loads on a quiet supply. A sink whose
load returns to the switching VDD, as a CML stage's would, sees that supply's
ripple through the load and the sink's own output capacitance (section 5), and
no current source with this capacitance holds 3% there, so that ripple must be
budgeted at the load from the capacitance given.

For system simulation, models/cinchbias.va is compiled with OpenVAF
(`make model`) and loaded with `pre_osdi`. One instance of cinchbias_output
stands for one sink and one source, with the parameters of section 6 for the
corner simulated. `make datasheet` uses it for the sweeps that are too long
for CI.

9 Plots
=======

The plots below are made by `make datasheet` (tools/datasheet.py) from the
runs that their titles name.

.. image:: plot_iout_vout.png
.. image:: plot_iout_vdd.png
.. image:: plot_model.png
.. image:: plot_ripple.png
.. image:: plot_startup.png
.. image:: plot_mismatch.png

The leaf schematics are exported by `make pictures`.

.. image:: cb_reference.png
.. image:: cb_bank.png
.. image:: cb_biasgen.png
.. image:: cb_filter.png
.. image:: cb_array.png
