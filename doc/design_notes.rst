==========================
cinchbias design notes
==========================

Each note below is a design failure met while the circuit and the array were
built, with its cause and fix. Notes 1 to 20 and every figure marked
schematic come from the schematic netlists. Figures marked extracted array
come from runs in which cb_array is the netlist extracted from its layout and
the other blocks are schematics. A figure of a bench row comes from
`signoff sim signoff/cinchbias.toml BENCH --corner CORNER` (or the crossing
configuration for a crossing) at the corner the note gives, or from the whole
`signoff run`. A figure of a single device, a single block or a broken loop
comes from an ngspice deck kept outside the repository, as the note says.

1 NMOS master cascode in triode at ff_hot
=========================================

The textbook wide-swing master, with the bottom gate tied to the cascode drain,
left the NMOS master cascode with 6 mV to 20 mV of Vds at ff and 125 C in the
20 uA range, because the lv NMOS bottom gate sits at only 0.05 V to 0.15 V there.
The master then copied a different VX, and its output was up to 11% high. An
NMOS source follower (MNF) now lifts the master drain DBN one Vgs above the
bottom gate line, and a fixed 2 uA bank unit biases it. The master cascode keeps
0.23 V or more at every corner.

2 PMOS follower starved the NMOS bank units
===========================================

The same follower on the PMOS side put the PMOS master drain within 0.05 V of
VSS at ss_cold and 1.08 V, which left no headroom for the cascoded NMOS units
that sink the master current. The source outputs fell to 40% of nominal. The
PMOS threshold is high enough for the plain master, so the follower was removed
there and the bottom gate line VBPR is the master cascode drain again.

3 Output resistance of the lv NMOS
==================================

A single lv NMOS at 100 uA in weak inversion moved 40% in current from 0.6 V
to 1.2 V of drain voltage at L = 1 um and still 24% at L = 4 um, because of
DIBL. Cascoded sinks with L = 1 um and 0.5 um missed compliance_sink at 1.5%.
The sink bottom devices are now 4 um long and their cascodes 2 um, which gives
0.45% to 0.67% over the corners. For the same reason every NMOS whose drain
follows VDD is cascoded (the reference wide device and the bank units).

4 Reference diode cascode in triode at ff_hot
=============================================

The reference diode MN1 first had a cascode whose gate came from a long diode.
At ff_hot the diode's gate voltage NREF was only 0.16 V, so the cascode sat in
triode and held MN1 at 0.14 V of drain voltage while the bank units ran at
0.43 V. The NMOS units then carried 18% more than their share, and the source
outputs were 19% above the sinks. MN1 is now a plain diode, and the bank
cascodes take their gate from a stack of a unit diode under a cascode diode,
which holds every unit at exactly NREF.

5 Range ratio at ff_hot from switch leakage
===========================================

The range ratio of the sinks was 4.77 at ff_hot. The four PMOS range switches
that are off in the 20 uA range leaked about 30 nA each at minimum length into
a 3.4 uA master branch. Lengthening them to 0.5 um cut this to 5 nA, but the
same change on the NMOS switches raised their leakage from 13 nA to 84 nA,
because the lv NMOS threshold is higher at minimum length. The PMOS switches
are now 0.5 um long and each NMOS switch is two minimum-length devices in
series (3 nA). The worst ratio is 4.949.

6 Source pins ripple
====================

With 0.5 pF on each SOURCE pin, the 100 MHz aggressor gave 3.6% to 4.8% of
output ripple at tt. The source cascodes are 250 um wide, and their drains
couple about 0.2 pF to VDD through the n-well junction and Cgd, several times
the earlier estimate. Each SOURCE pin now has 2 pF to VSS, and the worst ripple
is 1.61% at ss_cold.

7 Supply sensitivity
====================

The first cut moved 2.05% over 1.08 V to 1.32 V at ss_cold in the 100 uA range,
mostly through the channel-length modulation of the 4 um PMOS units of the
reference and bank, whose drains sit at fixed voltages above VSS. The PMOS
mirror devices are now 8 um long, and the worst figure is 1.82%.

8 Bench vector hid a node
=========================

In the chain bench, the headroom of every output read as a current, because a
vector named sink0 was defined before v(SINK0) was read, and ngspice names are
not case-sensitive. The node voltages are now read first.

