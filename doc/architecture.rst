=========================
cinchbias architecture
=========================

1 Design
========

cinchbias is a bias-current distribution macro for SG13G2 receive lanes. A
constant-gm reference sets a 10 uA unit current. A bank of 2 uA unit mirrors
copies it one or five times into the bias generator, whose masters set the
bottom-gate lines VBN and VBP and whose resistor strings set the references
VXN and VXP for the cascode sources. The lines pass through cap_cmim filters,
each returned to the rail of its own devices, and drive four cascoded NMOS
sinks and four cascoded PMOS sources. Every cascode gate is driven by its own
booster, which holds the cascode's source at VXN or VXP (section 5). RANGE
selects 20 uA or 100 uA per output.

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

The generator's master branches carry 2 uA or 10 uA, and every output is a 10:1
copy of its master branch, so the masters run at the outputs' own current
density in both ranges and no switch sits in an output path.

The NMOS master differs from the textbook wide-swing mirror. The lv NMOS
threshold falls to about 0.1 V at ff and 125 C (single-device ngspice deck
outside the repository, schematic models), so a master whose bottom gate is
tied to its cascode drain leaves the master cascode in triode, and the output
then copies a different VX. An NMOS source follower (MNF) therefore drives the
bottom gate line VBNR from the master drain DBN, one Vgs lower, and two fixed
2 uA bank units bias it. The master cascode then keeps 56 mV or more over its
Vdsat at every corner (array bench of `signoff run signoff/cinchbias.toml`,
outputs at 0.6 V, extracted array and boosters). A capacitor on DBN makes it the loop's dominant pole. The PMOS
master needs a level shift of its own when hot (section 5).

2 Ports
=======

The macro has one supply, eight digital inputs and eight outputs.

=========== ========= ====================================================
Port        Direction Description
=========== ========= ====================================================
VDD         supply    1.2 V, 1.08 to 1.32 V, shared with switching logic
VSS         ground    substrate and NMOS sources
RANGE       input     static CMOS level, 1 selects 100 uA, 0 selects 20 uA
PD          input     static CMOS level, 1 powers the macro down
TRIM5..0    input     static CMOS levels, binary trim code, 32 (100000) is
                      nominal
SINK0..3    output    current into the pin, compliance 0.4 V to VDD
SOURCE0..3  output    current out of the pin, compliance 0 V to VDD - 0.4 V
=========== ========= ====================================================

3 Blocks
========

Each leaf is an xschem schematic of sg13_lv devices, drawn by hand, with the
reason for each size beside its device. The top level, cinchbias, is
hand-written SPICE with a separate file of estimated wire loads for the blocks
that are not drawn. The budgets below are at tt in the 100 uA range.

============ ================================================================ ==========================================
Cell         Function                                                         Ports
============ ================================================================ ==========================================
cb_reference beta multiplier, K = 8, rppd in the wide device's source, NMOS   VDD VSS PD PREF NREF
             cascode on the wide side, PMOS cascode on the NREF side with its
             own 2 uA bias, start-up branch, PD clamps on PREF, NREF and the
             start-up node; 2 x 10 uA, 2 uA cascode bias, start-up below
             1 uA once on
cb_bank      2 uA PMOS units into DBN and VXNR, cascoded 2 uA NMOS units out  VDD VSS RANGE TRIM5..0 PREF NREF DBN VXNR
             of DBP and VXPR, five per branch with four switched by RANGE;    VBNR DBP VXPR
             trim DACs making the master units' gate lines (section 6);
             two fixed NMOS units biasing the follower; own 2 uA cascode
             bias; range buffer of two inverters
cb_biasgen   NMOS master (cascode, bottom device, follower MNF, 1.8 pF over   VDD VSS RANGE DBN VXNR VBNR VBPR VXPR VCNM
             21 kohm on DBN), PMOS master (cascode, bottom device, two        XNM VCPM XPM DBP PREF NREF PD
             followers and a PTAT drop from DBP to VBPR), VXN and VXP
             resistor strings, part of each shorted by RANGE; 4 x 10 uA or 4
             x 2 uA; PD clamps on DBN and on the PMOS shift node SL
cb_filter    20 kohm rppd in each line, 4 pF on VBN and VBP, 2 pF on VXN and  VDD VSS VBNR VXNR VBPR VXPR VBN VXN VBP
             VXP, N lines to VSS, P lines to VDD, 5.4 pF from each SOURCE pin VXP SOURCE0..3
             to VSS
