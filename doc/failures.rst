Design failures
===============

Each failure met while building the receiver, with its cause and the fix that went in. A failure
that is still open says so, and its row stands in ``signoff/pending``.

Block figures in the first-cut notes come from block testbenches run in plain ngspice while each
block was designed, at the corner named (those decks are not in the repository). Later block figures
come from ``signoff sim records/funask_records.toml BENCH --corner CORNER`` with the block benches
named there (``vga_law``, ``detector_holds``, ``rectifier_levels``, ``comparator_levels``, ``leak``),
and receiver figures from ``signoff sim`` runs of the receiver benches, all on the schematic
unless a note says extracted.

Open rows and their attempts
----------------------------

Each receiver row that is still missed, with its best figure on the extracted core and the
attempts recorded below under the titles given. The best figures are from the attack and
amplitude runs with the proportional band (the clean-clone CI run at commit b59fe55, extracted
core).
Two causes remain. The holds read high at fast hot, so the loop sits 1.7 dB low there before
any step, and at slow the fast path hands over well above target on a flat stretch of the law.

.. list-table::
   :header-rows: 1
   :widths: 18 27 55

   * - Row
     - Best figure (limit)
     - Attempts
   * - amplitude
     - -1.72 dB at fast hot (within 1.5 dB)
     - four mirror units and L = 0.5 um on the surplus diode and charge devices (Held level high
       at fast, 85 C); a longer valley mirror and 40 nA more bleed, then the leakage-driven sink
       (Held level at fast hot by a leakage-driven sink); the standing current with a matched
       sink; the cascoded mirror and replica clamp on x
   * - attack_settle
     - 6.58 us at slow, none at fast hot (at most 5 us)
     - the slow gain-down unit (Slow attack from 2 mV at typical); law attempts 4 and 5; the
       leakage-driven sink; the proportional band
   * - attack_undershoot
     - -1.83 dB at fast hot (at least -1.5 dB)
     - the held-level attempts listed for amplitude; the proportional band
   * - zero_run_low
     - -1.25 dB at fast hot (at least -1.0 dB)
     - the held-level attempts listed for amplitude; the proportional band
   * - agc_loop_damping
     - -0.28 dB at slow, -0.35 dB at fast cold, -1.83 dB at fast hot (at least -0.25 dB)
     - the slow gain-down source at L = 4 and 6 um and the doubled fast release (Loop over-cuts
       after a 1 dB step); the proportional band
   * - trim_residual
     - -10.95 mV at typical (8 samples), -20.5 mV and code 16 needed at slow, -34.6 mV at fast
       hot (2 samples; at most 3 mV, trim bench)
     - the TP slope read from two codes (TP slope read from two codes); the design's TP level
       with the closed loop's code step (Closed-loop code step 5 to 18% above the DAC's); four
       times the area in the rectifier's quarter-copy subtraction (TP intercept from the
       quarter-copy subtraction)

VGA
---

Dump-line source four times too large
   The PMOS source of the dump line was three units of the 10 uA line, 30 uA instead of 7.5 uA,
   which gave 1.3 mA and a -22 dB VGA. It was resized to 7.5 uA.

Gain-control tails out of headroom
   The VC converter tails hung on the gm/ID 5 bias line and saturated above VC of about 0.3 V, so
   the gain range collapsed to 26 dB. A second PMOS bias line at gm/ID 15 and wider input devices
   restored it.

Exponential core out of weak inversion
   At W = 10 um and 6 uA the core's effective slope factor grew and the dB law bent. The core was
   widened to 40 um.

Compressive dB law near maximum gain
   The pair's gm/ID falls and its gds grows with current. Dump sinks at 1.3 times the signal share
   raise the diode current as the gain falls, which straightens the law.

Offset loop corner at 2.1 MHz
   The auxiliary pairs ran at gm/ID 20 against 2.4 pF. They now run at gm/ID 10 against 9.6 pF,
   which puts the corner at 339 kHz (typical) and 948 kHz (slow, 0 C).

CMFB loop gain read -3.9 dB above 10 MHz
   A capacitive divider between the CMFB diode and the sink gates lets the injected voltage through
   around the loop. 0.1 pF on the diode node brings it below -10 dB.

Maximum gain 33 dB at the fast corner
   5% more bleed current brings it to 34.0 dB, at an output common mode of 0.79 V.

Stage 1 clips at large input
   In the first cut, tail steering left the stage-1 pair in weak inversion at low gain, with about
   60 mV of linear range, so a 200 mV input at low gain came out 20% distorted. The flattened
   output has a fundamental above its peak, so the AGC, which holds the peak, left the fundamental
   0.87 dB high at 200 mV and 1.3 dB high after the attack bench's zero run. Stage 1 now has a
   parallel rsil-degenerated pair fed by the dump current, which carries the signal at low gain
   (2 to 4% compression at 200 mV over the corners, block runs).

Output common mode follows VDD
   In the first cut, diode loads put the VGA's output common mode at VDD less a PMOS VSG, 0.46 to
   0.57 V at the slow corner, against the fixed-gain stage's 0.55 V floor. Every stage load is now
   rsil to a common NMOS diode, with PMOS sources a few uA above the sinks, so the common mode is
   set from VSS (0.61 to 0.67 V over the corners).

Gain law bends (open)
   The low-gain path takes over about 7 dB above the 200 mV operating point, and the hand-over
   bends the law. The ``vga_law`` sweep (a least-squares line over +28 to -12 dB) reads the landed
   VGA 3.26, 4.85, 3.47 and 1.79 dB from a straight line at typical, slow, fast cold and fast hot,
   with local slopes of 0.37 to 2.09 times their mean. Four attempts are recorded below; the third
   and fourth meet the law in the block sweep, and neither has yet settled in the receiver.

Law attempt 1, exponential tail and a degenerated low-gain path (first cut)
   Tail steering into fixed rsil loads, with a degenerated pair that takes over at low gain. The law
   ran 36 to 180 dB/V and 4.9 to 6.7 dB off straight (plain ngspice block runs of the first cut).

Law attempt 2, a controlled diode load in stage 2
   Stage 1 kept its falling exponential tail, and stage 2 got an NMOS diode-pair load fed by a
   rising exponential core, so the two soft laws would cancel. Typical came to 2.75 dB off
   straight, but at slow, 85 C the gain stalled at -11.5 dB and at fast, 85 C the maximum gain
   collapsed to 19.9 dB. Not taken.

Law attempt 3, exponential pair and load currents in stage 1
   The stage 1 pair's tail falls and its NMOS diode loads' current rises exponentially with VC, in
   parallel with a fixed degenerated pair and rsil loads whose ratio matches, so the stage gain is
   one exponential through the hand-over. ``vga_law`` reads 1.34, 1.19, 1.22 and 1.06 dB off straight
   and slope ratios of at most 1.09 (maximum over mean) and 1.38 (mean over minimum) at the four
   corners, at 74 to 105 dB/V. The bandwidth at maximum gain is 73 to 89 MHz against 100 MHz, and at
   slow and cold the law is 1.78 dB off straight (a crossing). It was not taken. In the receiver
   with the new detector and rectifier its 200 mV amplitude run at slow was still moving at 20 us
   (VC 8.07 mV over the last 2 us), because -12 dB sits at VC = 0.83 V there and the detector's VC
   rates suit the landed law. The landed VGA stays, and the law stays open until the VC rates are
   set for the new slope.

