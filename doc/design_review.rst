============================
cinchbias design review
============================

The plan was reviewed against the specification before design work, and again
after each change of the architecture. The table gives each fault that a
reviewer showed with a failing case, its severity, the fix or the reason for
none, and the test or run that covers it. DR1 to DR8 come from the first
review and R1 from a second reading of the plan. C1 to C4 come from the review
of the first changed architecture, R2 to R6 from the review of the first
circuit, C5 to C14 from the review of the plan with the drawn array, R7 to R11 and DR9 to DR13 from the review of the drawn macro and of the second-version plan, R12 from a reading of the ripple bench's loads, C15 to C22 from the review of the regulated outputs as built, whose
reviewer worked from single-device runs of the kit's models and its own
assumptions where the plan gave no value. C23 to C29 come from the review of the power-down and trim plan
(architecture, section 6), whose reviewer also worked from single-device runs
and assumed the sizes that the plan left open. C30 to C35 come from a second
review of the trim as built, described in the same section. Figures in the last column come from
`signoff run signoff/cinchbias.toml` with the extracted array unless the row
says otherwise. The phase margins of C1 come from an AC loop-gain deck of the
schematic chain, with the loop broken at the follower gate in a copy of
cb_biasgen outside the repository.

============ ============================================================ ========= ============================================================ ============================================================
Case         Failing case                                                 Severity  Fix or reason for none                                       Test or run
============ ============================================================ ========= ============================================================ ============================================================
DR1          A strong-inversion beta multiplier spans 0.48 to 2.26 times  blocker   The reference pair runs in weak to moderate inversion (K =   chain and startup at every corner (function_corners 0.623 to
             nominal over the corners, outside the 0.5 to 2.0 window                8, MN1 at 0.5 uA/sq)                                         1.745, extracted array); crossings in the corner records,
                                                                                                                                                 section 1
DR2          Loads sized for 0.6 V at tt push the outputs out of          blocker   Loads of 3 kohm and 15 kohm drop 0.3 V at tt, and the chain  chain at ss_hot and ff_hot in both ranges, headroom_min
             compliance at ss_hot and ff_hot                                        bench prints every output's headroom; the other benches hold
                                                                                    the outputs at 0.6 V
DR3          One fixed replica ratio gives too much VX in the 100 uA      blocker   Each replica has a second leg switched in by RANGE inside    compliance at every corner in both ranges, vx_sink0 and
             range at 125 C                                                         cb_biasgen                                                   vx_source0 printed
DR4          Bottom devices of 50 um2 and 20 um2 miss the 1% mismatch     serious   Gate areas of 1200 um2 (NMOS) and 150 um2 (PMOS)             mismatch, 40 samples at tt (sigma 0.19% to 0.33%, extracted
             rows near gm/Id 25                                                                                                                  array); 300 samples at tt and ss_cold in the corner records,
                                                                                                                                                 section 2
DR5          The source drains couple the supply edges into the outputs   serious   4 pF from each SOURCE pin to VSS (0.5 pF was too little, 2   ripple at every corner in both ranges, with gate-line and
                                                                                    pF enough on the schematic but not on the extracted array),  output-node ripple printed (2.14% worst, ss_cold, extracted
                                                                                    4 pF on each bottom-gate line, lines filtered to own rails   array)
DR6          The model's I0 taken from the array equals the chain's own   serious   I0 is ten times the master-branch current of a run of        model at every corner in both ranges (model_agreement, 0.96%
             current, so its agreement row cannot fail                              cb_reference, cb_bank and cb_biasgen, never the array's own  worst at ff_hot); fault master_finger_wide moves it to 24%
                                                                                    output                                                       and is caught
DR7          Subtracting the load power instead of the source currents    minor     Quiescent power is VDD times the supply current less the     chain at tt; tests/test_post.py and test_measure.py check
             fails the power row                                                    four source currents, with the sink loads on their own       the measure on unequal currents
                                                                                    supply
DR8          An AC current into an output held by an ideal source flows   minor     The AC drive is the holding source itself, one output at a   rout at every corner
             into that source                                                       time, and its current is read
R1           A supply ramp can start the loop through displacement        serious   Own bench startup_zero releases the loop from PREF at VDD    startup_zero at every corner; fault startup_wrong_node must
             current alone, so the start-up rows can pass with a dead               and NREF at VSS with VDD steady, held to the start-up limits fail startup_zero_alive
             start-up branch
C1           The follower master loop has little phase margin: a loop-    blocker   1.5 pF cap_cmim from DBN to VSS and two 2 uA follower bias   step at every corner in both ranges (row master_loop, 7.6%
             gain run of this circuit gave 33 deg to 44 deg, the                    units (0.5 pF was enough before the master grew)             worst, 31% without the capacitor) and at the crossings
             reviewer's sketch with larger wire loads 3 deg at tt                                                                                (7.6%)
C2           The follower's Vgs leaves the plain PMOS units feeding DBN   serious   PMOS mirror devices 8 um long, then the reference mirror     supply at every corner (worst 1.35% at ss_cold, 100 uA,
             0.28 V at ss_cold and 1.08 V, so they carry most of the                cascoded (R3)                                                extracted array)
             supply sensitivity
