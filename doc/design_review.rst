===========================================
ASSIRA design review findings
===========================================

The plan was read by reviewers who had no part in it, each working concrete
cases through it. The findings and their fixes are listed in the following
table. A finding whose part is not built yet names the row or pending item that
will carry it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Shorting C2 to reset it left the summing nodes at VCMO, which starves the
       input pair at the slow corner and loses 5 to 8 LSB in the first transfers.
     - high
     - In phase 2 of the reset cycle the summing nodes are tied to VCMI and the
       two OTA outputs are shorted together (ph2_rst in the switches).
     - conv prints sum_cm_cycle1_v, the summing-node common mode at the start of
       cycle 1; conv at the slow corner (rows function and model_agreement).
   * - R2
     - A strobe on the rising clock edge could change D while phi2d still
       connects C1 to the DAC, or kick back into C2.
     - high
     - The comparator strobe is phase 1 gated by strb. Phase 1 starts only after
       phi2d has fallen (the non-overlap gates take the delayed phases).
     - conv with the +10 uV input at every corner (row function).
   * - R3
     - Transmission gates passing 0.4 to 0.8 V sit in a dead band at ss, 1.08 V,
       -40 C and leave memory of the previous conversion.
     - high
     - The input, bottom-plate short and output-short switches are bootstrapped
       NMOS. VRH is passed by PMOS and VRL by NMOS.
     - switch_ron over 0.3 to 0.9 V (own row switch_on_resistance at tt; at
       slow and fast it was run by hand with signoff sim on 2026-12-20 and gave
       1.10 and 0.41 kohm); conv at the slow corner.
   * - R4
     - e1 was negative while the trim pin is unsigned, and E1 lacked its factor
       one half.
     - medium
     - T is the leak magnitude, round(2^17 C1/(C2 A)), and decision i is weighted
       by 32 - i in the RTL.
     - Directed logic test: N = 16, S = 256, T = 66 gives 510 (raw 512). The
       logic bench around the model checks T = 0 and 1023 (row logic_bench),
       and conv compares the model with the transistors at every corner (row
       model_agreement).
   * - R5
     - With back-to-back conversions the next reset discharged C2 before the SAR
       had sampled.
     - low
     - C2 is reset only in phase 2 of cycle 0, a whole phase after the SAR
       sample.
     - conv runs two pairs of its conversions back to back, and wake's
       release A its first frame and the settled one after it.
   * - R6
     - The OTA was sized at nominal load and a rhigh constant-gm bias lost 30% of
       gm at -40 C.
     - high
     - gm is sized at the slow corner, and the constant-gm resistor is rppd.
     - integ_settle at every corner and both supply ends (row settling, on the
       extracted integrator in signoff/integrator.toml).
   * - R7
     - Rounding E1 on its own adds a 0.5 LSB sawtooth and backward steps.
     - medium
     - The datapath keeps E1's fraction, divides out the gain term and rounds
       once (floor((1025 Den + 64 Q) / (2 Den)) in assira_correction).
     - The model bench's INL before and after the trim search at every corner
       (rows inl_trimmed and inl_untrimmed), and its INL, missing codes and
       backward steps against OTA gain (make sweep, in the datasheet). The
       logic bench compares the RTL's codes over fine ramps with the formula
       (row logic_bench).
   * - R8
     - READY after ten edges plus a synchroniser started the first conversion
       1.1 to 1.3 us after release.
     - high
     - A two-stage synchroniser and a six-cycle counter raise READY 0.7 to
       0.8 us after PD falls, and the reset cycle starts on the next edge.
     - wake releases PD off the clock grid and prints start_ns (row wake_start);
       the directed logic test checks the READY delay.
   * - R9
     - The counter sampled D on the strobe edge, so a slow decision could be
       counted differently from what the DAC applied.
     - high
     - D is captured on the falling clock edge, and the comparator is not
       strobed in cycles 0 and 1.
     - conv input of +10 uV.
   * - R10
     - With constant gm the overdrive grows at ff, 85 C, bcs and 1.08 V, and the
       output stack ran out of headroom.
     - medium
     - Cascodes are biased from overdrive replicas in the bias block.
     - ota_dc at vdd 1.08 and 1.32 V at every corner (row ota_gain).
   * - R11
     - The SAR code arrives during the next frame and could join that frame's N.
     - medium
     - N and S are copied into a result register at the end of cycle 33 and
       OVERRUN is raised if the next hold cycle comes first.
     - Directed logic test with a late SAR_VALID; the logic bench's cases of a
       late, early and missing SAR_VALID (row logic_bench).
   * - R12
     - Power-down was defined only for the analog part. Resetting the logic on PD
       loses a finished result; not resetting it lets an aborted frame issue a
       false code.
     - high
     - PD clears READY and aborts a running frame at once, and keeps a finished
       frame's result register until SAR_VALID.
     - Directed logic test (PD after the hold cycle gives its code, PD in cycle
       20 gives none); conv and wake raise PD after their last hold cycle and
       still read the code.
   * - R13
     - While awake and waiting for START the summing nodes floated and leakage
       could drive them to a rail before the next frame.
     - medium
     - In every cycle outside a frame's cycles 1 to 33 the reset is applied in
       phase 2, so the integrator is held from the phase 1 after the hold cycle
       until the next frame.
     - Directed logic test (reset enable in idle cycles); conv idles for about seven
       cycles before its first frame. A 10 ms idle at 85 C is not simulated.
   * - R14
     - A late SAR_VALID after an overrun could be combined with the next frame's
       count.
     - medium
     - The waiting result is dropped when the next hold cycle begins, and only a
       SAR_VALID rising after the hold cycle counts. The SAR must drop SAR_VALID
       when SAR_TRACK rises.
     - Directed logic test with SAR_VALID rising during the next hold cycle.
   * - R15
     - The wake accuracy row started 1 us after release, later than READY lets a
       user start, so a slow settling could pass unnoticed.
     - high
     - READY has a minimum delay of 0.7 us. The wake bench also releases PD
       0.5 ns before the synchroniser's sampling edge with START waiting, and
       reports the worse of the two errors.
     - wake (rows wake and wake_start).
   * - R16
     - A constant-gm bias fixes gm R, so the OTA's overdrive is largest with
       slow transistors at 85 C and low resistors and capacitors (bcs) at
       1.08 V, a point that none of the three corners holds. ota_dc there read
       57.2 dB.
     - high
     - At the worst case the NMOS cascode was 63 mV inside triode at the low
       output end, and the PMOS cascode had 4 mV of margin at the high end.
       The booster reference cascode is three quarters of a unit, which puts
       the folding nodes 13 to 19 mV lower, the output branches carry 20 uA
       instead of 30 uA for more output resistance, and the PMOS cascodes run
       at half density. ota_dc there now reads 63.5 dB (the clean-clone CI
       run of commit f2e941c), against a budget of 62 dB.
     - ota_dc at hot_ss_bcs of signoff/crossings.toml (own row
       ota_gain_headroom, run in CI); ota_dc at every corner (row ota_gain).
   * - R17
     - Slow-corner settling at 1.08 V read 38.6 ns on the schematic, and
       39.6 ns with estimated extraction adders, too close to the 40 ns row
       for a layout to be drawn.
     - high
     - Two units of current moved from each output branch to the tail, so the
       input pair has nine units and 0.88 mS at tt at the same total current,
       and the output compensation capacitors are 38 fF instead of 75 fF. The
       schematic read 31.1 ns at slow, 1.08 V, with the phase-1 margin above
       66 degrees (signoff sim, 2026-12-21). The drawn integrator reads
       35.7 ns there after extraction (clean-clone CI run of commit f2e941c).
     - integ_settle at every corner and both supply ends (row settling on the
       extracted integrator in signoff/integrator.toml).
   * - R18
     - After power-down release VCMO and the OTA output common mode settled
       1.2 to 1.3 us later at the slow corner, after the first frame had
       started, and wake read 1 LSB there. The VCMO divider was rhigh, whose
       resistance is 2.7 times higher at the slow corner than at the fast one.
     - medium
     - The divider is rppd at about 55 kohm a side. The 0.2 pF divider
       capacitor on the CMFB control node is removed, which speeds the CMFB's
       charge transfer and leaves its phase margin within 2 degrees. With
       these alone the row read 862 ns at the slow corner on the extracted
       integrator: VCMI, pushed up through C2 as the outputs start, and the
       output common mode were still 7.4 and 6.4 mV out at 762 ns. The VCMI
       follower's sink is now 5 uA (one unit) with a follower twice as wide,
       and the CMFB has 35 fF sense and 75 fF refresh capacitors instead of
       50 and 50 fF, drawn in the integrator's layout.
     - wake prints cm_settle_ns, the time after release at which VCMO, VCMI
       and the output common mode stay within 5 mV (own row
       common_mode_wake, at most 800 ns at every corner), and
       first_error_lsb (row wake). Figures with the extracted integrator are
       in the README's table.
   * - R19
     - The comparator's SR latch kept whatever state the supply ramp left
       through power-down, because the strobe is low and both set inputs are
       low. A mid-rail state draws current and a high one applies a decision
       before any strobe.
     - medium
     - PD is a third input of the NOR that gives q, so power-down puts the
       latch at q low.
     - pd at the fast corner (row powerdown_current). Runs of the pd deck with
       the latch started high or at mid-rail by .ic: the previous latch still
       held d at 1.32 V after 2 us of power-down, and the present one holds it
       at 2 uV.
   * - R20
     - A START one cycle long, 60 ns after PD falls, started no frame and gave
       no code, because the held request was cleared by the synchroniser's
       clear, which lasts two clock edges after release.
     - high
     - The held request is cleared by PD itself, so every START after PD falls
       is held until READY. START in the hold cycle chains the next frame
       (back-to-back mode), and START elsewhere in a frame is ignored.
     - Directed logic cases: START 60 ns after PD falls, START while PD is
       high, START in cycle 20 and START in cycle 33.
   * - R21
     - The directed logic cases passed with the S weights taken as 31 - i or
       33 - i, or with the gain term's sign flipped.
     - high
     - Known-answer frames with one decision different from the rest (N = 31,
       R = 51, S = 450, T = 66 gives 1012, and the flipped sign 1003), near
       both ends of the scale at T = 66 and 1023, and 200 frames of seeded
       random decisions, residues and trims checked against the conversion
       formula written afresh in the test.
     - tests/test_logic.py. Each of the three slips, applied to a copy of the
       RTL, failed 8, 9 and 5 directed checks and 200, 198 and 195 of the
       random frames.
   * - R22
     - R1, R2 and R5 cite the function row, but their failing cases lose 5 to
       8 LSB, which its 16 LSB lets through, and the summing-node common mode
       at cycle 1 was printed but judged by nothing.
     - medium
     - Own rows conversion_accuracy (conv.max_error_lsb at most 4 LSB at every
       corner, from the error budget of 1 LSB of rounding, 2 LSB of gain error
       at the fast corner and 1 LSB of leak left by a trim set at tt) and
       summing_node_reset (conv.sum_cm_offset_mv, the summing-node common
       mode less VCMI at the start of cycle 1, within 20 mV).
     - conv at every corner.
   * - R23
     - The arithmetic inside the .control blocks of ota_dc, ota_loop,
       bias_start, comp_offset, switch_ron, power and pd had no known-answer
       test.
     - medium
     - Every figure is computed in benches/measure.py from the files that the
       decks write, and a failed guard prints no figure.
     - tests/test_measure.py: known answers, the worst in both orders, and
       missing or garbled input for every bench.
   * - R24
     - Most devices of the switches, capacitor array, CMFB, OTA, comparator,
       clock generator and bias carried no reason for their size.
     - low
     - Every device line carries its reason beside it.
     - Each block's netlist. The block notes name the run behind their
       figures.
   * - R25
     - At ss, -40 C and 1.32 V the bias start node rests at 0.39 to 0.47 V, the
       minimum-length switches that pull vbp and vbpc down leak, and the unit
       current is 5.33 uA against 3.50 uA at 1.08 V.
     - low
     - Not fixed. A stronger sense device or a weaker pull-up restores the
       current but slows start-up at the slow corner, 1.08 V, to 447 to
       644 ns, against a 500 ns row. The rows hold with the extra current.
     - bias_start at the slow corner with vdd=1.32 by signoff sim; the hand
       runs are listed in the bias block note.
   * - R26
     - The fast-corner codes read about 0.4% of gain high against full scale,
       which the leak cannot give, since the full-scale codes are nearly free
       of it.
     - medium
     - Found with the model's transfer deck: the phase-2 edge and the
       top-plate switch's turn-off kick both C1 bottom plates while the top
       plate is still connected, and the VRH PMOS holds its plate less firmly
       than the VRL NMOS, so the plates are 0.3% short of VR at fast when the
       top plate opens. The model takes the DAC gain from the transfer deck at
       each corner.
     - conv.model_diff_lsb at every corner (row model_agreement); the model
       note, section 2.
   * - R27
     - The model leaked 1e-4 a cycle, the transistors 2e-3 to 4e-3: CMFB
       switches kicked the output before C1's top plate opened. INL 1.02 LSB
       at slow.
     - medium
     - l(vo) in the model; those switches open later.
     - held_drift, inl_trimmed.
