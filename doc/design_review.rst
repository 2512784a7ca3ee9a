============================
cinchbias design review
============================

The plan was reviewed against the specification before design work, and again
after the architecture changed. The table gives each fault that a reviewer
showed with a failing case, its severity, the fix or the reason for none, and
the test or run that covers it. DR1 to DR8 come from the first review, R1 from
a second reading of the plan, and C1 onwards from the review of the changed
architecture. Figures in the last column come from `signoff run
signoff/cinchbias.toml` on the schematic netlists. The phase margins of C1 come
from an AC loop-gain deck of the schematic chain, with the loop broken at the
follower gate in a copy of cb_biasgen outside the repository.

============ ============================================================ ========= ============================================================ ============================================================
Case         Failing case                                                 Severity  Fix or reason for none                                       Test or run
============ ============================================================ ========= ============================================================ ============================================================
DR1          A strong-inversion beta multiplier spans 0.48 to 2.26 times  blocker   The reference pair runs in weak to moderate inversion        chain and startup at every corner (function_corners 0.635
             nominal over the corners, outside the 0.5 to 2.0 window                (K = 8, MN1 at 0.5 uA/sq)                                    to 1.746); the crossings are still to be run (pending)
DR2          Loads sized for 0.6 V at tt push the outputs out of          blocker   Loads of 3 kohm and 15 kohm drop 0.3 V at tt, and the chain  chain at ss_hot and ff_hot in both ranges, headroom_min
             compliance at ss_hot and ff_hot                                        bench prints every output's headroom; the other benches
                                                                                    hold the outputs at 0.6 V
DR3          One fixed replica ratio gives too much VX in the 100 uA      blocker   Each replica has a second leg switched in by RANGE inside    compliance at every corner in both ranges, vx_sink0 and
             range at 125 C                                                         cb_biasgen                                                   vx_source0 printed
DR4          Bottom devices of 50 um2 and 20 um2 miss the 1% mismatch     serious   Gate areas of 800 um2 (NMOS) and 125 um2 (PMOS)              mismatch, 40 samples at tt (sigma 0.16% to 0.30%); the
             rows near gm/Id 25                                                                                                                  300-sample run is not made yet
DR5          The source drains couple the supply edges into the outputs   serious   2 pF from each SOURCE pin to VSS (0.5 pF was too little),    ripple at every corner in both ranges, with gate-line and
                                                                                    4 pF on each bottom-gate line, lines filtered to own rails   output-node ripple printed
DR6          The model's I0 taken from the array equals the chain's own   serious   I0 is to come from the master-branch current of the          not built yet; the model and its fault are pending
             current, so its agreement row cannot fail                              reference, bank and generator run
DR7          Subtracting the load power instead of the source currents    minor     Quiescent power is VDD times the supply current less the     chain at tt; tests/test_post.py and test_measure.py check
             fails the power row                                                    four source currents, with the sink loads on their own       the measure on unequal currents
                                                                                    supply
DR8          An AC current into an output held by an ideal source flows   minor     The AC drive is the holding source itself, one output at a   rout at every corner
             into that source                                                       time, and its current is read
R1           A supply ramp can start the loop through displacement        serious   Own bench startup_zero releases the loop from PREF at VDD    startup_zero at every corner; fault startup_wrong_node must
             current alone, so the start-up rows can pass with a dead               and NREF at VSS with VDD steady, held to the start-up        fail startup_zero_alive
             start-up branch                                                        limits
C1           The follower master loop has little phase margin: a          blocker   0.5 pF cap_cmim from DBN to VSS; 62 deg to 75 deg in a       step at every corner in both ranges (row master_loop,
             loop-gain run of this circuit gave 33 deg to 44 deg, the                loop-gain run of this circuit                                overshoot at most 10%, 31% without the capacitor)
             reviewer's sketch with larger wire loads 3 deg at tt
C2           The follower's Vgs leaves the plain PMOS units feeding DBN   serious   PMOS mirror devices lengthened to 8 um; the supply row is    supply at every corner (worst 1.82% at ss_cold, 100 uA);
             0.28 V at ss_cold and 1.08 V, so they carry most of the                 met, with 0.18% of margin, and wider cascoded units are      the crossings are pending
             supply sensitivity                                                      still open as the way to more margin
C3           Sink compliance has little margin at ff_hot, and the output  serious   Sink cascodes are 2 um long (0.67% worst); the stretch       compliance at every corner; rout (stretch, 0.47 MOhm at
             resistance is far from the 3 MOhm stretch goal                          output resistance is not reached and is printed as missed    ff_hot)
C4           The cascoded follower bias unit is crushed in the 20 uA      minor     None: the unit current only sets the follower's Vgs, and     ratio and step at ff_hot (ratio 4.949, overshoot 5.3%)
             range at ff_hot, where VBNR is near 0.1 V                               the master cascode still keeps 0.23 V there
============ ============================================================ ========= ============================================================ ============================================================