9 NMOS master loop stability
============================

The follower master is a feedback loop from DBN through MNF to the bottom gate
line and back through the master bottom device. A loop-gain run, with the
loop broken at the follower gate in a scratch copy of cb_biasgen, gave only
33 deg to 44 deg of phase margin over the four corners, because DBN carried
only tens of fF against the follower's output node. A 0.5 pF cap_cmim from
DBN to VSS makes DBN the dominant pole and gives 62 deg to 75 deg. A larger
capacitor raised the overshoot of the bottom gate line in the 20 uA range
(12% with 2 pF at ss_cold), because the loop then settles slower than the
bias filter. The step bench holds the overshoot to 10% at every corner.

10 Bench parameter overridden
=============================

The first chain deck set its own `.param range = 1`, which came after the
parameter that the sign-off tool writes and replaced it, so both ranges would
have run at 100 uA. The decks now take range and vdd only from the tool, and
the compliance bench passes VDD - 0.4 V to its sweep through `.csparam`.

11 AC drive not applied in the rout bench
=========================================

Changing each holding source's AC magnitude with `alter` in a loop left every
AC current at zero, and the bench stopped on a division by zero. Each source's
AC magnitude is now an expression of a parameter, drive, which the loop steps
with `alterparam` and `reset`.

12 Wide fingers leave the models' trusted range
===============================================

A sweep of one diode-connected device at a fixed current per micron of width
(single-device ngspice deck outside the repository, tt) showed the lv PMOS Vgs
rising from 0.36 V at 10 um fingers to 0.58 V at 50 um fingers, and the lv
NMOS Vgs falling by 70 mV over the same span. The first array used 20 um to
40 um fingers, and the PMOS replica could not be tuned against them. Every
matched device now uses fingers of 10 um (PMOS) or 20 um (NMOS) and less, and
each master is a whole number of output fingers.

13 Replica VX ran away with temperature
=======================================

The PMOS replica diode ran in strong inversion, so the VX it set grew from
0.10 V at ss_cold to 0.29 V at ss_hot, while the bottom Vdsat grows only from
85 mV to 165 mV. The bottom PMOS was 14 mV inside saturation at ss_cold and
the cascode 28 mV at ss_hot (`signoff sim signoff/cinchbias.toml array` at
each corner). A triode device under the replica diode, in the manner of a
self-cascode, made VX depend on the range by 70 mV. Each replica is now a
diode copy of one cascode finger over a resistor that carries the replica
current. A resistor of rppd alone gave a VX ratio of 2.1 between ss_hot and
ss_cold, because the constant-gm current rises faster than T. Half of each
resistor is rhigh, whose negative temperature coefficient brings the ratio to
1.75, and a range switch shorts part of the resistor in the 100 uA range.

14 Sink compliance against the bottom length
============================================

With the bottom NMOS at W/L 200 and L = 2 um, the saturation margin was met,
but sink compliance rose to 0.93% at ff_hot in the 20 uA range, because VX
moves 19 mV over the output sweep and the short bottom device converts it to
current. Bottom devices and cascodes are now both 3 um long (W/L 133 and 67),
which gives 0.82% at the same corner.

15 Master loop with the larger master
=====================================

The new NMOS master (two 20 um x 3 um fingers) loads VBNR with more gate
capacitance, and the step bench gave 22% overshoot at ff_hot in the 100 uA
range with 0.5 pF on DBN. Two follower bias units (4 uA) and 1.5 pF on DBN
bring the worst overshoot to 8.2% (ss_cold, 20 uA range).

16 Reference mirror drain followed VDD
======================================

The supply row was 1.74% at ss_cold in the 100 uA range. A trace of the
reference current (the voltage on its rppd) moved only 0.6% over the supply
sweep, but the NREF side, which feeds every NMOS bank unit, moved with the
drain voltage of XMP1, which followed VDD. XMP1 is now cascoded by a short wide
PMOS whose gate sits one small-diode Vgs below VDD, and the row is 1.36%. A
first try tied both mirror cascodes' gates to PREF, which left XMP2 with only
60 mV of Vds at ss_cold, in triode, and made the row worse (2.13%).

17 Reference cascode blocked the start-up
=========================================

