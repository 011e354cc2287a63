Design failures
===============

Each failure met while building the receiver, with its cause and the fix that went in. A failure
that is still open says so, and its row stands in ``signoff/pending``.

Block figures in these notes come from block testbenches run in plain ngspice while each block was
designed, at the corner named (those decks are not in the repository). Receiver figures come from
``signoff sim`` runs of the benches named, on the schematic.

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
   bends the law. The local slope runs from 36 dB/V near maximum gain to about 180 dB/V near
   VC = 0.45 V, and the law deviates 4.9 to 6.7 dB from a straight line. An attenuator ladder in
   front of interpolated stage-1 taps would give a straight law with the same linearity, and is
   the next step.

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

Amplitude read during start-up
   At 15 us the slow corner at 200 mV still had VC rising by 8 mV in 2 us. The amplitude bench now
   runs 20 us and the run fails as a measurement error when the per-cycle mean of VC moves more than
   0.5 mV over the last 2 us, so an unsettled loop can't pass as a figure.

Integrating track loop read as positive feedback
   Read closed, from the detector's input to its hold, a track loop integrates on the hold
   capacitor and its return ratio sits at -90 degrees at low frequency, exactly on the bound that
   the broken-loop check uses to reject positive feedback. The closed-loop reading takes the
   follower response at low frequency (gain near one, phase near zero) as its proof of negative
   feedback instead.

Looser tolerance for CI time (not taken)
   Each receiver run spends about 11 s of CPU per simulated microsecond at reltol 1e-4. reltol 1e-3
   cut the attack run from 264 to 209 s and the amplitude run from 221 to 139 s at typical, but it
   moved attack.low_db from -0.874 to -0.753 dB, a fifth of that row's 0.63 dB margin, so the
   tolerance stays. A 2 ns largest step in place of 1 ns saved only 5% on the amplitude run
   (0.14 mV of error_mv), because the step is set by the truncation error, not by the limit.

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
