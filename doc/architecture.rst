=========================
cinchbias architecture
=========================

1 Design
========

cinchbias is a bias-current distribution macro for SG13G2 receive lanes. A
constant-gm reference sets a 10 uA unit current. A bank of 2 uA unit mirrors
copies it one or five times into a wide-swing cascode bias generator, whose
replica branches place each cascode gate near Vth + 2Vov. The four bias lines
pass through cap_cmim filters, each returned to the rail of its own devices, and
drive four cascoded NMOS sinks and four cascoded PMOS sources. RANGE selects
20 uA or 100 uA per output.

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

The generator's master branches carry 2 uA or 10 uA, and every output is a 10:1
copy of its master branch, so the replicas run at the output's own current
density in both ranges and no switch sits in an output path.

The NMOS master differs from the textbook wide-swing mirror. The lv NMOS
threshold falls to about 0.1 V at ff and 125 C (single-device ngspice deck
outside the repository, schematic models), so a master whose bottom gate is
tied to its cascode drain leaves the master cascode in triode, and the output
then copies a different VX. An NMOS source follower (MNF) therefore drives the
bottom gate line VBNR from the master drain DBN, one Vgs lower, and two fixed
2 uA bank units bias it. The master cascode then keeps 0.22 V or more at every
corner (operating point of the schematic chain at the four corners, held at
0.6 V), and the master and output VX agree whether or not the bottom device is
saturated. A 1.5 pF capacitor on DBN makes it the loop's dominant pole. The
PMOS threshold is high enough for the plain master, whose bottom
gate VBPR is its cascode drain.

2 Ports
=======

The macro has one supply, one digital input and eight outputs.

=========== ========= ====================================================
Port        Direction Description
=========== ========= ====================================================
VDD         supply    1.2 V, 1.08 to 1.32 V, shared with switching logic
VSS         ground    substrate and NMOS sources
RANGE       input     static CMOS level, 1 selects 100 uA, 0 selects 20 uA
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
cb_reference beta multiplier, K = 8, rppd in the wide device's source,        VDD VSS PREF NREF
             NMOS cascode on the wide side, PMOS cascode on the NREF side
             with its own 2 uA bias, start-up branch; 2 x 10 uA, 2 uA
             cascode bias, start-up below 1 uA once on
cb_bank      2 uA PMOS units into DBN and VCNR, cascoded 2 uA NMOS units out  VDD VSS RANGE PREF NREF DBN VCNR VBNR
             of VBPR and VCPR, five per branch with four switched by RANGE;   VBPR VCPR
             two fixed NMOS units biasing the follower; own 2 uA cascode
             bias; range buffer of two inverters
cb_biasgen   NMOS master (cascode, bottom device, follower MNF, 1.5 pF on     VDD VSS RANGE DBN VCNR VBNR VBPR VCPR
             DBN), PMOS master (bottom gate at cascode drain), NMOS and PMOS
             replicas (diode over an rppd and rhigh string, part of it
             shorted by RANGE); 4 x 10 uA or 4 x 2 uA
cb_filter    20 kohm rppd in each line, 4 pF on VBN and VBP, 2 pF on VCN and  VDD VSS VBNR VCNR VBPR VCPR VBN VCN VBP
             VCP, N lines to VSS, P lines to VDD, 4 pF from each SOURCE pin   VCP SOURCE0..3
             to VSS
cb_array     four sinks and four sources, each a bottom device and a          VDD VSS VBN VCN VBP VCP SINK0..3
             cascode split into unit fingers, drawn common-centroid           SOURCE0..3
============ ================================================================ ==========================================

