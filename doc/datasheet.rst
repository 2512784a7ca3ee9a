==============================
cinchbias datasheet
==============================

1 Description
=============

cinchbias is a bias-current macro for IHP SG13G2. It sinks 20 uA or 100 uA
into each of four outputs and sources the same from four more, selected by the
RANGE pin, from a 1.2 V supply shared with switching logic. Each output holds
its current within 1% down to 0.4 V of headroom. A constant-gm reference feeds
a bank of unit mirrors, the bias generator's masters set the bottom-gate lines
and its resistor strings the references for the cascode sources, and every
output's cascode gate is driven by its own booster amplifier, which holds that
cascode's source at the reference. Every bias line is filtered to the rail of
its own devices. The output array and the two booster cells are drawn in
Magic, and every figure below that concerns the outputs is simulated with them
extracted from their layouts.

.. code-block:: text

                           RANGE
                             |
   +------------+ PREF +---------+ DBN DBP   +------------+
   |cb_reference|----->| cb_bank |---------->| cb_biasgen |
   | beta-mult. | NREF | 1x / 5x | VXNR VXPR |  masters,  |
   +------------+      +---------+ VBNR      | VX strings |
         | PREF NREF                         +-----+------+
         |                                         | VBNR VBPR VXNR VXPR
         |                                   +-----v------+
         |                                   | cb_filter  |
         |                                   +-----+------+
         |                                         | VBN VBP VXN VXP
         |   +-----------+  VCN0..3 VCP0..3  +-----v------+
         +-->| cb_boostn |------------------>|  cb_array  |--> SINK0..3
             | cb_boostp |<------------------| 4 N + 4 P  |--> SOURCE0..3
             |  5 + 5    |  XS0..3 XP0..3    +------------+
             +-----------+

The untrimmed current follows the constant-gm reference over process and
temperature, so the absolute current spreads over the corners while the match
between outputs, the ratio between ranges and the regulation against output
voltage and supply are held tightly. The TRIM bus sets the absolute current
at 27 C in steps of 0.709% of nominal, and PD powers the macro down.

2 Pins
======

The macro has one supply, eight digital inputs and eight outputs.