C3           Sink compliance has little margin at ff_hot, and the output  serious   Sink cascodes and bottom devices 3 um long with a larger     compliance at every corner (0.89% worst, ff_hot, 20 uA);
             resistance is far from the 3 MOhm stretch goal                         bottom W/L (R6); the stretch output resistance is not        rout (stretch, 0.47 MOhm at ff_hot)
                                                                                    reached and is printed as missed
C4           The cascoded follower bias unit is crushed in the 20 uA      minor     None: the unit current only sets the follower's Vgs, and the ratio and step at ff_hot (ratio 4.949, overshoot 5.3%)
             range at ff_hot, where VBNR is near 0.1 V                              master cascode still keeps 0.23 V there
R2           Each leaf schematic is a grid of symbols joined only by net  serious   The five leaf schematics are drawn as circuits and are the   netgen of each drawn netlist against the file it replaced
             labels, typed out from a subcircuit file by a converter, so            only source of the leaves; the converter and the subcircuit  (all five match uniquely, design notes, note 20); faults
             no circuit can be read from it                                         files are gone, and the planted faults are patches on the    replica_switch_wrong_tap and startup_wrong_node in every
                                                                                    schematics                                                   signoff run
R3           supply.line_pct at 1.82% of 2% at ss_cold in the 100 uA      serious   The reference mirror device feeding every NMOS bank unit is  supply at every corner in both ranges, 1.35% worst (ss_cold,
             range, from the plain PMOS units feeding the NMOS master and           cascoded, and the PMOS units are 4 fingers of 8u/8u          100 uA, extracted array)
             replica
R4           With each sink's load returned to the aggressed VDD, as a    note      None in the circuit: no current source with this output      outcap bench of the datasheet (sink 0.31 to 0.40 pF, source
             CML stage's would be, the load current ripples 29% to 64%,             capacitance can hold 3% there, so the ripple row keeps its   3.8 to 4.6 pF with its 4 pF capacitor), datasheet section 5
             through the load and the sink's own output capacitance                 loads on a quiet supply, and the datasheet will give each
                                                                                    output's capacitance
R5           The stretch rows are far off: sinks at 0.47 MOhm against 3   open      None before the specification is built; a regulated cascode  rout_stretch (0.47 MOhm, ff_hot, 100 uA) and ripple_stretch
             MOhm (lv NMOS DIBL), sources at 1.6% ripple against 1%                 on the sinks is the likely way to the output impedance and   (2.14%, ss_cold) printed as missed in every signoff run
                                                                                    changes the array's ports
R6           At 0.6 V the bottom NMOS devices sat 17 mV inside saturation serious   Bottom NMOS at W/L 133 (400u/3u), NMOS cascode 3 um long,    array bench, row array_saturation at every corner in both
             at ff_hot (VX 0.234 V, Vdsat 0.217 V) and the bottom PMOS 17           PMOS bottom 30 x 10u/0.5u and cascode 40 x 10u/0.3u, replica ranges (51.7 mV worst, ss_hot, 100 uA) and at the crossings
             mV at ss_cold, so the sinks' output impedance was 0.47 MOhm            strings of rppd and rhigh                                    (51.8 mV); rout before and after in the design notes, note
                                                                                                                                                 22
C5           Reviewer's estimate with the plan's string lengths gives a   high      Not reproduced in the circuit, whose replica and string      compliance (0.89% worst) and array_saturation at every
             VX of 146 mV at ff_hot, 31 mV short of the bottom Vdsat, and           sizes the plan did not give; the plan now gives them. The    corner and crossing
             1.47% of sink compliance                                               operating point of the chain holds the bottom NMOS 80.2 mV
                                                                                    inside saturation there