Each replica is a diode copy of one output cascode finger, run at two (NMOS)
or five (PMOS) times the finger's current density (the NMOS replica is one
10u/3u finger at 10 uA against 5 uA in an output finger, the PMOS replica one
8u/0.3u finger at 10 uA against 2.5 uA in a 10u finger), standing on a
resistor string that carries the replica current. VX is then the string's drop
plus a small diode term. The constant-gm current rises faster than absolute
temperature, so a string of rppd alone gave VX a ratio of 2.1 between 125 C
and -40 C, where the bottom Vdsat changes by only 1.7 (array bench at ss_hot
and ss_cold, schematic, with an earlier all-rppd string, design notes, note
13). Part of each string is rhigh, whose negative temperature coefficient
brings the ratio down. In the 100 uA range an NMOS or PMOS switch shorts the
longer part of the string, so that VX is nearly the same in both ranges, and
the part left in that range is mostly rhigh (4.8 um of rhigh over 1.6 um of
rppd on the NMOS side, 3.2 um over 1.5 um on the PMOS side, all 0.5 um wide),
because the cold corners with low-resistance passives and the hot corners with
slow PMOS pull VX in opposite directions. In the 20 uA range the whole string
carries the replica current (NMOS 18.5 um rhigh, 16.5 um rppd, 4.8 um rhigh
and 1.6 um rppd; PMOS 1.5 um rppd, 3.2 um rhigh, 36 um rppd and 12.6 um
rhigh). The switches sit inside cb_biasgen, away from any output path. The
follower MNF is 1u/2u and carries 4 uA.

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
signoff/cinchbias.toml`, extracted array, 51.7 mV at least).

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
cascode source strips, so each SOURCE pin is held by 4 pF. The capacitors may
lie over the devices.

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

The references are the drops of the resistor strings of the first version's
replicas, which now end in the bank's replica current directly: VXN is the
string's drop over VSS and VXP VDD less the string's drop. The strings are 1.32
(NMOS) and 1.42 (PMOS) times their first lengths, so that every bottom device
keeps 50 mV over its Vdsat at the four corners while every cascode keeps its
compliance at 0.4 V. Each reference is filtered to its own rail, as the
cascode lines were.

======================= ==================================================================
Cell                    Contents
======================= ==================================================================
cb_boostn, five         sink booster: PMOS pair (1u/12u) in an n-well tied to its common
                        source, NMOS mirror load (4u/24u), 1 uA tail from PREF, 1 pF from
                        the tail to VSS, 1 pF compensation from the output to VSS
cb_boostp, five         source booster: NMOS pair (1u/4u) with a 0.5 uA tail from NREF,
                        folded into two 0.5 uA PMOS sources from PREF and two PMOS
                        common-gate devices whose gates sit on the pair's tail, NMOS mirror
                        (2u/16u) at the bottom, 1 pF compensation from the output to VDD
======================= ==================================================================

A sink cascode gate must span 0.30 V (ff_hot, 20 uA range) to 0.53 V (ss_hot,
100 uA range), which a PMOS pair with an NMOS mirror load reaches down to one
NMOS saturation voltage. The pair is long and narrow, so its common source
sits high enough to keep the pair saturated at the top of that span. The
booster's tail follows VDD through the tail device and couples into the
pair's gates, and so into VXN and the cascode source. The 1 pF from the tail to
VSS brought the worst sink ripple from 6.0% to 0.13% at ss_hot (ripple bench,
schematic).

The source cascode gate sits 0.40 V to 0.59 V below VDD. A plain NMOS pair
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
(MPL) in series, with a 125 kohm rppd (RL) in the PMOS follower's source
carrying 1 uA from PREF. The shift from DBP up to VBPR is the PMOS Vsg less the
NMOS Vgs plus the PTAT drop across RL, 0.20 V at ss_cold and 0.29 V to 0.32 V
when hot, so the master cascode keeps at least 51 mV at every corner while DBP
stays 0.43 V or more above VSS for the cascoded bank units that sink the
master current. A 1.5 pF capacitor on DBP makes it the loop's dominant pole,
as on DBN.

Each SOURCE pin carries 2.4 pF to VSS, the smallest cap_cmim that holds the
source ripple at 2.0% at ss_cold in the 20 uA range, 30% inside the 3% row
(ripple bench, schematic, with 1 pF, 2 pF, 2.4 pF and 4 pF).

6 Corners and benches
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
resistors of 3 kohm and 15 kohm, which drop 0.3 V at tt. Sink loads return to a
quiet copy of the supply and source loads to VSS. RANGE is driven through
1 kohm, and the supply enters through 10 ohm in the ripple and start-up benches.

============= =================================================== ==========================================
Bench         Conditions                                          Figures
============= =================================================== ==========================================
chain         1 us supply ramp, 21 us run, rppd loads             iout_norm, iout_error_pct, quiescent_uw,
                                                                  headroom of each output
ratio         outputs at 0.6 V, both ranges in one DC sweep       ratio of each output
compliance    sinks 0.4 V to VDD, sources 0 V to VDD - 0.4 V      sink_pct, source_pct, vx_sink0, vx_source0
supply        outputs at 0.6 V, VDD 1.08 V to 1.32 V              line_pct
ripple        50 mV square, 100 MHz, 100 ps edges, 500 ns         ripple_pct, gate-line and output ripple
startup       0 to VDD ramp of 1 us and 100 us, 30 us after       settle_us, iout_norm
startup_zero  VDD steady, PREF at VDD and NREF at VSS at release  settle_us, iout_norm
step          2% current step into DBN at 2 us, leaves wired      overshoot_pct of VBNR (row master_loop)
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
