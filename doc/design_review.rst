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
     - ``pattern`` and ``attack`` benches start from a 1 us supply ramp with no initial
       condition, and the attack post prints VC, VPK and VVL at 6 us at every corner (the
       ``amplitude`` bench pre-charges VC, see C2). VC, VPK and VVL over the first 6 us at 2 mV
       are plotted in ``doc/startup_2mv.png``.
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

Review of the first cut
-----------------------

The landed first cut was read as a designer reads it (netlists, decks and the CI run's waveforms),
with a few extra runs: the attack from 2 mV, the pattern over mismatch samples of another seed, and
the pattern at crossing corners. Each case below was repaired in the second cut. The runs named are
``signoff sim`` runs on the schematic, and the figures of the CI run are in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - Case
     - Failing case
     - Fix
     - Test or run that covers it
   * - C1
     - The attack bench stepped only from 22 to 224 mV, where the gain law is flattest. From 2 to
       20 mV at the fast corner the loop took 5.52 us to settle, fell to -1.83 dB and read
       -1.02 dB after the zero run.
     - The bench settles at 2 mV, steps to 20 mV at 9 us with a zero run from 20 to 24 us, makes the
       1 dB step at 16 us, then steps to 224 mV at 26 us with a zero run from 34 to 38 us. Each
       figure is the worse of its two cases, and the measurement's tests feed unequal cases in
       both orders. Each step's settling window ends at the next change of the input, so the
       1 dB step is not charged to the first 20 dB step.
     - ``attack`` at every corner. On the first-cut circuits it read settle_us 3.33, 4.88 and
       8.68 us at typical, slow and fast cold, and no settling at fast hot.
   * - C2
     - The amplitude was read while VC still moved (slow, 200 mV, 0.6134 to 0.6217 V between 13 and
       15 us).
     - The run fails as a measurement error when the straight-line fit of VC's per-cycle mean
       moves more than 0.5 mV over the last 2 us. The fit reads a drift and not a pump's dither.
       Since the proportional band the loop settles without dither, and the run starts with VC
       pre-charged a little below every corner's settled value and lasts 15 us.
     - ``amplitude`` at every corner and in the 20 samples of ``loop_error_sigma``; the measurement's
       tests cover a drift in both directions, a dither and the ripple.
   * - C3
     - The held level was set by a 5% and 15% tail skew against a 40 to 46 mV recharge shortfall. At
       fast the holds read 18 and 11 mV high, the clamps sat at +94 and -182 mV, and the valley
       hold relaxed in a sawtooth while clamped.
     - Both pairs of each track loop carry equal 14 uA tails, and the pairs work near balance (INP
       against the hold, REF against INN). Wire loads of 3 fF are on x, d2 and the mirror node.
       The peak clamp drives its pull-up through a full-swing buffer, so the hold no longer runs
       to VDD at slow. The standing current with a matched sink was not built, a clamp inside the
       loop was tried and not taken, and the held-level and clamp budgets are not met (see the
       failure notes and the pending list).
     - ``detector_holds`` at the four corners, ``detector`` (error_mv) at the four corners.
   * - C4
     - Pair devices of 0.4 um2 (6.2 mV each) and a 1.2 um2 mirror gave the 11.7 mV sigma.
     - Pair devices of 4 um2 (2u by 1u, two in parallel, 1.95 mV each), mirrors of 1 um2 units
       (1.1 mV against the 14 uA branch), DDA pairs of 8 um2, from the kit's mismatch figures.
     - ``detector`` over 20 samples at typical on the extracted layout: sigma 4.22 mV against 8 mV
       (plan 5 mV) in the CI run at commit 1e6a88b and 3.79 mV at commit b6f0d39, and
       ``loop_error_sigma`` in the receiver (7.68 mV at commit b6f0d39).
   * - C5
     - The VGA steered tails into fixed rsil loads, and its law ran 36 to 180 dB/V.
     - Not repaired yet. Five attempts are recorded in the failure notes. The third (exponential
       pair and load currents in stage 1 with a matched degenerated path), the fourth (the third
       with less stage 1 capacitance, 104 to 125 MHz) and the fifth (the fourth with a steeper
       control divider, 0.70 to 0.78 dB off straight at the four corners) meet the law in the block
       sweep. The fifth met every attack row at typical, but its amplitude runs at slow did not
       pass the settling check, and with it three loop_error_sigma samples failed that check.
     - ``vga_law`` in the records configuration; the landed VGA reads 1.79 to 4.85 dB off a
       straight line (pending).
   * - C6
     - DATA was high for about 0.9 us during the supply ramp at slow, with no carrier.
     - The rectifier's clamp stack biases its sinks within the ramp and VTH's capacitor returns to
       VDD, so VTH leads ENV. The pattern bench counts the ramp and the idle time as three zero
       bits, any pulse above half the supply in them being an error.
     - ``pattern`` at every corner, ``pattern_mismatch`` over 8 samples, ``rectifier_levels``
       (data_ramp_excess).
   * - C7
     - The detector's margin was measured through inner subcircuit ports that the extracted
       netlist will not have.
     - The stability bench also reads each track loop closed, from the detector's input to the
       labelled holds vpk and vvl, with the hold loaded by the detector's own bleed, and turns the
       response into a margin (measurement code with tests). The attack-current case still breaks
       the loop inside the schematic's track subcircuits, so it stays on the schematic. The closed
       valley loop first read 43.9 deg on the drawn core; its turning sink at two units brought it
       above 45 deg at the four corners.
     - ``stability`` (detector_pm_deg, the lowest of the broken and closed readings), in the CI run
       named in the README.
   * - C8
     - Start-up of the self-biased parts was shown only at typical.
     - The attack bench, which starts from the ramp at 2 mV, prints VC, VPK and VVL at 6 us, and
       the README gives them at every corner.
     - ``attack`` at every corner; the start-up plot stays.
   * - C9
     - The rectifier's standing current was the difference of nearly equal currents. At fast hot
       the idle ENV stood above VTH, one mismatch sample put VTH below the idle ENV, and TP's gain
       moved 21% from typical to fast.
     - Set standing currents through class AB clamps, a VTH replica driven from the REFP to REFN
       string at 0.46 of the reference, AC coupling at the rectifier input. PMOS flipped followers
       put the input across the degeneration resistor, so TP's gain holds within 1% over tt, ss
       and ff at 1.2 V, 27 C; its 5.7% mismatch sigma is open.
     - ``rectifier_levels`` at the four corners and over 20 samples, ``pattern`` at every corner,
       and the project's own row decode_mismatch (``pattern_mismatch`` at 2 mV over 8 samples at
       typical, which prints the smallest ENV against VTH margin beside the bit errors).