C6           A first-order estimate gives 4.1% of ripple at ss_cold with  high      Found on the extracted array as well (4.52%); SOURCE         ripple at every corner, 2.14% worst on the extracted array
             2 pF on each SOURCE pin, 1.96% with 4 pF                               diffusions shared and 4 pF on each pin (design notes, note
                                                                                    21)
C7           The plan's claim of 50 mV at 0.6 V fails for the bottom      medium    The circuit meets the claim in its own operating point; the  array_saturation at every corner and crossing (51.7 mV
             devices in the reviewer's composition (down to -31 mV at               4 UT sentence was removed from the plan                      worst)
             ff_hot), and the bottom Vdsat at 125 C is 28 to 40 mV above
             4 UT, not within 20 mV
C8           Replica current density is read as one and four times from   medium    The plan now gives the replica fingers and currents (NMOS    netlists of cb_biasgen and cb_array; array bench
             the bank currents but written as two and five times                    10u/3u at 10 uA against 5 uA per output finger, PMOS 8u/0.3u
                                                                                    at 10 uA against 2.5 uA per 10u finger), which is two and
                                                                                    five times
C9           The plain PMOS master's cascode is out of saturation when    medium    Confirmed: XMPC is 38 mV to 132 mV short of saturation at    operating point of the chain (design notes, note 24);
             hot (-44 mV at ff_hot, 100 uA, in the reviewer's                       ss_hot and ff_hot in the chain's operating point. No row     range_ratio 4.945 and function rows met; signoff/pending,
             composition), and no row covers it                                     fails; a PMOS follower like the NMOS master's is the planned pmos_master_cascode
                                                                                    fix, listed as open
C10          20 um NMOS fingers lie outside the models' fitted width of   medium    Every NMOS finger of the array and its masters is 10 um, the LVS of cb_array (270 fingers of 10u/3u); array_saturation at
             0.15 um to 10 um, and the threshold falls 20 mV from 10 um             layout redrawn and the NMOS replica string lengthened        every corner and crossing
             to 20 um                                                               (design notes, note 23)
C11          The start-up can stall if it acts above the PMOS cascode     medium    The start-up branch also pulls the cascode gate PCAS down    startup_zero at every corner (2.12 us worst) and at the
             whose bias comes from NREF (about 1 ms to escape at                    (MS4, design notes, note 17); startup_zero releases from     crossings (2.92 us)
             ss_cold), and startup_zero does not set the cascode gate               PREF at VDD and NREF at VSS and is met at every corner and
                                                                                    crossing
C12          The master cascode headroom depends on the follower size,    low       The plan now gives MNF as 1u/2u at 4 uA                      step and the operating point of the chain
             which the plan did not give
C13          CI time was estimated above 30 minutes from the ripple and   low       None needed: measured on 8 cores in .ci/run, the chain's     wall times in the README
             start-up runs on an extracted array                                    sign-off takes 358 s and the array's 83 s, 7 min 54 s in all
C14          The plan gave no area section                                low       The area is reported: the array is 14,646 um2 from its LVS,  cb_array.area_um2 in signoff run signoff/cb_array.toml; make
                                                                                    and the whole macro is estimated at 26,362 um2 from the      area, datasheet section 8
                                                                                    device areas of the other blocks
R7           Sink compliance 1.063% at ss, 125 C, 1.32 V in the 20 uA     blocker   Every output has a regulated cascode (architecture, section  compliance_sink 0.07% and compliance_source 0.09% at the
             range (and 0.93% at tt, 1.32 V), set by the lv NMOS output             5), and the compliance rows are judged at 1.08 V and 1.32 V  worst corner and supply end; compliance at the crossings in
             conductance                                                            at every corner                                              the corner records
R8           Extracted with wire resistance, the array delivered 97.4 to  serious   The array's VSS and VDD are a mesh of Metal3 to TopMetal1    array_copy in cb_array's own configuration, 0.08% to 0.12%
             98.5 uA against 100 uA masters                                         with a pin on every strap, and the masters return to the     at tt, ss_cold and ff_hot
                                                                                    same port nodes