cb_array     four sinks and four sources, each a bottom device and a cascode  VDD VSS VBN VBP VCN0..3 VCP0..3 XS0..3
             split into unit fingers, drawn common-centroid, cascode gates    XP0..3 SINK0..3 SOURCE0..3
             and sources brought out for the boosters
cb_boostn    sink booster, one per sink and one for the NMOS master (section  VDD VSS PREF VREF VX GATE
             5)
cb_boostp    source booster, one per source and one for the PMOS master       VDD VSS PREF NREF VREF VX GATE
             (section 5)
cb_power     PD clamps at the array: VBN and the sink cascode gates to VSS,   VDD VSS PD VBN VBP VCNM VCN0..3 VCPM
             VBP and the source cascode gates to VDD                          VCP0..3
============ ================================================================ ==========================================

Each reference string carries the bank's 2 uA or 10 uA replica current. The
constant-gm current rises faster than absolute temperature, so part of each
string is rhigh, whose negative temperature coefficient keeps VX near a fixed
number of thermal voltages over the bottom Vdsat (design notes, note 13). In
the 100 uA range an NMOS or PMOS switch shorts the longer part of the string,
so that VX is nearly the same in both ranges. The switches sit inside
cb_biasgen, away from any output path. The follower MNF is 1u/2u and carries
4 uA.

The reference's output mirror device XMP1, which feeds NREF and so sets every
NMOS bank unit, is cascoded by a short wide PMOS. Its gate sits one Vgs of a small
diode below VDD (2 um x 8 um at 2 uA, sixteen times the unit density), so the
drain of XMP1 follows VDD at a fixed distance, the diode's Vgs less the
cascode's, over the whole supply range.

4 Sizes and budgets
===================

The output devices were sized for the saturation margin at 0.6 V, for
compliance at 0.4 V and for mismatch, in that order. Single-device sweeps of
the kit's models at a fixed current per micron (ngspice deck outside the
repository, tt) showed the PMOS Vgs rising by 0.22 V between 10 um and 50 um
fingers. The kit's lv models are fitted for fingers of 0.15 um to 10 um, so
every matched finger, NMOS and PMOS, is 10 um wide. Each master is a whole
number of output fingers, one tenth of an output.

========================= ========================= ==========================
Device (per output)       Sink                      Source
========================= ========================= ==========================
bottom                    400u / 3u, 40 fingers     300u / 0.5u, 30 fingers
cascode                   200u / 3u, 20 fingers     400u / 0.3u, 40 fingers
master                    4 + 2 fingers             3 + 4 fingers
========================= ========================= ==========================

The bottom NMOS runs at W/L 133 for a low Vdsat, and both NMOS devices are
3 um long, because the lv NMOS turns VX movement into current through its
DIBL. The source cascode is forty
fingers wide, so its Vdsat at ss_hot in the 100 uA range is close to the weak
inversion floor, and the 0.48 V left across a source at 1.08 V holds both
devices 50 mV inside saturation (array bench in `signoff run
signoff/cinchbias.toml`, extracted array and boosters, 61 mV at least on the
source cascodes).

The array is drawn in Magic (layout/cb_array.tcl). Each output's devices are
split into unit fingers that are interdigitated across the four outputs of
each polarity in common-centroid rows, with dummy fingers at both ends of
every row and substrate or well ties beside every row. The NMOS rows hold the
bottom and cascode fingers of the sinks, the PMOS rows the bottom and cascode
fingers of the sources, and every row simulated in the sign-off uses the
extracted array.

The mismatch budget is 0.7% against the 1% rows, with gate areas of 1200 um2
(NMOS) and 150 um2 (PMOS). The ripple budget is split between the gate lines,
whose filters are returned to their own rails, and the source drains, which
couple to VDD through their n-well, their Cgd and the wiring beside the
cascode source strips, so each SOURCE pin is held by a cap_cmim (section 5). The
capacitors may lie over the devices.

5 Regulated outputs
===================

The plain cascode of the first version left every sink with the lv NMOS's own
output resistance, 0.47 MOhm at ff_hot in the 100 uA range, and a compliance
error of 1.06% at ss, 125 C and 1.32 V. Every output cascode is therefore
driven by its own booster amplifier, which holds the cascode's source (XS0..3
for the sinks, XP0..3 for the sources) at a reference voltage, VXN for the
sinks and VXP for the sources. The masters hold their own cascode sources at
the same references through boosters of the same cells, so master and outputs
see the same bottom-device drain voltage at every corner.