With the cascode on XMP1, startup_zero at ss_cold never left the zero state
(output 2.3e-6 of nominal), and the 1 us ramp took 10.2 us to settle. The
cascode's bias stack is fed from NREF, so at rest its gate PCAS floated one
threshold below VDD and held the cascode off, and the start-up branch, which
only pulls PREF down, could not open the NREF side. A second start-up device,
MS4, now pulls PCAS down while SU is high. Settling from the zero state is
2.1 us at ss_cold.

18 Source ripple with the wider source cascode
==============================================

The forty-finger source cascode raised the worst ripple from 1.61% to 2.38%
(ss_cold, 20 uA range), through its drain junction to the n-well and its gate
overlap. Doubling the VCP capacitor to 4 pF only brought it to 2.31%, so the
drain path dominates. The row is met with the 2 pF on each SOURCE pin, and the
capacitor stays at 2 pF.

19 Source bottom device at the low-resistance cold crossing
===========================================================

The crossing run (`make crossings`, schematic) gave 48.2 mV of saturation
margin for the bottom PMOS at ss with bcs passives, -40 C and 1.08 V in the
100 uA range, while the source cascode at fs and 125 C had only 53.6 mV. The
two move together with the replica drop, so a longer string could not mend
one without breaking the other. The part of each replica string left in the
100 uA range is now mostly rhigh (PMOS 1.5 um rppd and 3.2 um rhigh, NMOS
1.5 um rppd and 3.8 um rhigh), which lowers VX hot against cold. The worst
margins are now 52.5 mV (ss_cold_bcs) and 51.8 mV (fs_hot), and 51.7 mV at
ss_hot among the sign-off corners.

20 Drawn schematics against the typed-out netlists
==================================================

Before the subcircuit files and their converter were removed, each drawn
schematic's netlist was compared with netgen against the subcircuit file it
replaced, and all five matched uniquely with no property errors. Against the
netlists of the first circuit (the previous state of the repository), cb_filter
matches, cb_array matches in topology with the new sizes as property errors,
and cb_reference, cb_bank and cb_biasgen differ by the intended changes below.

============ ==================================================================
Cell         Intended differences from the first circuit
============ ==================================================================
cb_reference MP1 and MP2 in 20 fingers, cascode MP3 with its bias MP6 and MN6,
             start-up pull-down MS4 on PCAS, MP5 in 4 fingers
cb_bank      every PMOS unit and the cascode bias device in 4 fingers, second
             follower bias unit MNC1 with its cascode CNC1
cb_biasgen   NMOS master 20u/3u over 2 x 20u/3u, PMOS master 4 x 10u/0.3u over
             3 x 10u/0.5u, 1.5 pF on DBN, replicas as single diodes over rppd
             and rhigh strings with one range switch each (in place of a
             second switched diode)
cb_array     sizes of the re-balanced array (cinchbias architecture, section 4)
============ ==================================================================

21 Source ripple on the extracted array
=======================================

The first extracted run missed the ripple row, 4.52% at ss_cold in the
100 uA range against 2.34% on the schematic. The SOURCE node moved 9.0 mV
against 4.6 mV. Every cascode finger had a SOURCE diffusion of its own, so the
output's junction to the well was twice the schematic's, and the extraction
adds 108 fF between each SOURCE net and its own XP net, which follows VDD.
The PMOS rows now pair two cascodes of one output around a shared SOURCE
diffusion, which brought the junction back to the schematic's (76 um2 of
drain area per output in both) and the row to 3.82%. Each SOURCE pin
capacitor then went from 2 pF to 4 pF (3 pF gave 2.72%), and the row is
2.13% at ss_cold (ripple bench, extracted array).

22 Output resistance before and after the re-balance
====================================================

The rout bench was run before the array was re-balanced for its saturation
margin (first circuit, schematic) and after it (`make check`, extracted
array). The table gives the sink and source output resistance in the 100 uA
range, the same for the four outputs of each kind.