Law attempt 4, attempt 3 with less stage 1 capacitance (not taken)
   Attempt 3 with the stage 1 degeneration doubled to 18k and diode loads of half the width, stage 2
   and 3 pairs at L = 0.13 um, a 100 uA stage 3, wider VC followers and a VDD feed into the law's
   centre diode that cancels the NMOS threshold spread. The ``vga_law`` deck (signoff at typical,
   the same deck in plain ngspice at the other corners) reads 1.08, 1.15, 0.70, 0.78 and 1.30 dB off
   straight at typical, slow, fast cold, fast hot and slow cold, slope ratios of at most 1.09 and
   1.42, 75 to 107 dB/V, and 104 to 125 MHz at maximum gain; the noise bench reads 8.51 nV/rtHz at
   slow. It draws up to 840 uA at minimum gain, reaches only -16.6 dB at slow, and compresses
   200 mV by 0.33 to 0.92 dB. Its receiver amplitude runs at slow were made with the detector's
   earlier rates (97 mV/us fast, 14 mV/us slow gain-down) and did not settle (0.99 mV at 2 mV,
   37.5 mV at 200 mV over the last 2 us); it needs a saturated rate of 56 to 80 mV/us and a slow
   gain-down under 12 mV/us. Its stability bench was not run, and it was not run with the present
   rates. Not taken.

Law attempt 5, attempt 4 with a steeper control divider (not taken)
   The VC divider went from 60k and 44k to 47k and 57k, so VC moves ctla against ctlb by 0.55 V/V
   against 0.43, and the rising core carries 16 uA against 13, which straightens the low-gain
   end. ``vga_law`` reads 0.78, 0.75, 0.70, 0.71 and 1.41 dB off straight at typical, slow, fast
   cold, fast hot and slow cold, slope ratios of at most 1.09 and 1.43, 98 to 138 dB/V and 104 to
   124 MHz at maximum gain, and the noise bench 6.10, 8.20, 5.18 and 6.84 nV/rtHz. The law is met
   at every corner. In the receiver at commit 0596c53 the attack at typical met every row (2.73 us,
   -0.63 dB, damping -0.09 dB, zero runs 0.60 and 0.00 dB) and the pattern decoded at typical,
   slow and fast hot (1.107 mA at 20 mV). At slow the step to 200 mV took 5.78 us, because the
   fast gain-down hands over at +1.5 to +2.0 dB there against +0.6 dB at typical, and the
   amplitude runs at 2 and 200 mV did not pass the settling check (0.57 and 1.34 mV). Run with the
   detector changes below it lost three loop_error_sigma samples to the settling check (next
   notes), so it was not taken. The slope falls from about 137 dB/V cold to 98 dB/V at 85 C,
   since the exponent goes as 1/(n UT). A control divider whose gain rises with temperature is the
   next step.

VC input out of headroom at low supply
   A PMOS pair taking VC needs VC + VSG + Vdsat below VDD, so the control lines stopped near
   VC = 0.7 V at 1.08 V and 85 C. An NMOS follower from VC into rsil replaced it.

Rising exponential source without an operating point
   The regulating PMOS gate was tied to the reference drain, which must sit below its source, so the
   loop settled with the reference device in triode. A PMOS follower now lifts the gate.

Controlled load out of weak inversion
   Diode-load devices of 10 um at 30 uA ran at gm/ID 12, so their gm grew as the square root of the
   current and the law flattened at low gain. 40 um devices restored the exponential law.

Stage 1 gain lost to output resistance
   The L = 0.5 um main pair at 62 uA a side has gds of 57 to 68 uS, which held stage 1 to 15 dB
   instead of 22 dB. A cascode, with the dump sinks moved to the cascode source, fixed it.

Maximum gain collapse at fast, 85 C
   The core tail exceeded one dump unit and pushed the cascodes into triode, a fixed cascode gate
   left the pair 20 mV of drain-source voltage, and the reference control line fell to 0.17 V. The
   core tail is now below the dump unit, the cascode gate follows the input common mode, and a
   replica follower holds the reference line.

Finger count moves the law
   Two core devices of equal total width but 8 and 16 fingers moved the law by about 0.1 V of VC.
   Device ratios are now set by width at one 20 um finger width.

Subtraction sink current
   Four 0.15 um by 10 um NMOS in series carried 38 nA where hand sizing expected far less (narrow
   width effect). One 0.2 um by 10 um device, sized by simulation, gives about 0.2 uA.

Load mirrors 7% low
   L = 0.5 um load mirrors left stage 2 with 1.5 uA of excess current, so its output fell to
   0.43 V and stage 3's tail went into triode. The PMOS sources now give about 8 uA of excess a
   side.

Fixed-gain stage, rectifier and comparator
------------------------------------------

Fixed-gain output common mode spread over corners
   A 10 uA current into an rsil reference moved the output common mode from 0.57 to 0.79 V, because
   the rsil spread and temperature coefficient go straight into it. A VDD divider with 5 uA
   injected makes the VDD and rsil errors cancel, 0.667 to 0.683 V.

Fixed-gain CMFB margin read 40 deg high
   The stability bench read this loop with a series voltage source between the CMFB diode (PGD)
   and the 22 load gates (PGL), on the stage alone with 200 fF lumped loads and an ideal input. A
   series voltage gives the loop gain only where the load side's impedance is far above the driver
   side's. Near the 80 to 100 MHz crossover the diode's 1/gm and the gates' capacitance are of the
   same order, so the reading took the gates off PGD and moved that pole out. The row cmfb_margin
   read 91.17 to 94.68 deg in the CI run at commit 405b7e1, and that figure was the offset
   integrator's CMFB. Rerun on that fragment as scratch ngspice decks with the cells of commit
   23088d3, the series voltage alone read 92.9 deg (typical) and 93.1 deg (fast cold), and double
   injection at the same break read 44.5 and 43.1 deg, below the limit, because the lumped loads and
   the ideal input are not what the stage sees in the receiver.
   The fragment now wires the stage into the receiver's blocks as the top does (VGA in front, offset
   integrator, detector, rectifier, comparator and the top's wire loads behind, VC held at each end)
   and reads the loop gain by double injection. At typical the series voltage alone reads 110 deg
   there, the shunt current alone 47 deg and both together 51.1 deg (``signoff sim`` stability at
   typical on the tree of commit 23088d3, extracted core). Every corner holds the 45 deg limit, so
   the compensation was not changed. The project's row cmfb_fixed_margin keeps this loop's figure.
   With a copy of the receiver for each injection and VC end (four copies), the operating point at
   fast cold converged only by ngspice's transient fallback (CI run at commit 23088d3, same figures),
   so each VC end now has one copy and the deck runs AC twice, first with the series voltage and then
   with the shunt current. In ``signoff sim`` stability runs on the tree of commit 1180716 every
   corner converges by gmin stepping, and the two copies and the second AC run add 37 to 75 s of CPU
   time to each stability run.

VTH 30% low
   The second pair of the VTH replica had its drain on VDD. The 0.6 V VDS difference at L = 0.5 um
   acted as 24 mV of input offset. A PMOS diode on that drain, as in the main pair, fixed it.

VTH against ENV moves with the standing current
   With a standing current in the full-wave sum, ENV carries it once and the one-sided replica
   carries it whole. Long-channel sinks, tails and low-current mirrors (L = 2 um) shrank the
   effect, and the ratio only just stays within 10% at the slow and fast corners.