The references are the drops of the resistor strings of the first version's
replicas, which now end in the bank's replica current directly. VXN is the
string's drop over VSS and VXP is VDD less the string's drop. The strings are
1.32 (NMOS) and 1.46 (PMOS) times their first lengths, so that every bottom
device keeps 50 mV over its Vdsat at the four corners while every cascode
keeps its compliance at 0.4 V. VX is then 0.20 V to 0.28 V on the sinks and
0.17 V to 0.27 V on the sources (array bench of `signoff run
signoff/cinchbias.toml`, extracted array and boosters). Each reference
is filtered to its own rail, as the cascode lines were. The two booster cells
are listed below.

======================= ==================================================================
Cell                    Contents
======================= ==================================================================
cb_boostn, five         sink booster: PMOS pair (two 1u/10u in series each) in an n-well
                        tied to its common source, NMOS mirror load (three 4u/8u in series
                        each), 1 uA tail (16u/8u) from PREF, 1 pF from the tail to VSS,
                        1 pF compensation from the output to VSS
cb_boostp, five         source booster: NMOS pair (1u/4u) with a 0.5 uA tail (2u/2u) from
                        NREF, folded into two 0.5 uA PMOS sources (8u/8u) from PREF and two
                        PMOS common-gate devices (8u/1u) whose gates sit on the pair's
                        tail, NMOS mirror (two 2u/8u in series each) at the bottom, 1 pF
                        compensation from the output to VDD
======================= ==================================================================

The kit's lv models are valid up to L = 10 um, so every longer booster device
is a series stack of equal shorter ones. In the same run a sink cascode gate
spans 0.37 V (ff_hot, 20 uA range) to 0.59 V (ss_hot, 100 uA range), which a
PMOS pair with an NMOS mirror load reaches down to one NMOS saturation voltage.
The pair is long and narrow, so its common source sits high enough to keep the
pair saturated at the top of that span. The booster's tail follows VDD through
the tail device and couples into the pair's gates, and so into VXN and the
cascode source. The 1 pF from the tail to VSS brought the worst sink ripple
from 6.0% to 0.13% at ss_hot (ripple bench, schematic).

The source cascode gate sits 0.49 V to 0.67 V below VDD in the same run. A plain NMOS pair
with a PMOS mirror load cannot reach it, because its output cannot fall below
the pair's common source, one NMOS Vgs under the 0.12 V to 0.25 V of VXP, and
the NMOS Vgs is smaller than the PMOS cascode's Vsg at every corner (design
notes, note 27). The source booster therefore folds the pair's currents into
PMOS common-gate devices whose gates sit on the pair's own tail, so that the
fold nodes stay one Vsg over the tail without a bias line, and takes its
output from an NMOS mirror that reaches down to 0.15 V.

The booster bias comes from PREF and NREF, so it does not follow the range.
Each booster draws 1 uA, 10 uA for the ten. Every booster output carries its
compensation capacitor to the rail of its own cascode, so the cascode gates
follow that rail at 100 MHz, where the boosters have no gain.

The PMOS master cannot keep its cascode saturated with its bottom gate on the
cascode drain, because the PMOS bottom Vsg falls to 0.21 V at ff_hot while the
bottom device and the cascode each need about 0.14 V. Its drain DBP now drives
the bottom gate line VBPR through an NMOS follower (MNL) and a PMOS follower
(MPL, 8u/1u, n-well tied to its source) in series, with a 125 kohm rppd (RL)
in the PMOS follower's source carrying 1 uA from PREF (MPS, 16u/8u). MNL
(4u/1u) is biased by 1 uA from NREF (MNS, 4u/2u). The shift from DBP up to
VBPR is the PMOS Vsg less the NMOS Vgs plus the PTAT drop across RL, 0.22 V
at ss_cold and 0.25 V to 0.33 V when hot, so the master cascode keeps at least
57 mV at every corner while DBP stays 0.36 V or more above VSS for the
cascoded bank units that sink the master current (array bench of `signoff
run signoff/cinchbias.toml`, extracted array and boosters). RL alone would put a slow pole on VBPR, so a 4 pF cap_cmim bypasses
it, and DBP carries 0.6 pF to VDD, so that DBP follows the supply as VBPR
must. The NMOS master's 1.8 pF on DBN returns through 21 kohm of rppd, whose
zero adds phase margin (design notes, note 31).

Each SOURCE pin carries 5.4 pF to VSS, the smallest cap_cmim run that holds
the source ripple at 2.1% at ss_cold in the 20 uA range, 30% inside the 3%
row (ripple bench, extracted array, with 2.4 pF, 4 pF, 4.7 pF and 5.4 pF). The
rail mesh of the drawn array couples the source drains to VDD more than the
first array did, which doubled the ripple of the 2.4 pF pins.