=========== ========= ====================================================
Pin         Direction Description
=========== ========= ====================================================
VDD         supply    1.2 V nominal, 1.08 V to 1.32 V
VSS         ground    substrate and NMOS sources
RANGE       input     static CMOS level, 1 selects 100 uA, 0 selects 20 uA
PD          input     static CMOS level, 1 powers the macro down
TRIM5..0    input     static CMOS levels, binary code, 32 (100000) nominal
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
RANGE, PD, TRIM5..0             0 V or VDD            driven through 1 kohm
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
signoff/cinchbias.toml` run by `make check` on a clean clone of commit
9767d65 (report in build/signoff/cinchbias/report.json). The mismatch, master
loop and booster rebound lines come from the run before the trim and the
power-down were added. In
that run cb_array, cb_boostn and cb_boostp are the netlists extracted from
their layouts and the other blocks are schematics with estimated wire loads.
The compliance rows run every corner at 1.08 V and at 1.32 V. model_agreement
compares the Verilog-A model with that chain.

================================== ============ ================ ============================ =================
Parameter                          Limit        Typical (tt)     Worst                        Source
================================== ============ ================ ============================ =================
Output error at tt (20, 100 uA)    5 % max      0.50 to 0.66 %   tt only                      extracted layouts
Current over nominal at corners    0.5 to 2.0   0.993 to 0.996   0.619 (ss_cold), 1.737       extracted layouts
                                                                 (ff_hot)
Range ratio, 100 uA over 20 uA     4.90 to 5.10 4.991 to 4.992   4.960 (ff_hot)               extracted layouts
Sink compliance, 0.4 V to VDD      1 % max      0.022 to 0.037 % 0.064 % (ff_hot, 20 uA,      extracted layouts
                                                                 1.32 V)
Source compliance                  1 % max      0.002 to 0.006 % 0.089 % (ss_hot, 20 uA,      extracted layouts
                                                                 1.08 V)
Supply, 1.08 V to 1.32 V           2 % max      0.96 to 1.31 %   1.62 % (ff_hot, 100 uA)      extracted layouts
Ripple, 50 mV p-p, 100 MHz on VDD  3 % max      1.42 %           2.13 % (ss_cold, 20 uA)      extracted layouts
Ripple, stretch                    1 % max      1.42 %           2.13 %, missed               extracted layouts
Start-up after a ramp              5 us max     1.09 us          2.05 us (ss_hot, 1 us ramp)  extracted layouts
Output after start-up over nominal 0.5 min      0.993            0.619 (ss_cold)              extracted layouts
Quiescent power, 100 uA range      150 uW max   114.4 uW         tt only                      extracted layouts
Mismatch, sinks, sigma of 40       1 % max      0.21 to 0.29 %   tt only                      extracted layouts
Mismatch, sources, sigma of 40     1 % max      0.28 to 0.34 %   tt only                      extracted layouts
Output resistance, stretch         3 MOhm min   12.3 MOhm        6.29 MOhm (ff_hot)           extracted layouts
Model agreement at 0.6 V           2 % max      0.02 to 0.03 %   0.11 % (ff_hot, 100 uA)      model against
                                                                                              extracted layouts
Start-up from rest                 5 us max     0 us             1.32 us (ff_hot)             extracted layouts
Master loop overshoot, 2 % step    10 % max     4.1 to 7.0 %     7.3 % (ss_hot, 20 uA)        extracted layouts
PMOS master loop overshoot         10 % max     1.8 to 4.6 %     5.6 % (ss_cold, 20 uA)       extracted layouts
Booster rebound, 100 mV step       10 % max     0.6 %            2.0 % (ss_hot, 20 uA, 5 pF)  extracted layouts
Array saturation margin at 0.6 V   50 mV min    71.2 mV          14.8 mV (ff_hot), missed     extracted layouts
================================== ============ ================ ============================ =================

The ripple aggressor is a 50 mV peak-to-peak square on VDD (VDD +- 25 mV) at
100 MHz with 100 ps edges, applied through 10 ohm. The ripple figure is the
peak-to-peak current through each output's rppd load over the last 100 ns of
a 500 ns run, read at the load's quiet end (section 9). The ripple stretch row
is printed as missed, because the sources' ripple comes from the coupling of
VDD into the cascode drains. The output resistance is the
plain cascode's times the booster's gain, and it meets its stretch goal at
every corner. With 300 mismatch samples (`make mismatch`, extracted array,
schematic boosters) the sigma is 0.22% to 0.36% at tt and 0.29% to 0.49% at
ss_cold.

5 Dynamic and supply figures
============================

The figures below come from the datasheet benches, run outside CI by `make
datasheet` (`signoff sim signoff/datasheet/datasheet.toml outcap range_step
dip supply_current --out build/datasheet/figures`) on commit b3a09c2 at the
four corners, with the array and the boosters extracted from their layouts and
the trim at code 32. The first table gives the figures that depend on the
range.

========= ===== ============ ============ ============ ============ ============
Corner    Range Sink C       Source C     Dip recovery IDD          Quiescent
========= ===== ============ ============ ============ ============ ============
tt        20    0.38 pF      5.76 pF      1.67 us      142.9 uA     63.3 uA
tt        100   0.43 pF      5.77 pF      1.64 us      492.6 uA     95.3 uA
ss_cold   20    0.37 pF      6.30 pF      2.71 us      89.2 uA      39.6 uA
ss_cold   100   0.41 pF      6.31 pF      2.83 us      307.3 uA     59.6 uA
ss_hot    20    0.41 pF      6.31 pF      1.49 us      178.2 uA     76.4 uA
ss_hot    100   0.46 pF      6.33 pF      1.03 us      624.3 uA     117.5 uA
ff_hot    20    0.41 pF      5.21 pF      1.33 us      244.1 uA     105.9 uA
ff_hot    100   0.45 pF      5.22 pF      1.26 us      849.8 uA     162.7 uA
========= ===== ============ ============ ============ ============ ============

The output capacitance is the largest of the four outputs of each kind, held at
0.6 V and read as Im(Y) / 2 pi f at 10 MHz (it changes by at most 16.6% up to
100 MHz). Each SOURCE pin includes its 5.4 pF filter capacitor. IDD is the
whole supply current with every output at 0.6 V, and the quiescent current is
IDD less the four source currents, which the loads carry. At tt in the 100 uA
range it is the 114.4 uW of section 4 at 1.2 V. Dip recovery is the
time after a 200 mV, 1 us dip of VDD (10 ns edges, through 10 ohm) until every
output is back within 1% of its current before the dip. During the dip the
outputs move by up to 77% at ss_cold, where the 0.88 V left during the dip
does not hold the chain in regulation.

The second table gives the settling after a RANGE edge (1 kohm, 1 ns edges,
3 kohm loads in both ranges), the time from the edge until every output stays
within 1% of its final current.

========= =============== ===============
Corner    RANGE rising    RANGE falling
========= =============== ===============
tt        2.63 us         2.07 us
ss_cold   2.58 us         2.41 us
ss_hot    4.05 us         4.57 us
ff_hot    2.69 us         2.79 us
========= =============== ===============

The absolute current follows the reference over the corners. The chain bench
of `signoff run signoff/cinchbias.toml` gives 0.620 times nominal at ss_cold
(about 12.4 uA and 62 uA) and 1.725 times at ff_hot (about 34.5 uA and
172 uA), with 0.994 to 0.997 at tt.

6 Power-down and trim
=====================

PD at VDD powers the macro down. The reference stops, its start-up branch is
held idle, and every bias line and booster output is clamped to the rail that
turns its devices off. The clamps sit on gate lines, so they cost no headroom.
A hot lv NMOS still leaks through a sink stack with both gates at VSS, so the
power-down currents are bounded per corner. The table gives them from the pd
bench of `signoff run signoff/cinchbias.toml` run by `make check` on a clean
clone of commit 9767d65 (extracted array and boosters),
each the larger of the operating point with PD high and the state 38 us after
PD rises from normal operation, with the sinks held at VDD and the sources at
VSS.

========= =============== =============== =============== ===============
Corner    Supply, 20 uA   Supply, 100 uA  Largest sink    Largest source
========= =============== =============== =============== ===============
tt        0.146 uA        0.243 uA        0.056 uA        0.001 uA
ss_cold   0.029 uA        0.077 uA        0.0005 uA       0.0001 uA
ss_hot    1.48 uA         1.75 uA         0.688 uA        0.064 uA
ff_hot    7.37 uA         9.69 uA         3.74 uA         0.285 uA
========= =============== =============== =============== ===============

The limits are 1 uA of supply current and 0.1 uA an output at tt, and 20 uA
and 5 uA at every corner.

When PD falls, the start-up branch restarts the reference exactly as after a
supply ramp and the outputs follow as the bias lines recharge. The next table
gives the time from the PD edge until the reference and then every output stay
within 1% of their final values, VDD steady (wake bench of the same run).
The limits are 5 us for the reference and 10 us for the outputs. The wake-up
plot of section 10 comes from `signoff sim signoff/cinchbias.toml wake` into
build/datasheet/wake.

========= =============== =============== =============== ===============
Corner    Reference 20 uA Reference 100   Outputs 20 uA   Outputs 100 uA
========= =============== =============== =============== ===============
tt        1.58 us         1.60 us         3.25 us         4.72 us
ss_cold   1.68 us         1.66 us         6.73 us         6.85 us
ss_hot    1.23 us         1.23 us         5.67 us         5.39 us
ff_hot    1.69 us         1.66 us         5.47 us         5.87 us
========= =============== =============== =============== ===============

When PD falls inside a 1 us supply ramp, and again after RANGE was toggled
while PD was high, every output settles within 7.02 us at worst (ff_hot,
starting in the 100 uA range), from the wake_cycle bench of the same run.

TRIM5..0 set the current in 64 binary steps of 0.709% of the code-32 current,
from 0.774 (code 0) to 1.218 (code 63) of it, and act on every current of the
bank together, so the range ratio and the match between outputs do not move
with the code. The trim is set at 27 C, where it takes out the process and
passive spread, and the current then keeps the reference's own temperature
law. The table gives, for each sign-off corner's process and passives, the
code that brings the outputs at 0.6 V nearest nominal at 27 C and 1.2 V, the
largest output error at that code in both ranges, the largest and the
smallest step over the 64 codes, and the trimmed current at the corner's own
temperature and supply over nominal times T / 300.15 K (trim bench of the
same run). Untrimmed is the mean output at code 32 over nominal at 27 C.

========= ========= ===== ========== ========= ========= ========= ==============
Corner    Process   Code  Untrimmed  Error     Step max  Step min  Temp. ratio
========= ========= ===== ========== ========= ========= ========= ==============
tt        tt, typ   33    0.994      0.33 %    0.707 %   0.703 %   1.000 to 1.003
ss_cold   ss, wcs   54    0.865      0.36 %    0.707 %   0.703 %   0.921 to 0.932
ss_hot    ss, wcs   54    0.865      0.36 %    0.707 %   0.703 %   1.100 to 1.107
ff_hot    ff, bcs   14    1.147      0.34 %    0.707 %   0.703 %   1.122 to 1.148
========= ========= ===== ========== ========= ========= ========= ==============

The temperature ratio misses its stretch goal of 0.97 to 1.03, because the
beta multiplier's current rises faster than absolute temperature over its
rppd resistor (plot in section 10). The step figures include the off
switches' leakage and hold without mismatch. With the bank and its reference
mismatched, the steps at the binary carries exceed the 0.8% limit of
trim_step, and that row stands open in signoff/pending.

7 Model
=======

models/cinchbias.va is a continuous-time Verilog-A model of the outputs,
compiled by OpenVAF (`make model`). Each sink's current is

.. code-block:: text

   I = I_range * (1 + k_trim (code - 32)) * (1 + k_supply (VDD - VDD_nom))
       * (1 + g (V - 0.6)) * (1 - exp(-V / V_knee))

   I = I_leak * V / VDD                                  with PD high

where V is the voltage across the output (the pin voltage for a sink, VDD less
the pin voltage for a source), and the sources follow the same form with their
own parameters. The bench `model` fits the parameters at each corner from
block runs: I_range is ten times the master-branch current of a run of
cb_reference, cb_bank and cb_biasgen with the two master boosters, k_supply
comes from the same run swept from 1.08 V to 1.32 V, k_trim comes from the
same run at codes 0 and 63, g and V_knee come from an output sweep of the
chain with the extracted array and boosters, and I_leak is the mean output
current of the chain with PD high and the outputs at their worst voltage.
k_supply, g, V_knee and k_trim are fitted in the range of the run, and the
currents of both ranges come from the same block runs in either range, so
each line of the tables below is the parameter set of one run. Their column
names are the model's parameters: sink_20 and sink_100 are I_range in each
range, sink_supply is k_supply, sink_conductance is g, sink_knee is V_knee,
sink_trim is k_trim and sink_leak is I_leak, and likewise for the sources.
The model takes the currents in amperes, k_supply, g and k_trim as fractions
and V_knee in volts, and the tables give them in the units under each name.
They come
from the model bench run by `make datasheet` (`signoff sim
signoff/cinchbias.toml model --out build/datasheet/model`) on commit b3a09c2,
the bench behind the model_agreement row. The first table gives the sinks'
parameters.

======= ===== ======= ======== =========== ================ ========= ========= =========
Corner  Range sink_20 sink_100 sink_supply sink_conductance sink_knee sink_trim sink_leak
              uA      uA       %/V         %/V              mV        % a code  nA
======= ===== ======= ======== =========== ================ ========= ========= =========
tt      20    19.93   99.47    3.99        0.053            45.6      0.706     56.0
tt      100   19.93   99.47    4.39        0.044            45.7      0.705     56.0
ss_cold 20    12.54   62.53    5.33        0.040            39.0      0.705     0.109
ss_cold 100   12.54   62.53    5.85        0.037            37.5      0.704     0.109
ss_hot  20    25.42   126.50   4.41        0.057            63.6      0.703     688
ss_hot  100   25.42   126.50   5.11        0.047            64.4      0.698     688
ff_hot  20    34.15   169.50   3.95        0.087            53.1      0.701     3738
ff_hot  100   34.15   169.50   4.45        0.065            62.3      0.704     3738
======= ===== ======= ======== =========== ================ ========= ========= =========

The second table gives the sources' parameters.

======= ===== ========= ========== ============= ================== =========== =========== ===========
Corner  Range source_20 source_100 source_supply source_conductance source_knee source_trim source_leak
              uA        uA         %/V           %/V                mV          % a code    nA
======= ===== ========= ========== ============= ================== =========== =========== ===========
tt      20    19.90     99.36      5.09          0.0029             30.6        0.704       0.508
tt      100   19.90     99.36      5.43          0.0067             37.6        0.704       0.507
ss_cold 20    12.41     61.94      5.90          0.0040             24.3        0.705       0.0317
ss_cold 100   12.41     61.94      6.22          0.0076             30.4        0.705       0.0317
ss_hot  20    25.44     126.74     5.90          0.15               39.1        0.702       64.3
ss_hot  100   25.44     126.74     6.42          0.035              48.4        0.701       64.3
ff_hot  20    34.56     171.88     5.96          0.13               40.0        0.689       285
ff_hot  100   34.56     171.88     6.50          0.039              48.3        0.692       285
======= ===== ========= ========== ============= ================== =========== =========== ===========

The boosters hold the output conductance g at 0.09 %/V or less for the sinks
and 0.15 %/V or less for the sources, against about 1 %/V for a plain cascode.
With these parameters the model agrees with the chain (extracted layouts) at
0.6 V within 0.03% at tt and within 0.11% at every corner in both ranges, the
worst at ff_hot in the 100 uA range, in the same run. In `signoff run
signoff/cinchbias.toml`, a master bottom device drawn one finger wider
(planted fault master_finger_wide) moves the figure to 25%, which the row
catches.

8 Layout and area
=================

The output array (layout/cb_array.tcl) and the two boosters
(layout/cb_boostn.tcl, layout/cb_boostp.tcl) are drawn and signed off on their
own by `signoff run signoff/cb_array.toml`, `signoff/cb_boostn.toml` and
`signoff/cb_boostp.toml`, with the figures below.

==================================== ================== =======================
Figure                               Value              Source
==================================== ================== =======================
Array area                           14,646 um2         LVS of the drawn array
Array wiring capacitance             5,891 fF           extraction
Sink booster area                    3,836 um2          LVS of the drawn cell
Source booster area                  2,652 um2          LVS of the drawn cell
DRC errors, kit deck                 0                  all three cells
LVS                                  match              all three cells
Worst N+ distance to a tie (LU.b)    10.48 um, 20 max   tools/rules.py, array
Wide-metal spaces below the rule     0                  tools/rules.py, array
Least space beside a wide line       0.24 um            tools/rules.py, array
Output over its master at 0.6 V      0.08 % to 0.12 %   array with resistance
Output spread at 0.6 V               0.003 %            array with resistance
Sink booster DC gain                 27.1 dB to 30.3 dB extracted booster
Source booster DC gain               36.1 dB to 42.8 dB extracted booster
==================================== ================== =======================

Each output's bottom and cascode devices are split into 10 um fingers that are
interdigitated across the four outputs of each polarity, with every pattern
symmetric about the row centre, dummy fingers at both ends of every row, and
substrate or well ties beside every row. Each cascode gate and each cascode
source leaves the array on its own strap for its booster. VSS and VDD are a
mesh of Metal3 to TopMetal1 with a pin on every strap, so that every output's
bottom device and its master see the same rail. Each booster draws its input
pair and its mirror mirrored about a shared contact with a dummy at each end,
the sink booster's pair in its own n-well on its common source, and its two
capacitors beside the devices.

The other blocks are not drawn. `make area` (tools/area.py) estimates their
area from the schematic netlists, scaling each block's device and resistor
area by the drawn array's ratio of cell area to device area (1.42). The drawn
cells enter with their own areas, the boosters five times each.

============ ================= ================ =================
Block        Device area       Placed           MIM capacitors
============ ================= ================ =================
cb_array     drawn             14,646 um2
cb_boostn    drawn, 5 x        19,181 um2       included
cb_boostp    drawn, 5 x        13,258 um2       included
cb_reference 4,237 um2         6,016 um2
cb_bank      3,450 um2         4,898 um2
cb_biasgen   838 um2           1,190 um2        4,546 um2
cb_filter    140 um2           199 um2          23,390 um2
Macro        estimate          59,389 um2       27,936 um2 over it
============ ================= ================ =================

The estimate is 2.4 times the plan's budget of 25,000 um2. The drawn boosters
set most of it, because each carries its 1 pF capacitors beside its devices
and is drawn as a cell of its own. Placed in a row along the array with their
capacitors over the array's devices, they would add about 4,600 um2 (make
area, from their schematic device areas). That floorplan is not drawn yet, and
the area stands as open in signoff/pending.

.. image:: plot_layout.png

9 Application
=============

Each sink is returned through its load to a supply at least 0.4 V above VSS
at the pin, and each source drives a load that keeps its pin at least 0.4 V
below VDD. In the testbenches each output drives an rppd load, as a CML stage
would, 1 um wide and 11.4 um long for 3 kohm (100 uA range) or 58.1 um long
for 15 kohm (20 uA range), with its substrate terminal at VSS. The sink loads
return to a quiet copy of the supply and the source loads to VSS. The effect
of an open output was not simulated.

RANGE is a static level and is driven like any CMOS input. All eight outputs
change together when it toggles, and they settle in the times given in
section 5. PD powers the macro down and its release restarts it (section 6).
It starts by itself from a supply ramp
of 1 us to 100 us, or from rest with VDD already up. The reference settles
within 2.97 us after the supply is valid at every corner, and the outputs,
which wait for the bias lines and the boosters, within 9.76 us (startup bench,
ss_cold, 1 us ramp) and 6.30 us from rest (startup_zero bench, ff_hot), from
the out_settle_us figures of `signoff run signoff/cinchbias.toml`.

The ripple figure of section 4 is the current through each output's rppd load,
read at the load's quiet end, VSS for a source and the quiet supply for a
sink. At the SOURCE pin the current also carries the charge of the load's own
capacitance to the substrate at each 100 ps edge. In the 20 uA range, where
the 15 kohm load is long, the peak-to-peak read there exceeds 3% at the cold
corners, a reading that no bench of the project reports. In the 100 uA range
the 3 kohm load is short and the two readings agree.

While the aggressor runs, the sources settle below their current without it,
because the PMOS master's gate line VBPR does not follow VDD at 100 MHz and the
mean of the filtered VBP moves toward VDD. In the ripple run of `make
datasheet` at ss_cold (`signoff sim signoff/cinchbias.toml ripple --corner
ss_cold`, extracted layouts), the mean source current over the 400 ns to 500 ns
window is 2.5% below its value at the start of the run in the 20 uA range and
0.9% below in the 100 uA range, and the mean of VBP has moved 0.8 mV nearer VDD
(read from the run's waveforms). The sources are still falling across that
window, whose two halves differ by 0.19% (row ripple_drift of the same run), so
the settled shift is somewhat larger. The sinks do not move. No row of the
specification limits this shift, and it stands open in signoff/pending with the
source gate path.

The ripple figure holds for outputs driving their rppd loads. An output held at
0.6 V by a quiet source carries the edges of its own output capacitance in
full, and a square component, edges left out, of up to 5.0% at ss_cold in the
20 uA range and 1.7% at tt (`signoff sim signoff/datasheet/datasheet.toml
ripple_held`, extracted layouts). The ripple figure also holds only for loads
on a quiet supply. A sink whose load returns to the switching VDD, as a CML
stage's would, sees that supply's ripple through the load and the sink's own
output capacitance (section 5), and no current source with this capacitance
holds 3% there, so that ripple must be budgeted at the load from the
capacitance given.

For system simulation, models/cinchbias.va is compiled with OpenVAF
(`make model`) and loaded with `pre_osdi`. One instance of cinchbias_output
stands for one sink and one source, with the parameters of section 7 for the
corner simulated. `make datasheet` uses it for the sweeps that are too long
for CI.

10 Plots
========

The plots below are made by `make datasheet` (tools/datasheet.py) from the
runs that their titles name.

.. image:: plot_iout_vout.png
.. image:: plot_rout.png
.. image:: plot_iout_vdd.png
.. image:: plot_model.png
.. image:: plot_ripple.png
.. image:: plot_startup.png
.. image:: plot_mismatch.png
.. image:: plot_wake.png
.. image:: plot_trim.png
.. image:: plot_trim_law.png

The leaf schematics are exported by `make pictures`.

.. image:: cb_reference.png
.. image:: cb_bank.png
.. image:: cb_biasgen.png
.. image:: cb_filter.png
.. image:: cb_array.png
.. image:: cb_boostn.png
.. image:: cb_boostp.png
.. image:: cb_power.png