ENV cut by a mirror pole
   L = 2 um on the 10 uA PMOS drain diodes put a pole near 60 MHz and cut ENV by 7%. Those mirrors
   went back to L = 1 um.

ENV pole at 2.3 MHz
   The 100 kohm rsil's own capacitance, about 0.35 pF, is most of the filter. The cmim was cut to
   5 um by 5 um. The pole now spans 2.95 to 5.17 MHz from slow to fast, a little wider than the
   3 to 5 MHz window (open).

Comparator hysteresis
   A cross-coupled ratio of 1.5 gave 15% hysteresis and 1.3 gave 7.5%. 1.37 gives 28.6 mV, 10.2%
   of the carrier-on ENV level.

Measure named like a node
   A ``meas`` result named ``env`` made later measures on ``v(env)`` return 0 in ngspice. Measure
   names now differ from node names.

Rectifier standing current from subtraction
   The first cut's rectifying nodes took a 10 uA copy less a 2% wider sink, so the standing current
   followed channel-length modulation, leakage and mismatch. At fast, 1.32 V, 85 C the idle ENV
   (0.277 V) stood above VTH (0.264 V) and the pattern failed. The new rectifier gives each node a
   set standing current, about 0.16 uA, through class AB clamps: a source follower from VDD on each
   rectifying node shares a fixed gate sum with the node's diode, so the node drops about 0.13 V in
   its negative half instead of collapsing to VSS.

Copies far above the rectifying diodes
   Weak-inversion NMOS copies at L = 1 um had their drains at 0.74 V against 0.28 V on the diodes
   and read 37% high from DIBL. Short strong-inversion copies fixed it.

Open sink copies under a swinging node
   With gm/gds near 30, a 0.3 V swing on the rectifying node made the sink copy err, and the node
   got 1.9 of 2.75 uA at DC. The sink diode and its copy are now cascoded from the clamp gate line.

Cascode headroom at fast, 85 C
   The clamp gate line tracks two weak-inversion gate voltages and fell to 0.28 V, which left the
   sink diodes in triode and lifted the idle ENV to 74 mV. Cascodes twice as wide and rectifying
   diodes at L = 3 um brought it to 44 mV.

ENV ahead of VTH during the supply ramp
   A 0.16 uA clamp stack took about 0.7 us to bias the cascode gates, so the PMOS copies ran without
   sinks and ENV rose above VTH while VDD came up (the review's C6). The clamp stack now runs at
   1.25 uA with 8-times replica devices, and the VTH capacitor returns to VDD so the ramp lifts VTH.

Output offset read as a carrier after the ramp
   Over mismatch, the VGA output offset left before the offset loop settles was rectified, and DATA
   rose 0.9 to 1.6 us after the ramp. The rectifier input is now AC coupled through 3 pF and 27k, a
   high-pass near 2 MHz.

VTH replica blind to the recharge loss
   The carrier-on ENV sits 14% below its DC equivalent, which a DC replica can't see. The replica
   now takes 0.46 of the REFP to REFN difference, set from the carrier-on level, and VTH holds 0.51
   to 0.52 of the carrier-on ENV at the four corners (``rectifier_levels``).

TP gain follows the rsil corner
   The 2/gm share of the degeneration and the coupling divider did not scale with rsil. Read the
   tester's way (TP with the carrier on less TP off, over the amplitude at the rectifier's pins),
   the NMOS pair gave 1.418, 1.436 and 1.394 V/V at tt, ss and ff (1.2 V, 27 C); the earlier slope
   against the source behind 5k read +8/-7%, because the rectifier's 27k bias resistors load that
   source by about 15%. PMOS flipped followers, bulk on source in their own wells, now put the input
   voltage across the 21.7k degeneration, so neither 2/gm nor the body effect enters, and TP is a
   1:2 copy into 60k. ``rectifier_levels`` reads 1.2333, 1.2234 and 1.2365 V/V at tt, ss and ff
   (within 1% of tt, 1.06% from least to greatest).

Follower gain of 1/n
   An NMOS follower with its bulk on VSS follows its gate only by about 1/n, which moves with
   process. The PMOS followers with the bulk on the source follow within 2% at every corner.

Resistor capacitance in the signal path
   rsil carries about 0.1 fF/um2 at both ends, and a 54k bias resistor took 12% of the gate
   signal. Moving its body onto the follower source made the shunt devices carry a quadrature
   current. The 3 pF coupling with 27k to the bias tap and a short degeneration resistor stay.

Drain-voltage error on open PMOS copies
   The copies into the rectifying nodes sit 0.4 V further from VDD than their diodes, which put
   0.18 uA (3.6%) into each node and lifted the idle ENV by 40%. The copies are drawn 3.7% narrower.

Recharge loss at the crossover (open)
   Each time a rectifying node crosses the 0.14 V band between clamp and diode, about 90 fF of
   node capacitance takes charge, about 0.3 uA of mean current in each half. It acts as an offset,
   so the TP gain reads 5% lower at 150 mV and 3% higher at 250 mV. Doubling the copy current
   widened the process spread to -2.2/+1.6% and was not taken.

TP mismatch 5.7% sigma (open)
   The quarter-scale copies are 4 um2 NMOS at gm/ID 18, about 3% each, and their difference leaves
   a random 0.2 uA in each rectifying node, above its 0.16 uA clamp current, so the carrier-off
   reading takes its magnitude. ``rectifier_levels`` over 20 samples at typical reads 1.159 V/V
   mean and 0.066 sigma against 0.5%. A transconductor with no DC subtraction ahead of the
   rectifier, or a slow servo that nulls the mean current into the rectifying nodes, is the next
   step.

TP mismatch attempts
   Runs of a 10 us deck at tt with mismatch on one group of devices at a time (carrier off read at
   4 to 5 us, on at 9 to 10 us) put 2.6% sigma on the quarter copies and PMOS mirrors, 1.6% on the
   diode taps, 0.32% on the input stage, 0.18% on the TP mirror and 0.14% on the clamps. The
   groups do not add, because their net current passes the nonlinear clamp first. With the idle
   current raised four times, the copies alone still give 2.7%, which is the floor of any TP path
   built on these copies. The attempts, none taken:

   1. TP from the clamps on the shared nodes (drain current of the clamps to the TP node, no tap
      per node): 5.65% sigma, and the process spread grew to 1.204, 1.183 and 1.122 V/V at tt, ss
      and ff, because the mean node current differs between carrier on and off.
   2. The sinks centred on the copies (3.76 um, about 0.09 uA of systematic offset removed):
      6.06% sigma, and ENV with the carrier on fell 4.5%.
   3. Longer copies and shunt (L = 2 and 3 um): the gate capacitance on the follower source cut
      the ff TP gain by 5% and 13%. A 0.5% copy needs about 25 times the area, which that node
      can't drive at 20 MHz.
   4. TP on its own rectifying nodes, fed through 3 pF from fresh quarter copies whose DC a slow
      servo takes up, so no mean current reaches them: 1.91% sigma over 20 samples at typical
      and no shift of the mean (1.263 V/V), but 1.2659, 1.2289 and 1.2560 V/V at tt, ss and ff
      (ss 2.9% low against 1%), 13.6 uA more, a swing at the coupled nodes that runs out of
      headroom at ss and ff, and TP still creeping about 3 mV in 2 us at ss while the servo
      settles. Its pattern at typical decoded 0 errors at 2 and 200 mV.

   A split of the signal with no MOS copy, or copies with resistor degeneration and more headroom,
   is what the 0.5% needs. Runs: ``rectifier_levels`` at commit 0596c53, 20 samples at typical.