Review of the drawn core
------------------------

The receiver with its drawn detector was read again, with a clean-clone CI run, and eight cases
came back. D2 and D8 below are repaired. The others (the held level set by the rectifying node's
wake-up, leakage into the nA rates, ratios drawn as merged fingers, the attack bench's zero-run
window, the VGA's structure and TP's mismatch in the trim) are still open, and the failure notes
and the pending list carry what has been tried for them. D9 was found later in the stability bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 38 22

   * - Case
     - Failing case
     - Fix
     - Test or run that covers it
   * - D2
     - The DDA decided balance with an inverter, so VC saw-toothed by about 1 mV at a 1.5 to 2 us
       period, the settling check failed loops that had arrived, and the slow gain-down pulse
       over-cut the 1 dB step (-0.42 dB slow, -0.43 dB fast cold).
     - A proportional band: class-AB followers on the balance node pass the branch surplus and
       deficit to two mirror paths into VC, about 3 nA per mV of DDA error, limited at the former
       slow rates; the fast path stays. Every amplitude run settles without dither, and the 1 dB
       step reads +0.03 dB at typical, -0.28 dB at slow and -0.35 dB at fast cold. Slow and fast
       cold stay open, because the loop sits low or unsettled before the step there.
     - ``amplitude`` (the settling check) and ``attack`` (small_low_db) at every corner, on the
       extracted core, in the CI run named in the README.
   * - D8
     - ``make pattern`` in a fresh clone with an empty HOME stopped at once, because nothing built
       the detector's GDS and nothing outside CI installed the Python packages.
     - The Makefile makes its own Python environment with what the project imports, and the main
       job builds the core first. CI only adds the system packages and calls ``make check``.
     - ``make pattern`` and ``.ci/run`` in a fresh clone with an empty HOME.
   * - D9
     - A series voltage alone read the fixed-gain CMFB at 91 to 95 deg (CI run at 405b7e1), wrong
       where diode and gate impedances are alike.
     - Double injection in the receiver's wiring, which meets the limit.
     - ``stability`` at every corner.