6 Power-down and trim
=====================

PD at 1 powers the macro down. Inside cb_reference a PMOS switch pulls PREF to
VDD and an NMOS switch pulls NREF to VSS, so the beta multiplier and every
mirror, booster tail and string fed from it carry no current. The start-up
branch is held idle at the same time: its weak pull-up takes PD on its gate,
and an NMOS switch holds the start-up node SU at VSS, so that it cannot pull
on PREF against the clamp. A separate cell, cb_power, sits beside the array
and clamps its gate lines, VBN and every sink cascode gate (VCNM, VCN0..3) to
VSS and VBP and every source cascode gate (VCPM, VCP0..3) to VDD. Inside cb_biasgen the NMOS master drain DBN, which is the follower's gate,
is clamped to VSS and the gate of the PMOS shift follower to VDD, because
both nodes otherwise float in power-down and let a follower drive current
into the line clamps through the filters (design notes, note 39). The clamps
are switches on gate lines alone, so no output path carries a series device.
Each cell buffers PD with its own inverter for the PMOS switches.

With both gates at VSS a sink stack still leaks when hot, about 3.7 uA at
ff_hot with its pin at 1.32 V, because the lv NMOS threshold falls with
temperature. The power-down figures are therefore bounded per corner: supply
current at most 1 uA at tt and 20 uA at every corner, each output at most
0.1 uA (0.5% of the 20 uA nominal) at tt and 5 uA at every corner.

When PD falls the clamps release, SU rises through the pull-up, and the
start-up branch kicks the reference exactly as after a supply ramp. The
reference is given the 5 us of the start-up rows. The outputs wait for the
bias lines to recharge, in the 20 uA range at ss_cold about 1.25 uA into the
4 pF filter and about 18 pF of array gates through 20 kohm, so they are given
10 us.

TRIM[5:0] scales every current of the bank by a binary code with code 32 at
nominal, so that every untrimmed row holds at the default code. The bank's
units no longer take PREF and NREF directly but two trimmed lines made inside
cb_bank:

* a current DAC of NMOS units, each 1u/5u under two NMOS cascodes with a PMOS
  switch in its drain, sinks its current from a PMOS diode PTRM, which every
  PMOS unit of the bank takes in place of PREF;
* a PMOS copy of PTRM, cascoded like the reference's own output mirror,
  feeds an NMOS diode NTRM, which every NMOS unit of the bank takes in place
  of NREF.