ENV pole at the slow corner (open)
   rsil spans 0.79 to 1.35 of typical over the corners and cmim 10% on top, so the ENV pole reads
   2.49 MHz at slow against 3 to 5 MHz (``rectifier_levels``).

AGC detector and trim DAC
-------------------------

Hold offset from a PMOS mirror near triode
   The surplus node idles at VDD - 0.2 V, so the mirror's output worked near triode and left 40 to
   60 mV of hold offset. A source follower now level-shifts the mirror gate so that both devices
   see about 0.2 V.

Valley loop offset of 225 mV
   An NMOS surplus diode at 0.2 V starved the pair drains. The valley loop now uses the same PMOS
   surplus structure as the peak loop, with one NMOS turn-over mirror.

No tail headroom for the valley pair
   An NMOS pair at 0.4 to 0.6 V inputs leaves about 0.15 V for its tail. Matched PMOS followers in
   their own wells lift both inputs by 0.33 V.

Valley hold stuck low after an overshoot
   Leakage of the short-channel turn-over mirror, times its ratio, cancelled the 25 nA bleed. The
   ratio was changed and a 60 nA sink added on the turn node.

Clamp and bleed dead after power-up
   The 25 nA bias line carried about 6 pF of gate and took microseconds to come up. A separate
   2 uA PMOS bias line now drives the large gates, and the 25 nA line drives small unit devices.

Fast-release threshold disturbed by a saturated DDA
   The error node drove a pair drain into triode and moved tail current into the branch that the
   threshold copies. Every pair drain now goes into a diode, and the error and threshold signals
   are mirror copies only.

Current ratios off by up to two in weak inversion
   A 1.5 um device against 2 um units gave the wrong ratio through the narrow-width effect. Ratios
   are now built from equal-width units.

Valley clamp pull-up half on
   The clamp comparator's output idled near 0.83 V. A two-inverter buffer now drives the pull-up.

Holds read 40 to 46 mV low at 20 MHz (worked round, open)
   The rectifying node wakes up slowly each cycle, so with the 30 mV/us bleed the holds fell short.
   The second pairs' tails are set 5% (peak) and 15% (valley) short at typical to cancel it. This
   pushed the clamps out to +94 and -182 mV against the 60 mV budget, and the track loops fall
   short of 200 MHz at the slow corner. A clamp inside the track loop is the intended fix.

Recharge deficit with equal tails (open)
   With both pairs of a track loop at equal tails, the rectifying node x rises towards VDD between
   peaks and must slew back about 0.3 V before the charge device conducts, so the holds read low.
   A standing current in the surplus diode with a matched sink on the hold, the plan's cure, was not
   built, because between peaks the mirror excess lifts x and the sink would become an extra
   release. The detector bench reads +13.0 mV at typical, +1.5 mV at slow, +10.2 mV at fast cold and
   -46.5 mV at fast hot (``detector``), and ``detector_holds`` reads the peak and valley holds 8.1 and
   19.1 mV low at typical.

Held level follows the drain voltages of x and d2
   The hold error tracks x - d2 at about 0.15 mV per mV through the output conductance at the
   rectifying node, and x (a weak-inversion diode) and d2 (the mirror and follower) drift apart
   with temperature. Smaller mirror devices brought them together at typical, slow and fast cold.

Track loop unstable with its pairs near balance
   Taking INP against the hold and REF against INN keeps both pairs near balance, which raised the
   pair gm about four times and put the mirror pole inside a 220 to 257 MHz crossover (12 to 38
   degrees at fast). The charge ratios came down to 9 (peak) and 8 (valley), which gives 49.9 to
   73.2 degrees over the corners; the 200 MHz track bandwidth at slow is not met (37.7 MHz).

Charge array leaking into the peak hold at fast, 85 C
   Twelve 0.5 by 0.13 um charge devices leaked 16 nA with their gates at VDD, against the 25 nA
   bleed, and the hold rose onto its clamp. At L = 0.3 um they leak about 3 nA. The ``leak`` bench
   reads 2.48 nA for one 0.5 by 0.13 um PMOS and 7.3 nA for one 0.5 by 0.5 um NMOS at fast, 85 C,
   against 0.026 and 0.11 nA at typical.

Valley turning node leaking at fast, 85 C
   Leakage of the turn-over mirror lifted the turning node to 0.14 V and pulled the valley hold onto
   its clamp. A 180 nA sink on the turning node and a smaller-gate discharge pair at L = 0.3 um fixed
   it.

Wire loads cut the fast-corner margin
   The 3 fF loads on x, d2 and the mirror node took the fast margin to 41.8 and 41.9 degrees at a
   charge ratio of 12. Ratios of 9 and 8 restore it.

Held level high at fast, 85 C (partly mended)
   Between peaks x idles only about 0.12 V below VDD at fast hot, so the charge array conducted
   about 35 nA with the input held steady, and x - d2 was 0.27 V. Four mirror units in both loops
   lift d2 by about 0.13 V, L = 0.5 um on the peak surplus diode and charge devices cuts their idle
   current, and three units on the valley pair A pull back the shift this gives at typical. The
   detector bench went from -47.8 to -20.1 mV at fast hot (schematic), with +12.2, -10.2 and
   +10.1 mV at typical, slow and fast cold; the valley hold alone still reads +35 mV there.

Valley attack loop at slow, 85 C
   The 30 uA valley attack has a DC loop gain of only 2.3. Four mirror units at L = 0.3 um took it
   to 0.09, and cutting the valley pair B tail below 14 uA less 30/8 uA took it under one, where no
   margin can be read. The valley offset is set through pair A's gm instead.

Slow attack from 2 mV at typical
   With the slow gain-down at a third of a unit (5 mV/us) the step from 2 to 20 mV took 7.8 us to
   come within 1 dB at typical and 7.2 us at fast cold. One full unit (14 mV/us) brought fast cold
   to 1.7 us and typical to 7.4 us in attack runs on the schematic detector before its fast hot
   sizing; the rest at typical was the +14 mV systematic error. Both the full unit and the trim
   centring went in.

Loop hunting after the last changes
   The full slow gain-down unit, the detector's fast hot sizing and the trim centring went in
   together and were first run in the receiver by the CI run at commit 1e6a88b. There the loop
   hunted: VC moved 28 to 32 mV over the last 2 us at slow (20 and 200 mV) and about 2 mV at
   typical 20 mV. Run apart (``amplitude`` at slow and typical, 20 mV), the same detector settled
   on the schematic at slow (0.57 mV over 2 us) and failed only on the extracted core, so the
   drawn core, not one of the three changes, started the slow-corner failure. Its causes are the
   next two notes. The 2 mV at typical is a start-up over-cut (the note after them).

Peak hold past its clamp at the slow corner
   From the supply ramp at maximum gain the peak hold ran to 1.06 V on the extracted core (REFP is
   0.8 V). The clamp comparator's output only falls to its tail node, about 0.45 V below the hold,
   where the pull-up sources less than the 28 uA surplus at slow. A two-inverter buffer with a
   high threshold, as the valley clamp has, now drives the pull-up; the hold stops near 0.91 V in
   the receiver at slow. The clamp budget stays open (next but two notes).