========= =============== =============== ================ ================
Corner    Sink before     Sink after      Source before    Source after
========= =============== =============== ================ ================
tt        0.87 MOhm       0.67 MOhm       2.21 MOhm        2.97 MOhm
ss_cold   1.31 MOhm       0.96 MOhm       1.55 MOhm        3.09 MOhm
ss_hot    0.66 MOhm       0.55 MOhm       1.13 MOhm        1.60 MOhm
ff_hot    0.47 MOhm       0.47 MOhm       2.16 MOhm        2.20 MOhm
========= =============== =============== ================ ================

The sinks lost up to a quarter at tt and ss_cold, because the bottom NMOS
went from 4 um to 3 um long to reach W/L 133 at the same gate area, and its
DIBL now sets more of the output conductance. At ff_hot, where the bottom
device had been at the edge of saturation, the figure held. The sources gained
at every corner. The stretch row stays missed on the sinks.

23 NMOS fingers outside the model's width range
===============================================

The kit's lv MOS models are fitted for fingers of 0.15 um to 10 um, and the
array's NMOS fingers were 20 um wide. At ff and 125 C the model gives a 20 um
finger a threshold about 20 mV lower than a 10 um one, so the margins rested
on an extrapolation. Every NMOS finger of the array and its masters is now
10 um (bottom 40 fingers, cascode 20, master 4 + 2), and the array bench's
probe fingers follow. With the replica strings unchanged, the bottom sink
margin fell to 47.0 mV at ff_hot and to 40.7 mV at ss_cold_bcs in the 100 uA
range (array bench at the corners and crossings, schematic). The NMOS string
was lengthened (range part 4.8 um rhigh and 1.6 um rppd, long part 18.5 um
rhigh and 16.5 um rppd), which brings the least NMOS margin to 52.3 mV
(ss_cold_bcs, same runs) with sink compliance at 0.89% (ff_hot, 20 uA range,
compliance bench, schematic).

24 PMOS master cascode below saturation when hot
================================================

The operating point of the chain with outputs at 0.6 V (schematic) gives the
PMOS master cascode XMPC a Vds 38 mV to 132 mV short of its Vdsat at ss_hot
and ff_hot, in both ranges, because the plain master holds it at the bottom
device's Vsg less VX, and the lv PMOS Vsg is low when hot. The master's VX
then differs a little from the outputs', and the range ratio (4.945 at
ff_hot) and the function rows are still met. A run with an ideal level shift
between the cascode drain and VBPR, in a copy of the netlist outside the
repository (array bench, schematic), gave the cascode 50 mV of margin at
every corner from a shift of about 0.22 V, and moved VBPR by 0.46 mV at ff_hot
in the 20 uA range, which is about the 0.96% that model_agreement reports
there. A PMOS follower like the NMOS master's would give that shift, but it
also lowers the node from which the bank's NMOS units draw the master current
by its own Vsg, about 0.45 V at ss_cold, where those units (unit, cascode and
two switches) now see only 0.62 V. The fix therefore needs the bank's NMOS
units reworked too, and it is listed as open in signoff/pending.

25 Wide Metal1 space at the NMOS and PMOS boundary
==================================================

The rules script (tools/rules.py) found one wide-metal space of 0.18 um on
the array with 10 um NMOS fingers, between the gate line of the last NMOS row
and the first n-well tie, both 0.5 um wide over 54 um. The kit's KLayout deck
passed the layout, because its wide-space check misses two wide lines facing
each other. The n-well tie now starts 0.88 um above the last row, and the
script reports no violation and a least space of 0.22 um.

26 First drawn array against DRC and LVS
========================================

The first run of the array script drew thirty PMOS cascode fingers an output
where the schematic has forty, and its kit DRC failed on 32 Via3 endcap
enclosures in Metal4 (M4.c1) and 4 Metal4 spaces (M4.b) where straps met
(`signoff run signoff/cb_array.toml`). A cascode-only PMOS row now carries the
other ten fingers of each output, every strap ends at the far edge of its
outermost bus or tie, and straps that end on a tie stop at its edge, so DRC
has no error and LVS matches.


27 Source booster that could not reach its gate
===============================================