R9           The 4 pF SOURCE pin capacitors hid a source gate path that   serious   Not repaired on the gate side: VBP still moves 0.8 to 1.4 mV ripple bench: gate-line ripple against its own rail,
             moved 1.35 mV, and the ripple run still drifted in its                 against VDD on the extracted layouts, and a 6 pF VBP filter  drift_pct (row ripple_drift, 0.23% at most), held-output
             window                                                                 did not lower the source ripple, which the drain path sets.  ripple in the datasheet
                                                                                    Each pin carries 5.4 pF, the smallest run that keeps 30%
                                                                                    margin on the extracted layouts (design notes, note 34). The
                                                                                    run starts at the aggressor's mean
R10          The PMOS master cascode was 132 mV out of saturation at      serious   Both masters hold their VX at the boosters' references, and  array_saturation with the masters and every booster input
             ff_hot, so the sources ran 1.1% to 1.6% above ten master               the PMOS master's bottom gate is lifted over its drain by    pair, 51 mV or more at every corner
             currents                                                               two followers and a PTAT drop (design notes, note 30)
R11          The datasheet gave the reference's settling as the outputs'  moderate  The start-up benches print out_settle_us, the slowest        startup and startup_zero at every corner; the datasheet
                                                                                    output's entry into its 1% band                              gives both figures
R12          Read at the SOURCE pin, 20 uA ripple exceeds 3% at the       minor     No change. The row reads the load current, as the datasheet  ripple at every corner, at the loads' quiet ends
             cold corners, from the load's own capacitance                          states
DR9          Outputs cannot reach 1% within 5 us after power-down         serious   The reference keeps 5 us and the outputs have 10 us. The     wake at every corner in both ranges (wake_reference,
                                                                                    source booster pair became 0.5u/8u so its outputs slew on    wake_outputs, wake_alive); wake_cycle for PD released inside
                                                                                    wake (design notes, note 38)                                 a 1 us ramp and after RANGE toggled while down
DR10         Power-down does not turn a hot sink off                      moderate  The power-down currents are bounded per corner: 1 uA supply  pd at every corner in both ranges, at the operating point
                                                                                    and 0.1 uA an output at tt, 20 uA and 5 uA at every corner   with PD high and 38 us after PD rises (pd_supply, pd_output
                                                                                                                                                 and their tt rows)
DR11         A folded sink booster cannot reach 0.30 V at ff_hot          moderate  The sink booster is a PMOS pair with an NMOS mirror load;    compliance and rout at every corner; booster output voltage
                                                                                    the source booster is folded (design notes, notes 27 and 28) in the array bench (gate_sink0, gate_source0)
DR12         A binary resistor trim breaks the step limit at its top      moderate  The trim is a current DAC of 109 base units and binary       trim at every corner: largest and smallest step over the 64
             codes                                                                  groups of 1 to 32 units on the bank's gate lines, 0.709% a   codes (trim_step, trim_monotonic), error after trim
                                                                                    code                                                         (trim_error); fault trim_bits_swapped
DR13         The power budget has no room for ten boosters                minor     Each booster draws 1 uA, and the PMOS master's shift 2 uA    power 114 uW at tt in the 100 uA range with the trim DAC, against 125 uW
                                                                                    more
C15          The PMOS master loop with a 125 kohm shift resistor has 35   serious   A 4 pF cap_cmim across the shift resistor and 0.6 pF on DBP  pmaster_loop, step bench with side = 1, 5.6% at most
             to 47 deg of margin in the 20 uA range, and a larger DBP               (design notes, note 31)
             capacitor makes it worse
C16          At ss_cold, 1.08 V, 100 uA the plan's shift puts DBP at 0.40 serious   The PMOS follower's n-well is tied to its source; DBP is     array bench: master_drain_p and master_shift_p at every
             V and, with the PMOS follower's n-well at VDD, the loop                printed and stays above the bank units' need                 corner; supply and function rows
             cannot close
C17          The DBP capacitor returned to VSS lets VDD move the PMOS     moderate  DBP's capacitor returns to VDD                               ripple and supply at every corner
             master current between 0.3 and 3 MHz
C18          No bench covered the booster loops or the PMOS master loop   serious   Added with the change                                        boost_loop (rebound 0.9% at most) and pmaster_loop
C19          The sink booster's systematic offset takes up to 11 mV of    minor     The saturation row reads the margin at XS, not at VXN        array_saturation
             the bottom margin if the references are sized at the margin
C20          The sink booster tail may leave saturation at ss_hot, 1.08 V minor     Not reproduced with the 16u/8u tail in the chain; the sink   compliance and supply at ss_hot
             with a long tail device                                                rows are met there