DDA pair out of headroom with the peak hold high
   With the peak hold at 0.93 V or more the DDA's NMOS pair has its source above its drain (the
   PMOS branch diodes at 1 by 4 um took 0.6 V at slow, 85 C), its branch current collapses, and
   the fast threshold never trips. VC then crawled at the slow rate and the loop had not reached
   target after 20 us. Six times wider diodes and copies on the peak side (6 by 4 um, about
   0.47 V at 2 uA) restore about 0.13 V of headroom, and the loop reaches target at slow.

Start-up over-cut from the fast gain-down
   With six fast units (about 97 mV/us) and the present VGA law, the gain fell about 9 dB/us near
   the operating point, faster than the clamped holds release, and the output dropped to 160 mV
   at typical (-1.9 dB) before the gain-up took over at 1 mV/us; VC still moved 2 mV over the last
   2 us of the amplitude run. Four units (about 65 mV/us) and a third of a slow unit settle
   typical at 20 mV (+0.18 dB). Three units left slow at 20 mV moving 1.27 mV, four units 0.68 mV,
   because at slow the start-up takes about 14 us. The full slow unit over-cut in the same way
   and is back to a third; the VGA law candidate would allow the faster rates.

Clamp inside the track loop (attempt, not taken)
   A clamp pair inside each track loop, switched on by the clamp comparator and sinking from d2 so
   that the mirror cancels the charge current, held both holds within 60 mV at all four corners
   in ``detector_holds`` (schematic, +42 to +58 mV), where the buffered pull-up saw-tooths
   between +70 and +130 mV because the hold charges at about 35 mV/ns. It was built without the
   DDA headroom repair above, and its receiver run at slow still failed (VC 0.07 V at 6 us), and
   detector_offset_sigma rose from 4.22 to 6.64 mV (extracted, 20 samples) for a cause not found.
   It was not taken; the clamp budget stays open.

Trim code 1000 off the typical error
   With the taps' middle at code 1000 the loop settled 14 mV high at typical (amplitude bench,
   +0.59 dB), which also lifted the amplitude after each zero run to 1.43 dB. RPK and RVL at code
   1000 now sit four 3.5 mV steps above and below the middle of a 24-step tap section, which
   centres typical. The hot corners read 20 to 30 mV below the cold ones, so no single code
   centres all four.

Clamps outside the track loop (open)
   The clamps are still width-ratio comparators beside the loop. They read +84 to +100 mV beyond
   their references against 60 mV (``detector_holds``) before the peak clamp's buffer, and +136
   (peak) and +83 mV (valley) at typical with it, where the peak hold saw-tooths between +70 and
   +130 mV. The attempt inside the track loop is recorded above.

Holds pulled high by a runaway carrier in the holds bench
   A B-source ``pwl`` carries its last slope on past its last point, so the carrier-off amplitude
   kept growing, which looked like the holds running to the rails. A final point now holds it at
   zero.

Fast hot corner (open)
   At fast, 1.32 V, 85 C the holds read 15 to 27 mV high and the receiver output stays near 83 mV
   at 200 mV input, so the pattern fails there. Leakage of the nA-level bias units and switches
   against the 25 nA bleed and the 12 nA gain-up source is the likely cause (``leak``).

Valley loop margin set by the turning sink
   The turning sink fixes the surplus diode's standing current, and that current sets the gain
   of the closed valley loop. At 180 nA the loop crossed near 4.3 MHz, close to the x node and
   turning poles, and read 43.9 deg at typical on the drawn core; 360 nA gave 33.6 deg. Two units
   (about 120 nA) lift the row's lowest margin to 50.4, 62.8, 47.0 and 50.8 deg at typical, slow,
   fast cold and fast hot (``stability`` on the extracted core at commit 5740a23 with this
   change), and loop_error_sigma reads 7.87 mV with all 20 samples settled. The planted hold-cap
   fault read -59.2 deg at typical in a run of the same change with the sink of the next note.

Held level at fast hot by a leakage-driven sink (not taken)
   At ff, 85 C the surplus diode conducts about 0.25 V below VDD instead of 0.33 to 0.36 V, so x
   wakes up sooner each cycle, the recharge deficit shrinks and the holds read 18 mV (peak) and
   40 mV (valley) high. A longer valley mirror (-4 mV) and 40 nA more bleed (-8 and -6 mV) did
   little. A sink on d2 fed from sixteen off NMOS units (about 1.9 and 2.6 uA at ff, 85 C, and 30
   to 70 nA elsewhere) brought fast hot to -25.7 and -11.7 mV against -21.6 and -14.4 mV at
   typical (``detector_holds``, extracted), and in the receiver amplitude read -0.42 dB and every
   attack row but damping (-0.65 dB) met at fast hot. With it the drawn core read
   detector_offset_sigma 5.44 mV, and three of the 20 loop_error_sigma samples failed the settling
   check (next note). It compensates the diode's threshold with leakage, which tracks it only
   roughly (at ff, 55 C the held sum reads 11 mV off the 85 C one), so it was not taken.

Amplitude at the slow and cold crossing (open)
   At ss, 1.08 V, 0 C the loop settles 47 mV (+1.84 dB) above target at 20 mV, and at ff, 1.08 V,
   85 C 30 mV (-1.41 dB) below it (``make crossings`` on the circuits of commit 6460707). The
   holds' recharge deficit grows as the surplus diode wakes up later each cycle, which happens
   at slow process and low temperature, and shrinks at fast and hot, so the held level spreads
   by about 75 mV over these crossings. This is the held-level budget (within 1.2 mV at every
   corner) that the pending list holds open. The standing current with a matched sink, which
   keeps x just below conduction, is the fix the plan names, and it was not built.

Dither read as an unsettled loop
   The gain-up source and the slow gain-down switch on and off around balance, so VC saw-tooths
   by about 1 mV with a period of 1.5 to 2 us. The settling check fits a line to the per-cycle
   mean of VC over the last 2 us, and when the period nears 2 us the fit reads up to 1.4 mV on a
   loop that has arrived. On the landed design the dither is about 1.0 mV at a 1.5 us period and
   all 20 samples passed. With the detector changes above alone (reltol 1e-4), samples 10, 11 and
   15 failed at 0.57 to 0.89 mV, and with law attempt 5 as well (the whole receiver configuration,
   reltol 1e-3) samples 6, 19 and 20 failed at 0.57 to 1.65 mV. Halving the gain-up
   (L = 4 um, about 0.65 mV/us, which law attempt 5 also needs for its 0.15 dB/us budget) made
   it worse: 8 of 21 runs failed, because the loop then reaches target later. A DDA with a
   proportional region around balance, in place of the decision inverter, removes the dither
   (next note).

Proportional band in place of the decision inverter
   The balance node err now feeds two class-AB followers, which hold it at a set level and pass
   the surplus and the deficit of the four branch copies on to two mirror paths into VC. Each
   path is a sixth of the follower current, about 3 nA per mV of DDA error, and stops at the
   former slow rates (about 45 nA gain-down and 12 nA gain-up), because each path's last mirror
   sits on two equal copies of the former pump source. The fast path is unchanged. On the
   schematic detector VC moves 0.000 to 0.004 mV over the last 2 us in every amplitude run,
   against 0.442 mV before at typical, 20 mV, and the loop settles with a time constant of 0.6
   to 0.8 us. Block sweeps put the balance within 0.6 mV of DDA error of the old decision point
   at every corner, and mismatch of the new stage adds 0.28 to 0.34 mV sigma of DDA error
   (block runs of 20 to 40 fixed-seed samples). The figures of the receiver runs are in the
   next notes and in the README.