The first source booster mirrored the sink's, an NMOS pair (8u/1u) with a PMOS
mirror load. Its output cannot fall below the pair's common source, which sits
one NMOS Vgs under VXP, and the PMOS cascode gate must sit one cascode Vsg
under it. The NMOS Vgs was the smaller of the two at every corner, so the pair
ran out of saturation by 50 mV to 140 mV, the booster gain fell to between 0.6
and 9 and the sources were not regulated (operating point of the chain at the
four corners, schematic, with the boosters in a netlist outside the
repository). A narrower pair (0.5u/12u) gained about 0.1 V of Vgs, not enough.
The pair's currents are now folded into PMOS common-gate devices whose gates
sit on the pair's tail, and the output is taken from an NMOS mirror that
reaches down to 0.15 V. Its gain is 43 to 107 at the four corners from the
devices' gm and gds in the same operating point.

28 Sink booster gain when hot
=============================

The sink booster is a five-transistor amplifier, because a folded output needs
about 0.35 V at 125 C and the sink cascode gate falls to 0.30 V at ff_hot in
the 20 uA range. Its gain, gm of the pair over the sum of the pair's and the
load's gds in the chain's operating point, is 25 to 41 at tt and the cold
corners but 12 to 22 at ss_hot and ff_hot, because the lv NMOS load keeps a
DIBL of about 10 mV/V even at L = 24 um in weak inversion (same runs as note
27). A folded sink booster reached gains of 170 to 1100 at tt and the hot
corners, but its common-gate devices left saturation at ss_cold. The
five-transistor booster stays, and the plan's 30 dB budget is missed by up to
8 dB when hot. PMOS sources from PREF that carried 80% of each half-tail
current past the mirror, so that the mirror's gds would fall, lowered the gain
instead, to 12 to 19 (same runs), and were not kept. The rows it serves are met with margin: rout_stretch is 5.8
MOhm or more and sink compliance 0.07% or less.

29 VX references without the replica diodes
===========================================

The references are the drops of the first version's replica resistor strings.
Those strings had set VX together with the difference between a replica
diode's Vgs and the output cascode's, and without that term VX fell by 40 mV
to 70 mV. The bottom margins then fell to 1 mV (sources) and 3 mV (sinks) at
ff_hot in the 100 uA range (array bench at the four corners, schematic). The
strings are now 1.32 times (NMOS) and 1.42 times (PMOS) their first lengths,
which holds every bottom device 51 mV or more inside saturation, with sink and
source compliance at 0.07% and 0.09% at the worst corner and supply end.

30 PMOS master level shift
==========================

With VX held by the booster, the PMOS master cascode (XMPC) was still 100 mV to
530 mV out of saturation at ss_hot and ff_hot, because the cascode only gets
the bottom device's Vsg less VX. Three shifts between the master drain and
VBPR were tried in netlists outside the repository (operating point of the
chain at the four corners and both supply ends, schematic).

1. A PMOS follower from the drain to VBPR, with the bank's units unchanged.
   The master drain fell to 0.19 V to 0.41 V at 1.08 V, where the stacked-diode
   cascoded NMOS units that sink the master current need about 0.55 V.
2. The same follower with those units given a wide-swing cascode bias. The
   units then ran at 0.12 V of drain voltage against the 0.4 V of the
   reference's diode, and the lv NMOS DIBL made them copy 7% (tt) to 17%
   (ss_cold) less than the other units.
3. The same with a matched wide-swing input for those units. Its input
   cascode left saturation by 26 mV to 183 mV at tt and hot, because the unit's
   Vgs falls to 0.2 V at ff_hot, and the sources ran 10% high there.

A follower's shift is largest when cold, where none is needed, and smallest
when hot. The shift now in cb_biasgen is an NMOS follower followed by a PMOS
follower, whose Vsg less Vgs grows with temperature, plus the drop of a
PTAT current across a 125 kohm rppd. It lifts VBPR over the master drain by
0.20 V at ss_cold and up to 0.37 V when hot, so the master cascode keeps
51 mV or more at every corner and the bank units keep their own bias.

31 Master loops after the boosters
==================================

With the boosters in place the NMOS master loop overshot by 9.6% (step bench,
ff_hot, 100 uA range, schematic) and the new PMOS master loop by 18% to 35%,
because the 125 kohm shift resistor and the VBPR filter made a slow pole. A
4 pF cap_cmim across the shift resistor lets the followers drive VBPR at the
loop's frequencies, and the DBP capacitor was cut to 0.6 pF, because a larger
one moved its pole onto that of VBPR (38% with 4 pF on DBP and no bypass).
The NMOS master's 1.8 pF on DBN now returns through 21 kohm of rppd, whose
zero took the worst overshoot from 9.7% to 7.2%. The PMOS loop overshoots by
5.7% at most (same bench, side 1).

