Design review
=============

The receiver plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each fault below came with a concrete failing case. The plan was
fixed as shown, and no limit was eased. A second reading of the fixed plan added S1 to S3.

Receiver figures quoted here come from the runs listed under Results in the README. Detector
figures come from block testbenches of the detector run in plain ngspice at typical while it was
designed (those decks are not in the repository).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A 20 dB upward step with holds that clip near 400 mV and release at 100 mV/us, while the gain
       falls at 6 dB/us. The holds lag, the loop over-cuts by 4 to 6 dB and recovers only at the
       slow gain-up rate.
     - blocks
     - Holds clamped near their reference, fast release above 200 mV/us once a hold is beyond the
       balance point, gain-down never faster than the holds can follow.
     - ``attack`` bench (``low_db``, ``settle_us``) at every corner, with the held values and the
       output amplitude plotted together (``doc/attack_typical.png``).
   * - R2
     - Noise at the slow corner and 85 C: a budget set at 27 C grows by 1.17 to 1.19 with
       temperature, to 10.5 to 11 nV/rtHz.
     - blocks
     - Budget of 7.3 nV/rtHz at 27 C, stage 1 sized for it, VGA current 480 uA.
     - ``noise`` bench at every corner, with the five largest device contributions printed.
   * - R3
     - Trim residual: a 100 mV/us bleed droops 5 mV a cycle and moves with the bleed spread, so the
       residual after trim reaches 3.0 to 3.7 mV.
     - blocks
     - Bleed of 30 mV/us from an IBIAS mirror onto the hold capacitor, faster track loop, TP path
       matched.
     - ``trim`` bench, not built yet (pending). The bleed is 31 mV/us at typical in the detector's
       block run, outside 10% at slow and fast (open).
   * - R4
     - Power-up with no initial condition leaves VC near minimum gain or makes one DDA pair read
       too strong, so 2 and 20 mV inputs start 23 to 43 dB low.
     - blocks
     - VC starts at VSS (maximum gain), the peak hold from VSS and the valley hold from VDD.
     - ``amplitude`` and ``pattern`` benches start from a 1 us supply ramp with no initial
       condition. VC, VPK and VVL over the first 6 us at 2 mV are plotted in
       ``doc/startup_2mv.png``.
   * - R5
     - A four-bit zero run: 0.8 dB of gain rise plus up to 0.3 dB of static detector error
       reaches the 1.0 dB limit.
     - blocks
     - Gain-up at most 0.15 dB/us, static error at most 0.1 dB.
     - ``attack`` bench (``zero_run_high_db``, ``zero_run_low_db``) at every corner.
   * - R6
     - Droop and recharge deficit always read the amplitude low, so the untrimmed loop sits on the
       short side of the trim range.
     - loses margin
     - Code 1000 is meant to cancel the systematic error at typical. The trim DAC gives exactly
       zero at code 1000 in this cut, and the systematic error is measured by ``amplitude``.
     - Mean of ``amplitude.error_mv`` over the 20 mismatch samples of ``loop_error_sigma``.
   * - R7
     - The AGC loop itself had no stability figure.
     - blocks
     - Row ``agc_loop_damping``: after a 1 dB upward step the amplitude stays above target less
       0.25 dB.
     - ``attack`` bench (``small_low_db``).
   * - R8
     - CI time of 22 to 33 minutes on 8 cores, half of it the trim row.
     - loses margin
     - Faults aimed at rows without samples, the tester's search starting from its predicted code.
     - CI prints its own wall time: 1566 s on 8 cores for the clean-clone run at commit ff54950,
       with the trim and model benches not built yet.
   * - R9
     - Sizing tables, the model's event-free hysteresis and code search, and DRC and LVS of the
       drawn core were not covered.
     - blocks
     - Sections added to the plan. The gm/ID and delay tables are in ``tables/`` with their
       generator ``funask/gmid.py``.
     - The model and the layout are not built yet (pending).
   * - S1
     - A fast-release threshold fixed at 20 mV beyond REFP parks the balanced loop inside fast
       release once a DDA offset or a trim shift of up to 24 mV moves the balance point.
     - blocks
     - The fast release is switched from the DDA's own error, so its threshold follows the balance
       point. Detector block runs with +24 and -24 mV in series with REFP kept the fast release
       off at balance and on after a step to 300 mV.
     - Detector block runs at typical only. An ``attack`` case with the offsets is not in CI yet
       (pending).
   * - S2
     - The TP level for target shifts with process, so a trim code picked at typical does not
       serve the slow and fast corners unless the trim bench chooses codes there too.
     - blocks
     - The trim bench must read TP and pick codes at the slow and fast corners at 1.2 V and 27 C
       as well as at typical.
     - ``trim`` bench, not built yet (pending).
   * - S3
     - A detector phase margin read with the hold unloaded can miss the worst case, because the
       track loop's gain moves with the current it delivers.
     - blocks
     - Each track loop is measured twice, with its hold loaded by a DC current equal to the steady
       recharge (25 nA) and to the attack current (30 uA). The row takes the lowest margin.
     - ``stability`` bench (``detector_pm_deg``) at every corner.