Follower bias without headroom
   The first bias of the class-AB split held err on one NMOS diode (0.25 V at typical), with
   both PMOS replicas in the VDD well. The replica sink was pulled to 0 V, err sat at 0.44 V
   and the NMOS branch copies ran near triode, so the band's slope fell from 3 to 0.5 nA per mV.
   The PMOS follower and its replica now sit in their own wells at 2 um width, which leaves
   0.09 V on the sink at ss, 1.08 V, 0 C.

Balance moved by the level of err
   The output conductance of the branch copies moves the balance by about 1 mV of DDA error for
   every 28 mV on err. Two stacked NMOS diodes as the level put the balance at +1.2, +3.7, -1.9
   and -5.4 mV at typical, slow, fast cold and fast hot. A self-biased inverter follows the level
   at which the copies balance, and the same block sweeps read -0.03, +0.55, -0.58 and -0.16 mV.

Band limits from a new bias line
   The first limits came from a new PMOS line fed through an NMOS copy with about 0.8 V on its
   drain, and in weak inversion they read 15 to 26 nA (gain-up) and 49 to 93 nA (gain-down) over
   the corners. The limits are now the former pump sources themselves, on both sides of each
   path's last mirror, so the ratio holds below the limit.

Gain-down copy high from its drain voltage
   The NMOS copy of the gain-down path had 0.7 V more on its drain than its diode and read 36%
   high, so the two paths no longer cancelled at balance and the band's zero moved by 0.4 mV of
   DDA error. A cascode with its gate on the balance level holds the copy's drain near the
   diode's.

Cascoded mirror and replica clamp on x (attempt, not taken)
   Each track loop got a cascode on the mirror input, its gate from a replica of 160 (peak) or
   40 (valley) surplus-diode units, in place of the level-shift follower, and a PMOS clamp from
   x to VSS whose gate comes from a replica stack, so the clamp takes the mirror excess a few
   nUT above the point where the surplus diode carries about 3 nA. The mirror units became
   1.8 by 0.3 um (4 units), the peak charge ratio 8 for the attack loop's margin at fast cold,
   and valley pair A two units like pair B. On the schematic ``detector_holds`` read the peak
   hold +0.24, +1.48, -0.11 and -1.89 mV at typical, slow, fast cold and fast hot (-20.8,
   -17.6, -19.5 and -2.9 before) and the valley hold -18.2, -0.5, -17.1 and -6.9 mV (-3.4,
   +11.9, -2.0 and +35.7 before), the amplitude at fast hot, 20 mV read -0.80 dB against -1.79,
   and at ss, 1.08 V, 0 C +0.50 dB against +1.84. The lowest track-loop margin was 49.1 deg.
   Drawn and extracted (DRC and LVS clean), detector_offset_sigma read 8.59 mV against the 8 mV
   limit (``signoff run signoff/agc_detector.toml``; 5.71 mV on the schematic against 4.40 for
   the landed loops), so it was not taken. The wider weak-inversion mirror units are the likely
   cause. The valley hold still spreads by 18.7 mV over the corners and follows the supply
   (-23.3 mV at ss, 1.2 V against +0.6 mV at ss, 1.08 V), a static offset that a 5 MHz
   carrier shows as well, because both valley pairs sit at the full amplitude where their gm
   is small. Holding both valley pairs near balance, as the peak loop does, is the next step.

Standing current with a matched sink (attempt, not taken)
   A sink of two 25 nA units on x, eighteen matched units on the peak hold and a replica-biased
   clamp on x were tried on the schematic. The clamp has no gain, and between peaks the mirror
   excess reaches 28 uA, so x still rose about 0.2 V, the surplus diode lost its standing
   current and the matched sink became an extra release. The peak hold read -36.1, -38.4,
   -33.5 and -30.6 mV at typical, slow, fast cold and fast hot (block runs of the
   ``detector_holds`` deck). A common-gate follower on x (+35 to +91 mV with a fixed sink) and
   a gate-sensed copy of the surplus diode driving the clamp (-32.6 to -23.1 mV) did no better.

Closed-loop code step 5 to 18% above the DAC's
   The DAC moves RPK - RVL by two string units a code, 3.51 mV of amplitude, but the loop moved
   3.88 and 3.74 mV a code at typical, 3.86 and 4.14 mV at slow and 3.74 and 3.68 mV at fast
   between codes 1000 and 1100 at 1.2 V, 27 C (``trim`` bench, two samples each, on the trees of
   commits d6fb6f3 and 44220bc). The held level follows the references with a small gain of its
   own, which also varies by die. The tester's constant is now the closed loop's step, 3.76 mV
   (the mean at typical and fast), and the plan's 3% on the LSB holds only for the DAC alone.

TP slope read from two codes (not taken)
   The readings at codes 1000 and 1100 give TP's slope times the loop's code step, not the slope
   alone, and the step varies by about 4%. In the same run, with the step taken as 3.885 mV, the
   slope read that way put the amplitude at code 1000 0.1 and 8.4 mV high at typical and 13.5 and
   15.4 mV high at fast, where the design's slope read it 1.7, 5.0, 3.4 and 6.6 mV high. The
   procedure keeps the design's slope, and ``trim(read, own_slope=True)`` stays for a later DAC.

Trim readings from the supply ramp
   Started from the supply ramp with VC pre-charged, the reading run over-cut to 124 mV at 5 us
   and the gain-up took until 31 us to reach target at typical. The reading and check runs now
   start from the operating point with the supply on. A start about 10% strong still over-cuts,
   so each code is held until VC settles, which took 12 to 30 us in the reading runs.

TP intercept from the quarter-copy subtraction (attempt, not taken)
   Each rectifying node idles where a quarter copy of its own side (xmka, NMOS) and a quarter
   copy of the other side (xmcn, PMOS, through xmga and xmpb) cancel to within the 0.16 uA clamp
   current. Their mismatch leaves about 0.1 uA (estimate), against a 2.3 uA peak quarter current
   at 200 mV, so the rectifier starts conducting at a different amplitude on every die, which is
   TP's intercept spread (8.16 mV sigma over 20 samples). With xmfa, xmka, xmga, xmpa and xmcn
   (and their B copies) at twice the width and twice the length, ``rectifier_levels`` at
   typical read 4.50 mV of intercept sigma over the same 20 samples, but the larger gates slow
   the mirrors at 20 MHz: at nominal TP's gain fell from 1.2336 to 1.0295 V/V and the carrier-on
   ENV from 0.170 to 0.143 V, so VTH over ENV rose from 0.516 to 0.614 (0.49 to 0.77 over the
   samples, against 0.40 to 0.66 on the present rectifier). The runs were made on a scratch copy
   of commit 405b7e1 with only those ten devices changed. It was not taken, since 4.5 mV alone is still above the
   3 mV residual and the comparator's margin shrank. The subtraction needs a topology whose
   idle current does not come from a difference of copies.

TP off read too early at the slow corner
   TP's filter settles with about 0.7 us at ss and wcs resistors, and 5.5 us after the tone went
   off TP still fell 0.2 mV in half a microsecond, which the bench refuses. The tone now stays off
   for 8 us.