32 Sink ripple through the booster tail
=======================================

The first run of the ripple bench with the boosters gave 6.0% on the sinks at
ss_hot in the 20 uA range (schematic). The booster's tail follows VDD through
the tail device, 36 mV of the 50 mV aggressor, and couples through the long
input pair's gate capacitance into VXN (6.4 mV) and into each cascode source
(4.3 mV), which the cascode turns into current at every edge. A 0.4 pF
capacitor from the tail to VSS halved the tail's movement and gave 2.8%, and
1 pF gives 0.13% on the sinks.

33 Overshoot of a booster after an output step
==============================================

A 100 mV step of an output voltage changes its booster's output by under a
millivolt in the end, while the cascode's Cgd first kicks it by several
millivolts the other way. The step overshoot of the master loops, taken over
that final change, read 13.8% at ff_hot for a response that settles without
ringing, because a 76 uV bump is 14% of 0.55 mV. The boost_loop row therefore
takes the swing past the final value over the largest departure from it,
which for a second-order loop is the same figure as the step overshoot. It is
0.9% at most (boost_loop bench, schematic).

34 SOURCE pin capacitors
========================

With the gate path held by the regulated cascode and the filtered VBP line
(0.4 mV to 0.5 mV against VDD), the source ripple comes from the drain path,
VDD coupling into the source cascode drains. At ss_cold in the 20 uA range it
was 1.40% with 4 pF on each pin, 2.02% with 2.4 pF, 2.39% with 2 pF and 4.95%
with 1 pF (ripple bench, schematic), and 2.4 pF was the first choice.

The first full run with the meshed array (`signoff run
signoff/cinchbias.toml`, extracted array, schematic boosters) then missed the
ripple row with 4.06% at ss_cold, because the mesh's VDD plates over the
PMOS rows couple the source drains to VDD more than the first array did (node
ripple of SOURCE0 8.0 mV against 4.8 mV on the schematic). The same ripple
deck, copied with the pin caps changed, gave 2.74% with 4 pF, 2.37% with
4.7 pF and 2.14% with 5.4 pF. Each pin now carries 5.4 pF, the smallest of
these that keeps 30% margin to the 3% row, and the sign-off run gives 2.20%
(extracted array and boosters). A 2 pF source booster compensation capacitor
in the same copied deck gave 29% and was dropped, and 6 pF on VBP gave 4.17%
with the 2.4 pF pins, no better.

The ripple_stretch row was tried with the 4 pF pins on the schematic, 1.40%,
and is printed as missed. Its 1% would need more than 6 pF a pin, and a mesh
that keeps VDD plates off the source drains would lower the coupling that the
pins must hide. Neither was tried.

35 Rail ports of the meshed array
=================================

The array's VSS and VDD became a mesh of Metal3 buses, Metal4 strap pairs,
Metal5 plates and TopMetal1 straps, with a label on every strap. The
extraction takes the first label of a net as its port, and with that label
on a 1.2 um Metal4 strap the worst output ran 0.166% from its master
(array_spread bench, tt, wire resistance extracted). The script now draws the
TopMetal1 labels first, so each rail's port sits on the middle TopMetal1 strap
of its half, and the copy error is 0.08% to 0.12% at the three corners of the
array's configuration.

36 Boosters drawn
=================

The extracted sink booster gains 29.2 dB at tt and 27.1 dB at ff_hot (gain
bench of cb_boostn's configuration), against 31.1 dB and 27.7 dB with a
6 um input pair before the pair became two 10 um devices in series. The
longer pair lifts the booster's common source, which took the pair's least
saturation margin at ss_hot in the 100 uA range from 43.8 mV to 53.3 mV
(array bench, extracted array, schematic boosters), and costs 0.7 dB to
1.8 dB of gain. The source booster gains 36.1 dB to 42.8 dB.

37 First point of the compliance sweep
======================================

With the extracted boosters, the compliance bench gave 0.24% on the sinks and
0.45% on the sources at ss_cold, 1.08 V in the 20 uA range, against 0.05% and
0.09% from the schematic. Both came from the sweep's first point alone (0.4 V
on the sinks and 0 V on the sources), which ngspice solves from scratch, while
every later point continues from its neighbour and lay within 0.02% of the
0.6 V current. The sweep now starts 10 mV before the measured span, and the
same corner gives 0.004% to 0.037% (compliance bench at tt and ss_cold,
extracted array and boosters). The
sweep's first point was also the one that needed gmin stepping (the
configuration's gminsteps option) to converge at ss_hot.

