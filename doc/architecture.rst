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

5 Corners and benches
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