Model and its planted fault
---------------------------

The model figures below come from ``signoff sim signoff/funask.toml model`` runs on the trees
that led to commit fd3e669, and the fault figures from the same bench at typical on scratch
copies of commits 5c84a35 and 9e20667 with only the slip applied.

Model turn read from the detector's ramps
   Taking the model's target from the amplitude at which the detector's current turns on its
   upward and downward ramps, averaged, gave 0.276 dB of disagreement at typical and 0.751 dB at
   fast hot, because the ramp reads the turn late by an amount that differs by corner. The
   target now comes from the fixed-gain stage and the drawn detector closing the detector's own
   loop and settling (``benches/model/detector_loop.sp``).

Detector's own loop would not settle
   Started from the operating point, the holds overshot and the loop did not settle, so the
   holds now start at their references. With a steep 150 dB/V stand-in law it rang at fast hot,
   so the block run uses 80 dB/V. Fed at a 0.65 V common mode it read 0.28 dB off at fast hot,
   where the fixed-gain stage's real output sits at 0.739 V, so the block run is driven through
   the real fixed-gain stage.

Model turn at slow with ideal taps
   With ideal resistors for RPK and RVL the slow turn read 191 mV and agree_db 0.37 to 0.42 dB.
   The real trim DAC in the block run moved it to 200 mV and agree_db to 0.077 dB. The records
   bench ``detector_holds`` and the detector bench still use ideal taps and a 0.65 V common mode,
   so their held level differs from the receiver's by about 9 mV at slow.

Transistor runs of the model bench still gaining at 24 us
   At slow and 2 mV, transistor runs started with VC 1.5 dB on the high-gain side were still on
   the slow gain-up at 24 us. They now start 3 dB on that side and settle by 12.5 us.

Planted gain fault too weak or too strong (not taken)
   The VGA's stage 1 loads at half their length left gain_max at 46.006 dB, on the limit, and at a
   tenth of their length (34.5 dB) the model's own run at 2 mV did not settle, so the bench
   exited with an error and signoff read the run as giving no value. The stage 3 loads at half
   length gave 45.33 dB. The fault that was taken puts the fixed-gain stage's degeneration at ten
   times its length, which gives 42.6 dB while every run of the bench settles.

Receiver and benches
--------------------

Loop over-cuts after a 1 dB step (open)
   With the second-cut VGA the slow gain-down of 14 mV/us met a law slope of 150 dB/V, about
   2 dB/us, faster than the holds bleed (1.3 dB/us at 200 mV), and the amplitude fell 1.0 dB
   below target after a 1 dB step at typical. The slow gain-down source went from L = 2 um to
   6 um (about 5 mV/us), which brings it to -0.36 dB at typical (4 um gave -0.57, -0.71 and
   -1.37 dB at typical, slow and fast, and 6 um gives -0.36, -0.57 and -1.14). Doubling the fast release
   (16 units) gave the same figures at all three corners, so the release rate is not what limits
   it. The remaining 0.25 dB of over-cut and the -0.1 to -0.8 dB static error (the holds read high
   at the fast corner) keep ``agc_loop_damping`` open.

Attack bench stepped before the loop settled
   The first attack bench made its 1 dB step at 10 us, while the start-up from maximum gain at
   20 mV still had VC rising (settled near 12 us), so small_low_db measured the start-up as well.
   The steps then came at 14 and 20 us and the zero run at 30 to 34 us.

Attack bench ran only the flattest step
   Stepping from 22 to 224 mV tried the loop only where the gain law is flattest. The bench now
   settles at 2 mV, steps to 20 mV at 9 us (zero run 20 to 24 us), makes the 1 dB step at 16 us,
   and steps to 224 mV at 26 us (zero run 34 to 38 us). Each figure is the worse of its two steps.

Settling read past the 1 dB step
   The first step's settling window ran to the zero run at 20 us and so took in the 1 dB step at
   16 us. A loop sitting a little above target then reads just over 1 dB for a moment after that
   step, and the 20 dB step was charged with it: the CI run at commit d508007 printed 7.13 us at
   typical and 7.93 us at slow, where the 2 to 20 mV step itself had come within 1 dB after 3.47
   and 6.12 us. Each step's window now ends at the next change of the input (the 1 dB step, or the
   zero run for the step to 224 mV). The same folders then read 5.13, 6.13 and 3.53 us at typical,
   slow and fast cold, set by the step to 224 mV at typical and by the first step at slow.

Amplitude read during start-up
   At 15 us the slow corner at 200 mV still had VC rising by 8 mV in 2 us. The amplitude bench now
   runs 20 us and the run fails as a measurement error when the per-cycle mean of VC moves more than
   0.5 mV over the last 2 us, so an unsettled loop can't pass as a figure. With the slower fast
   gain-down the start-up at slow reaches target only near 16 us (200 mV) and was still recovering
   its overshoot at 20 us (1.36 mV over the last 2 us), so the run was 24 us.

Amplitude runs spent on the start-up
   The 32 amplitude runs of 24 us were half of CI's CPU time, and most of each run was the climb
   of VC from the maximum-gain end at the fast rate. The amplitude figures are static, so the
   bench now pre-charges the loop capacitor to a little more gain than any corner settles at
   (0.165, 0.3575 and 0.55 V at 2, 20 and 200 mV), and the loop comes in by itself from that
   side. The power-up from the ramp with no initial condition stays in the pattern and attack
   benches, and the attack post now prints VC, VPK and VVL at 6 us.

   A fixed length did not serve. The slow corner at 2 mV crosses a flat stretch of the law at
   the band's 45 nA gain-down limit (about 4.5 mV/us), and from 0.16 V a 13 us run still moved
   1.51 mV over its last 2 us. With 15 us every corner passed, but 3 of 20 loop_error_sigma
   samples did not: a start 3 dB strong makes the fast path over-cut by up to 1.3 dB (sample 1
   fell to 172 mV at 4 us), and the band's 12 nA gain-up then takes about 10 us to bring it back
   (``signoff sim`` on the extracted core with the proportional band). So the run now pauses
   every half microsecond from 6 us and stops once VC has stayed within 0.2 mV over 2 us, or
   at 24 us. The post's settling check is unchanged and still decides, so a run that has not
   arrived fails as before. The 20 mV runs at typical now stop near 10.5 us and sample 1 at
   22 us, where it reads +10.6 mV.

Integrating track loop read as positive feedback
   Read closed, from the detector's input to its hold, a track loop integrates on the hold
   capacitor and its return ratio sits at -90 degrees at low frequency, exactly on the bound that
   the broken-loop check uses to reject positive feedback. The closed-loop reading takes the
   follower response at low frequency (gain near one, phase near zero) as its proof of negative
   feedback instead.