38 Source boosters slow to wake
===============================

The first power-down cut met every wake-up figure but one: at ss_cold the
slowest source output took 10.14 us (20 uA range) and 10.12 us (100 uA range)
after PD fell, against 10 us (wake bench, extracted array and boosters). The
source booster outputs fell from VDD at about 55 mV/us. While a source cascode
is still off, its bottom device pulls XP to VDD, so the booster's NMOS pair
sees one input at VDD, its common source TAIL rises, and the PMOS
common-gate devices, whose gates sit on TAIL, are left with almost no Vsg.
The fold then passes only a small part of its current to the output. The
pair went from 1u/4u to 0.5u/8u, the same gate area, so its Vgs is higher
and TAIL sits lower. The same corner then settles in 7.06 us and 7.73 us
(wake bench, extracted array and boosters). The source booster gain falls
from 39.8 dB to 35.6 dB at tt and from 36.1 dB to 32.0 dB at ss_cold (gain
bench of cb_boostp's configuration, extracted booster). The change has a cost
that was found only in the clean-clone run of CI: the narrow pair runs in
moderate inversion with a larger Vdsat, while its Vds is still the
common-gate devices' Vsg, so at ff_hot it keeps 14.8 mV (100 uA range) and
19.2 mV (20 uA range) against the 50 mV of array_saturation (array bench,
extracted array and boosters). The row stands open in signoff/pending.

39 Power-down current depended on history
=========================================

The first pd bench ramped the supply with PD high and read the currents
28 us later, 0.11 uA of supply current at tt. The operating point with PD
high gave 5.0 uA in the 20 uA range and 8.3 uA in the 100 uA range, and 20 us
after PD rose from normal operation the supply drew 6.8 uA and 13.2 uA. The
NMOS master drain DBN and the PMOS shift node SL float in power-down. When
DBN drifts up, the follower MNF drives VBNR and, through the 20 kohm filter,
the VBN clamp. When SL drifts down, the PMOS follower MPL pulls VBPR down
against the VBP clamp. cb_biasgen now clamps DBN to VSS and SL to VDD on PD
with its own inverter. The pd bench judges both the operating point with PD
high and the state 38 us after PD rises from normal operation, and the
supply draws 0.11 uA at tt and 6.0 uA at ff_hot (pd bench, extracted array
and boosters).

40 Trim DAC on the supply and when hot
======================================

The first trim plan put a PMOS DAC on PREF and an NMOS DAC on NREF, each with
plain series switches in its units' drains. Its review (design review, C23 and
C24) showed that an uncascoded PMOS DAC passes up to 1.9% of supply change into
every source, and that an off NMOS switch of 1u/0.5u leaks 58% of a 71 nA unit
at ff, 125 C. The trim as built is one NMOS DAC whose 42.6 nA units sit under
two NMOS cascodes biased from PREF, with a PMOS switch in each unit's drain,
which is off with its gate at VDD and leaks about 41 pA hot. The DAC sinks from
the PMOS diode PTRM, and a cascoded copy of PTRM makes NTRM. A diode fed by
a DAC can rest at VDD after a supply ramp or a power-down, so a detector pulls
PTRM down while PTRM's current is below half of its code-32 value. The steps
are 0.703% to 0.707% at the four corners and the supply row reads 1.62% at
worst (trim and supply benches of the clean-clone CI run of commit 9767d65,
extracted array and boosters).

41 Trim bench run time
======================

The trim bench solves 64 operating points at each corner, about 3 minutes of
one core each. A DC sweep of the code as a voltage, decoded into the six pins
by behavioural sources, ran for more than 10 minutes at tt without finishing,
because every bit change is a step that the sweep must solve from its
neighbour. The bench keeps one operating point a code.