The DAC's units mirror 2 uA from PREF through 47 diode-connected units, 42.6
nA each. A base of 109 units is always on, and binary groups of 1, 2, 4, 8,
16 and 32 units are switched by TRIM0..5. Code 32 is 141 units (6 uA into
PTRM, the reference's own density), so the current is 109/141 = 0.773 of
nominal at code 0 and 172/141 = 1.220 at code 63, 0.709% a code. A current
trim is linear in its code, so every step is one unit of the code-32 current,
while a binary resistor trim would give steps of 0.87% of the current at its
top codes (design review, DR12). Each group is parallel copies of one unit
with its switch, so the weights hold exactly without mismatch. The switches
sit in the units' drains, in the cascode position, and never in an output
path, and their off leakage is part of each step. A detector compares a
copy of PTRM's current (1 uA at code 32) with 12 DAC units (0.5 uA) and pulls
PTRM down only while the copy is the smaller, so that the trimmed lines leave
VDD after a supply ramp or a release from power-down and the detector is off
at every code from 0 (0.77 uA) to 63. The DAC's unit and cascode bias and the
detector's units come from PREF and NREF alone, so they do not depend on the
code or on PTRM. The masters, the VX strings and the follower bias
all take the trimmed lines, so VX follows the trimmed current as it follows
the untrimmed one.

The reference current is near n UT ln K / R, so it is proportional to
absolute temperature over an rppd resistor. A trim at 27 C sets its absolute
value there, while its temperature law stays. The process and passive spread
at 27 C is 0.866 (ss, wcs) to 1.152 (ff, bcs) of nominal, inside the trim's
0.773 to 1.220. The trim bench finds the code at 27 C and 1.2 V for each
corner's process and passives, as a production test would, and judges the
error after trim, the largest and the smallest step over all 64 codes, and
the trimmed current at the corner's own temperature against nominal times
T / 300.15 K.

7 Corners and benches
=====================

CI runs the four corners below. Crossings outside them are run once outside CI
before the corners are closed.

========= ======= ======= ====== ===============
Corner    Process VDD     Temp   res, cap, hbt
========= ======= ======= ====== ===============
tt        tt      1.20 V  27 C   typ
ss_cold   ss      1.08 V  -40 C  wcs
ss_hot    ss      1.08 V  125 C  wcs
ff_hot    ff      1.32 V  125 C  bcs
========= ======= ======= ====== ===============

Every bench is a plain ngspice deck that includes the top level. Loads are rppd
resistors 1 um wide, 11.4 um long for 3 kohm and 58.1 um long for 15 kohm,
with the substrate terminal at VSS, and they drop 0.3 V at tt. Sink loads
return to a quiet copy of the supply and source loads to VSS. RANGE is driven
through 1 kohm, and the supply enters through 10 ohm in the ripple and
start-up benches. The ripple bench reads each output's current at the quiet
end of its load, so ripple_pct is the current through the load. At the SOURCE
pin the current also carries the charge of the load's own capacitance at each
edge, and there its peak-to-peak exceeds 3% at the cold corners in the 20 uA
range, a reading that no bench reports.

============= =================================================== ==========================================
Bench         Conditions                                          Figures
============= =================================================== ==========================================
chain         1 us supply ramp, 21 us run, rppd loads             iout_norm, iout_error_pct, quiescent_uw,
                                                                  headroom of each output
ratio         outputs at 0.6 V, both ranges in one DC sweep       ratio of each output
compliance    sinks 0.4 V to VDD, sources 0 V to VDD - 0.4 V      sink_pct, source_pct, vx_sink0, vx_source0
supply        outputs at 0.6 V, VDD 1.08 V to 1.32 V              line_pct
ripple        50 mV peak-to-peak square (VDD +- 25 mV), 100 MHz,  ripple_pct through each load, last 100 ns,
              100 ps edges, 500 ns, from the square's mean;       gate-line and output ripple, drift_pct
              outputs held at 0.6 V with held = 1                 (row ripple_drift); held_square_pct with
                                                                  held = 1
startup       0 to VDD ramp of 1 us and 100 us, 30 us after       settle_us, iout_norm, out_settle_us
startup_zero  VDD steady, PREF at VDD and NREF at VSS at release  settle_us, iout_norm, out_settle_us
step          2% current step into DBN (side 0) or out of DBP     overshoot_pct of VBNR (row master_loop) or
              (side 1) at 2 us                                    of VBPR (row pmaster_loop)
boost_loop    100 mV step of the far ends of the rppd loads, pin  rebound_pct of the sink0 and source0
              loaded by 0 or 5 pF                                 booster outputs (row boost_loop)
mismatch      outputs at 0.6 V, 40 seeded samples                 dev_pct of each output against its group
rout          1 kHz AC on the source holding each output          rout_mohm
array         outputs at 0.6 V, operating point                   Vds less Vdsat of every array device,
                                                                  sat_margin_mv (row array_saturation)
model         block runs fitted into the Verilog-A model, then    the model's parameters, error_pct against
              the model and the chain at 0.6 V                    the chain (row model_agreement)
============= =================================================== ==========================================

The datasheet benches below are run outside CI from
signoff/datasheet/datasheet.toml, at the four corners and in both ranges,
except range_step, which switches the range itself. Their figures carry no
limit. Settling runs from the start of the RANGE edge, and recovery from the
end of the supply's return edge, until every output stays within 1% of its
final current, or of its current before the dip. The output capacitance is
Im(Y) / 2 pi f at 10 MHz, where every output is capacitive, and a value that
changes by more than 20% between 10 MHz and 100 MHz is refused.

============== ================================================== ==========================================
Bench          Conditions                                         Figures
============== ================================================== ==========================================
outcap         outputs held at 0.6 V, 1 mV AC on each in turn,    capacitance of each output, sink_pf and
               1 MHz to 100 MHz                                   source_pf (largest), flat_pct
range_step     RANGE 0 to 1 at 2 us and back at 22 us, 1 ns       settle_up_us, settle_down_us
               edges, 3 kohm rppd loads in both ranges
dip            VDD 200 mV down for 1 us from 2 us, 10 ns edges,   recover_us, dip_pct (fall to return),
               through 10 ohm, outputs held at 0.6 V              return_pct (after the return)
supply_current outputs held at 0.6 V, operating point             idd_ua, quiescent_ua (less the four
                                                                  source currents)
============== ================================================== ==========================================