Tolerance set against a finer run
   Each receiver run spends about 12 s of CPU per simulated microsecond at reltol 1e-4. An earlier
   trial of reltol 1e-3 on the second-cut circuits moved attack.low_db by 0.12 dB, and the
   tolerance was kept then without a finer reference. Against reltol 3e-5 on the design at commit
   0596c53 (typical, ``signoff sim``), reltol 1e-3 reads attack figures within 0.04 dB (low_db
   -0.260 against -0.226, zero_run_high_db 0.813 against 0.816, settle_us 5.18 against 5.08) and
   error_mv at 20 mV 0.12 mV low (3.616 against 3.736), and the pattern at fast hot, 2 mV decodes
   with the same margin (39.758 mV, as at 1e-4). reltol 1e-4 reads low_db -0.297. reltol 3e-4
   read low_db -0.532 and zero_run_low_db -0.013, because the level where the fast gain-down
   stops after the first step moves by 0.3 dB with any small change of the run, so that figure
   carries about 0.3 dB of spread whatever the tolerance. The receiver configuration now runs at
   reltol 1e-3, which cuts the CPU time of a run by 24 to 30% (amplitude 210 against 301 s,
   pattern 558 against 735 s). A 2 ns largest step in place of 1 ns then saved only 5%, because
   the truncation error set the step at that tolerance (next but one note).

Sampled input noise set the pattern run's time step
   The pattern benches drew their 10 nV/rtHz from a 2 ns sample-and-hold source, whose steps are
   breakpoints, so a 32 us run took 80 662 time points against 24 883 for a 24 us amplitude run.
   The noise is now 500 seeded tones, one at a random frequency in each 0.5 MHz bin up to 250 MHz,
   of the same density and rms (158 uV), written by ``funask/noise_tones.py``. At typical and 1 mV
   (reltol 1e-3, commit 756f3f5 with the new source) the pattern decodes with 0 errors in 259 s of
   CPU against 572 s, and its smallest margin is 44.9 mV against 54.3 mV with the sampled source,
   so the tones are the harder case, not the easier one.

Largest time step of the pattern and amplitude benches
   At reltol 1e-3 the step sits on its 1 ns limit (an amplitude run at typical took 4032
   accepted points in 4 us), so the limit and not the truncation error sets the CPU time. With
   a 2 ns limit the pattern at slow, 200 mV decodes with a margin of 56.613 mV against 56.606
   and 0.92590 mA against 0.92599, in 254 s of CPU against 325 s, and at fast hot, 2 mV with
   39.08 mV against 39.76 mV (the CI run at commit 6460707). A 3 ns limit then read within
   0.05 mV of margin and 0.03% of supply current of 2 ns at fast hot and slow, 2 and 200 mV
   (39.03 against 38.98, 40.80 against 40.81, 55.62 against 55.59 and 56.61 against 56.64 mV,
   ``signoff sim`` on the core with the proportional band), in 16% less CPU, so the pattern
   benches then ran with 3 ns. Note that input noise tones above about 80 MHz are not resolved
   at that step. The VGA's bandwidth and the 3 to 5 MHz envelope filter leave them little
   weight, which the unchanged margins bear out.

   The 3 ns limit failed in a CI run of these circuits: the pattern at fast cold, 200 mV stopped
   at 5.2501 us with "Timestep too small" (trouble with node ibias), and the decode row had no
   figure there. A run of the same deck with every node saved showed that the nodes moving most in
   its last steps were the carrier's own, with ibias steady at 0.366 V, so the step control gave
   out, not the circuit. The same deck runs through at 2 and at 2.5 ns, and at 3 ns with 1 pF added
   on the IBIAS pin (margin 59.91 mV, as at 2 ns), which was not taken: it changes every bench and
   was run only here. At 2 ns all 16 pattern runs (1, 2, 20 and 200 mV at the four corners,
   ``signoff sim`` on the same circuits with the limit changed) decode with 0 errors, with margins
   within 0.2 mV of the 3 ns runs of that CI run (46.87 against 47.00 mV at fast cold, 1 mV; 38.98
   against 39.03 mV at fast hot, 2 mV) except typical, 1 mV (49.40 against 51.34 mV, a stretch row
   with 49 mV of margin). The pattern bench is back at 2 ns, at about 40% more CPU than 3 ns. The
   mismatch deck keeps 3 ns, under which all 8 of its samples ran in that CI run.

   The amplitude bench now runs at 2 ns too, to pay for it. Against 1 ns (the same CI run
   against ``signoff sim`` on the same circuits with the limit changed, all 32 runs) error_mv reads 0.3
   to 1.2 mV higher, at most 0.05 dB against the tenth of a margin of 0.13 dB at the corners
   that meet the row; loop_error_sigma reads 3.707 mV against 3.714 mV, and the 32 runs take
   57 CPU minutes against 92. The attack bench keeps 1 ns: at 2 ns small_low_db at typical moved
   from -0.161 to -0.106 dB (``signoff sim`` at commit 8d803f7), more than a tenth of its
   margin, and settle_us at typical sits 0.025 us inside its limit.

Per-cycle amplitude read low between coarse steps
   The per-cycle amplitude joined the simulator's points with straight lines before projecting
   each cycle on sine and cosine, which reads a 20 MHz sine 0.13% low at 1 ns steps and 0.5% low
   at 2 ns. A cubic spline now joins them (error below 0.02% at 2 ns, with a test), and the
   amplitude figures at 1 ns read about 0.26 mV higher than before.

No scalar index in ngspice
   ``inoise_spectrum[0]`` stops ngspice with "indexing a scalar" after a one-point ``.noise``. The
   noise bench reads the scalar directly.

Detector fragments need the whole detector file
   The loop fragments use the track-loop subcircuits inside ``agc_detector.sp``, which signoff
   does not supply unless the deck instantiates ``agc_detector`` itself. The stability deck
   includes the file, so it simulates the schematic until the detector is drawn.

Recharge fragments on the clamp at the fast corner
   With 200 mV of DC input the peak and valley track loops settle above their 20 MHz reading and,
   at the fast corner, onto the clamp, where the loop gain is below one and no phase margin can be
   read. The recharge fragments now hold 150 mV of DC input, which keeps the holds off the clamp
   at all three corners.

Layout
------

Tap tiles abutted
   Neighbouring tap tiles put contacts 0.14 um apart (Cnt.b), and ntap tiles carry nBuLay, which
   needs 1.5 um of space (NBL.b). The ptap tiles are now spaced 0.4 um and the ntap tiles 2.2 um,
   joined by Metal1 over the whole tile.

Via pads on narrow fingers
   Drain via pads on 0.3 um fingers were under the Metal1 area rule (M1.d), and a source pad 0.05 um
   taller than its bar left a 0.17 um notch (M1.b). Pads are 0.32 by 0.30 um, and the bar's run-out
   is as tall as the pad.

Close via pads on one track
   Two pads 0.45 um apart on a Metal4 track left a 0.05 um notch (M4.b). Pads closer than 0.9 um
   are filled between.

Separate wells of the level shifters
   The valley level shifters' own NWells were 0.42 um apart (NW.b). They are now 8 um apart.

Schematic refused by LVS
   LVS refuses the schematic's ideal ``cparasitic`` wire loads, and one MIM can't exceed 8 pF or
   5625 um2. The wire loads left the detector's schematic once it was drawn, and the 9.8 pF loop
   capacitor became two equal halves.

Wiring slowed the track loops
   The first floorplan raised the detector bench's error from 12.0 to 18.3 mV. Tails and follower
   biases under their pairs and trunks placed for the shortest tracks brought it to 15.4 mV; the
   loop margin is about 7 degrees below the schematic's.

Sigma between floorplans
   detector_offset_sigma read 5.6 to 7.4 mV across floorplans of the same circuit, because the
   extraction splits fingers into devices in another order and so changes each device's random
   draw. With the parasitic capacitances removed from the extracted netlist it read 5.40 mV, and
   5.63 mV with them, so the wiring itself adds about 0.2 mV.
