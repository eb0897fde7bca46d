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
       cycle 1; conv at the slow corner (row function); agreement at the slow
       corner waits for the model (pending model_agreement).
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
       logic bench around the model is pending (logic_bench).
   * - R5
     - With back-to-back conversions the next reset discharged C2 before the SAR
       had sampled.
     - low
     - C2 is reset only in phase 2 of cycle 0, a whole phase after the SAR
       sample.
     - conv runs its five conversions back to back.
   * - R6
     - The OTA was sized at nominal load and a rhigh constant-gm bias lost 30% of
       gm at -40 C.
     - high
     - gm is sized at the slow corner, and the constant-gm resistor is rppd.
     - integ_settle at every corner and both supply ends (row settling, on the
       schematic until the layout exists).
   * - R7
     - Rounding E1 on its own adds a 0.5 LSB sawtooth and backward steps.
     - medium
     - The datapath keeps E1's fraction, divides out the gain term and rounds
       once (floor((1025 Den + 64 Q) / (2 Den)) in assira_correction).
     - Model INL rows are pending (inl_trimmed, inl_untrimmed, model).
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
     - Directed logic test with a late SAR_VALID; logic bench pending.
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