C21          Booster lengths of 12 to 24 um lie outside the models' valid minor     Every longer device is a series stack of 8 um or shorter     netlist of cb_boostn and cb_boostp
             length of 10 um                                                        devices
C22          The plan contradicted itself on the pin capacitance and left minor     The plan gives them                                          architecture, sections 3 and 5
             the follower bias, the follower n-well and the booster sizes
             out
C23          Off DAC switches leak into the trimmed lines when hot, up to serious   The switches are 0.5u/0.5u PMOS in each unit's drain, whose  trim at ff_hot and ss_hot (steps 0.70% to 0.71%);
             12.7% at ff_hot with 1u/0.5u NMOS switches and 71 nA units             off leakage is part of each step, and the units carry 42.6   temperature ratio printed
                                                                                    nA at code 32
C24          An uncascoded PMOS DAC passes supply changes into every      serious   The DAC units are NMOS with two cascodes, and the copy into  supply at every corner in both ranges at code 32
             source, up to 1.9% over the supply range                               NTRM is cascoded like the reference's own mirror
C25          The trimmed current does not follow T / 300.15 K: -5% to +8% serious   No fix. The row is a stretch row that gates nothing, and the trim_temperature at every corner, listed as missed in
             from single-device runs                                                trimmed law is printed and plotted in the datasheet          signoff/pending
C26          The VX strings take the trimmed current, so VX scales with   serious   Not fixed. The strings were kept on the trimmed lines, so    none yet; listed in signoff/pending (trim_code_compliance)
             the code and the source cascode keeps about 13 mV at ss,               that VX follows the master current as it does untrimmed
             1.08 V and code 54
C27          The wake budget comes to about 10.8 us at ss_cold in the 20  moderate  Measured instead: the sinks wake in 3.6 us there, and the    wake_outputs at every corner in both ranges
             uA range                                                               sources, which set the figure, in 7.7 us after the booster
                                                                                    change of DR9
C28          The trim leaves 5.3% on the slow side at ss, wcs before      moderate  No change. Code 32 stays nominal, so every untrimmed row     trim at ss_cold and ss_hot (code 54 found); make crossings
             mismatch                                                               holds at the default code, and 3 sigma of the reference is   records the code at every process and passive pair
                                                                                    about 4.3%
C29          The plan's ports and blocks left out PD, TRIM and cb_power   minor     Added to the ports and block tables                          architecture, sections 2 and 3
C30          A detector that pulls PTRM down whenever its copy and the    blocker   The detector pulls down only while PTRM's copy (0.77 uA at   trim at every corner: steps of 0.70% to 0.71% down to code 0
             DAC disagree wipes out the low codes and latches PTRM at VSS           code 0) is below 0.5 uA of DAC units; the plan now says so   and up to code 63
             at code 63
C31          If the DAC cascodes took a trimmed line, PTRM could rest at  blocker   The DAC's unit and cascode bias and the detector's units     startup_zero, startup and wake at every corner
             VDD with both detector inputs at zero                                  come from PREF and NREF alone; the plan now says so
C32          A minimum switch passes only 55 nA against a 42.6 nA unit at serious   Not changed: the switches are 0.5u/0.5u, and the steps were  trim at ss_cold (27 C, 1.2 V); code sweeps at ss_cold, -40 C
             ss_cold, 1.08 V with the reviewer's assumed node voltages              measured at each corner's own temperature and supply outside and 1.08 V gave 0.699% to 0.714% (scratch runs, not in CI)
                                                                                    the rows
C33          An NMOS pull-down of one square leaks 40 nA at ff_hot, about serious   The pull-down is two 2u/0.13u NMOS in series, whose stacked  trim at ff_hot: temperature ratio printed; steps at 125 C in
             one step                                                               leakage is small hot                                         scratch code sweeps 0.69% to 0.71%
C34          The uncascoded 2 uA feed of the DAC moves with the supply by moderate  The feed is cascoded from VPC, a copy of the reference's     supply at every corner in both ranges at code 32
             up to 0.92% over 1.08 V to 1.32 V                                      cascode bias
C35          Unit mismatch gives the code-32 step a sigma of about 0.86   moderate  Not fixed. The trim rows are run at corners without mismatch none; listed in signoff/pending (trim_mismatch)
             step, so about 12% of parts would step backwards
============ ============================================================ ========= ============================================================ ============================================================
