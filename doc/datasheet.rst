funask receiver datasheet
=========================

funask is a hard-macro ASK intermediate-frequency receiver for IHP SG13G2. It takes a 20 MHz
on-off-keyed carrier of 2 to 200 mV differential peak from the mixer and hands 1 Mb/s CMOS data to
the controller. An AGC loop holds the amplified carrier at 200 mV differential peak across that
40 dB input range, so the data comparator sees the same envelope whatever the input level. The
loop's detector holds both the peak and the valley of the differential output, and a differential
difference amplifier (DDA) compares their difference with a 400 mV reference, so the output common
mode does not enter the gain control. The loop offset has a 4-bit production trim, which the tester
sets by reading a test pin. The macro runs from one supply of 1.08 to 1.32 V over 0 to 85 C and draws
about 1.05 mA. The 10 uA bias current and the 0.8 V and 0.4 V references come from outside.

Block diagram
-------------

::

    INP/INN ─► VGA ───────► fixed gain ─► OUTP/OUTN ─┬─► rectifier ─► ENV ─► comparator ─► DATA
    (200 ohm,  (3 pairs,     (+12 dB)                │       │        VTH ─┘
     1 pF)     -18..+34 dB)                          │       └─► TP
                ▲   ▲                                │
                │   └──── offset integrator ◄────────┤
                VC ◄───── AGC detector (peak, ◄──────┘
                          valley, DDA)
                            ▲          ▲
                    REFP/REFN    RPK/RVL ◄── trim DAC ◄── TRIM3..TRIM0

The VGA's gain in dB falls with the control voltage VC, which the AGC detector drives. The detector
holds the peak of the output above the trim DAC's tap RPK and the valley below RVL, and the DDA
moves VC until the held amplitude equals half of 400 mV less the tap difference. The offset
integrator senses the output and feeds back into the first two VGA stages, which cancels the DC
offset of all four gain stages. The rectifier's RC-filtered envelope ENV is compared with VTH, which a
replica in the rectifier sets from REFP and REFN at half the envelope of a carrier at target, and a
mirrored copy of the rectified current sets the level at TP. OUTP and OUTN are internal nodes.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 13 10 25 22 30

   * - Pin
     - Direction
     - Level
     - Load
     - Purpose
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - about 1.05 mA at typical
     - the macro's only supply
   * - VSS
     - supply
     - 0 V
     -
     - ground and substrate
   * - INP, INN
     - input
     - common mode 0.60 to 0.70 V, 2 to 200 mV differential peak at 20 MHz
     - driven from 200 ohm differential, 1 pF a pin to VSS in the testbenches
     - IF input from the mixer, DC coupled
   * - REFP
     - input
     - 0.80 V
     - draws less than 10 uA
     - upper reference for the detector, trim DAC and VTH replica
   * - REFN
     - input
     - 0.40 V
     - sinks less than 10 uA
     - lower reference, 400 mV below REFP
   * - IBIAS
     - input
     - 10 uA into the pin
     -
     - bias current, mirrored to every block
   * - TRIM3..TRIM0
     - input
     - CMOS, static
     - gates only
     - loop offset trim, offset binary with TRIM3 the most significant bit, 1000 as shipped
   * - DATA
     - output
     - CMOS, 0 V to VDD
     - 100 fF
     - recovered data, high while the carrier is on, low from the time the supply passes half its
       level until a carrier arrives
   * - TP
     - output
     - 0.1 to 0.9 V
     - 10 Mohm and 10 pF
     - filtered rectifier level for the tester

Operating conditions
--------------------

Every characteristic holds at four corners of process, supply and temperature. The resistor,
capacitor and bipolar models follow the MOS corner as listed.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typ_1p20V_27C
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_1p08V_85C
     - ss
     - 1.08 V
     - 85 C
     - worst case (wcs)
   * - fast_1p32V_0C
     - ff
     - 1.32 V
     - 0 C
     - best case (bcs)
   * - fast_1p32V_85C
     - ff
     - 1.32 V
     - 85 C
     - best case (bcs)

The input is driven through 100 ohm a pin with 1 pF a pin to VSS, DATA is loaded with 100 fF and
TP with 10 Mohm and 10 pF. Every testbench starts from a 1 us supply ramp with no initial
conditions.

Electrical characteristics
--------------------------

The table is made by ``funask/datasheet.py`` from the ``spec/values.csv`` files of the runs
listed under it, and ``make characteristics`` remakes it from a whole ``signoff run`` of the
receiver configuration. Every figure is on transistors, with the blocks as schematics with
estimated wire loads and the AGC detector as its extracted layout. Min and Max are the least and
greatest figure over the row's corners, with the corner that gave each, and Typ is the figure at
the typical corner. Where a bench prints one figure a loop (the phase margins), Typ is the worst
of them and Min and Max span them all. For a row over mismatch samples, Typ is the sigma over the
samples, or the worst sample where every sample must hold. Status gives the row's status in the
pending list, if it stands there, and names any corner without a figure.

The table below comes from the clean-clone CI run of ``.ci/run`` at commit 1180716, which ran
``signoff run`` whole on the receiver configuration. The mismatch rows use signoff's fixed-seed
samples.

.. include:: characteristics.rst

A corner without a figure either was not run or printed none. At fast hot the attack bench
prints no settling time, because the output never comes within 1 dB of target there, and signoff
then leaves the whole settling row out of ``spec/values.csv``. The settling times at typical (4.98 us), slow
(6.58 us) and fast cold (3.78 us) are therefore only in the table of rows not met below. The trim
row has no figure for the same reason, because two slow dies need a code beyond 1111 and a third
did not settle in its reading run.

The specification sets the 1.2 mA supply current limit at typical only, where the pattern at 20 mV
draws 1.05 mA. The pattern runs at 2 and 200 mV draw 0.92 to 0.93 mA at slow and 1.191 to 1.199 mA
at both fast corners (same CI run).

Rows not met
~~~~~~~~~~~~

These rows stand open in the pending list. The figures are from the CI run of the table.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Row
     - Figure
     - Limit
   * - amplitude
     - -1.72, -1.70 and -1.72 dB at fast hot at 2, 20 and 200 mV, where the detector holds
       read high. The other corners are within 0.21 dB.
     - within 1.5 dB
   * - attack_settle
     - 6.58 us at slow (the step from 2 to 20 mV), and no settling at fast hot, where the loop sits
       1.7 dB low before the step
     - at most 5 us
   * - attack_undershoot
     - -1.83 dB at fast hot
     - at least -1.5 dB
   * - zero_run_low
     - -1.25 dB at fast hot
     - at least -1.0 dB
   * - agc_loop_damping
     - -0.28 dB at slow, -0.35 dB at fast cold and -1.83 dB at fast hot
     - at least -0.25 dB
   * - trim_residual
     - Over 8 dies a corner: -10.95 to +1.90 mV at typical (3 of 8 within 3 mV), -6.66 to
       +2.51 mV at fast cold (4 of 8), -28.5 to -40.4 mV at fast hot, and -19.1 to -25.3 mV on 5
       dies at slow, where two dies need code 16 and one did not settle in its reading run
     - at most 3 mV

The Verilog-A model meets model_agreement at every corner (0.051 to 0.077 dB, model bench,
same run). Three causes lie behind the rows above. At fast hot the detector holds read high, so the loop settles
about 1.7 dB below target before any step, and every later figure there starts from that deficit.
At slow the fast gain-down path hands over well above target on a flat stretch of the gain law,
so the step from 2 to 20 mV takes 6.58 us. The trim residual is set by the held level's drift
from 1.2 V and 27 C (-27 to -32 mV at fast hot, -16 to -19 mV at slow) and by TP's intercept
spread over mismatch, which misplaces the code at 1.2 V and 27 C by up to 11 mV. The stretch row for attack settling within 2 us is
missed at every corner (3.78 to 6.58 us) and gates nothing.

The drawn core
~~~~~~~~~~~~~~

The AGC detector alone, as its extracted layout, has its own row detector_offset_sigma, the loop
amplitude error from detector and DDA offset over 20 mismatch samples at typical. The CI run at
commit 405b7e1 read 4.36 mV sigma against the specification's 8 mV, with zero DRC errors and an
LVS match (its configuration ended SIGNOFF PASS).

Trim and tester procedure
-------------------------

The trim moves the loop's amplitude by shifting RPK and RVL apart. Raising the code by one lowers
the output amplitude by 3.5 mV, from +28 mV at 0000 to -24.5 mV at 1111 against code 1000. Code
1000 already cancels the typical systematic error of the detector (its droop and recharge deficit
read the amplitude low), so an untrimmed part sits near target at typical. The step is a count of
identical rsil units in the trim DAC, so it does not move with the resistor corner.

The tester trims each die at 1.2 V and 27 C as follows:

#. Power the die with TRIM at 1000 and the tone off, and read TP off.
#. Apply a 20 mV differential peak tone at 20 MHz, let the loop settle, and read TP on. The
   difference of the two readings is the die's TP level, which does not include the rectifier's
   standing current.
#. Predict the code from that level with the design's TP slope (1.43 V/V), intercept (36.6 mV)
   and closed-loop code step (3.76 mV), set it, and read TP again. The code whose reading lies
   nearest the TP level for target (233.7 mV) is kept, so about three readings are normal.

The tester procedure has the full sequence, its limits and its test time. Reading TP's slope on
each die from two codes was tried and dropped, because two codes give the slope times the closed
loop's code step, and that step varies by about 4% over process and mismatch. The residual after
a trim set at 1.2 V and 27 C must stay within the specification's 3 mV at every corner. The trim
bench reads far more at present (row trim_residual, in the rows not met), mostly from the held
level's drift with temperature and from TP's intercept spread over mismatch.

.. figure:: tp_level.png

   TP with the carrier on less TP with it off, against the carrier amplitude at the rectifier's
   inputs. Records bench ``rectifier_levels`` at the typical corner, four runs at amp = 30, 80,
   160 and 240 mV, each stepping the carrier through 0.75, 1 and 1.25 times amp, on the tree of
   commit 8a13861.

At the 200 mV target TP reads 248 mV above its carrier-off level at typical, and near target it
rises 1.43 mV for each mV of amplitude. The tangent there crosses zero at about 28 mV of amplitude
at nominal. Over 20 mismatch samples at typical the slope spreads by 1.9% sigma and the intercept
by 8.2 mV sigma (records, "TP as the tester meets it"), so the intercept, not the slope, limits
how well TP places a die (pending list, tp_gain).

Typical curves
--------------

.. figure:: gain_law.png

   Gain of the VGA and the fixed-gain stage at 20 MHz against VC, from the source (100 ohm and
   1 pF a pin) to OUTP and OUTN. Records bench ``vga_law`` at the four corners, on the tree of
   commit 8a13861. The dotted lines are the gains that bring 2, 20 and 200 mV inputs to the target.

VC = 0 is maximum gain, about 50 dB at typical, and every corner reaches the 40 dB that a 2 mV
input needs. The law is not yet straight in dB (1.79 to 4.85 dB off a straight line, pending list,
vga_law), so the loop gain, and with it the attack time, changes along VC.

.. figure:: attack_typical.png

   Attack bench at the typical corner, on the tree of commit 8a13861. Top: the output amplitude of
   each carrier cycle against the 200 mV target. Bottom: the held peak VPK, the held valley VVL and
   VC. The input steps from 2 to 20 mV at 9 us, rises 1 dB at 16 us, is off for four bits from
   20 to 24 us, steps to 200 mV at 26 us and is off again from 34 to 38 us.

In this run both 20 dB steps settle within 1 dB in 3.47 and 4.98 us, the amplitude never falls
more than 0.20 dB below target, and the bit after each zero run lies 0.24 to 0.73 dB above target.
After each step the valley hold saw-tooths for about 3 us before the loop settles. The held level
and the clamps are still open (pending list, held_level).

.. figure:: startup_2mv.png

   VPK, VVL and VC over the first 6 us from the supply ramp at 2 mV, from the same attack run
   (typical corner, tree of commit 8a13861).

VC starts at the maximum-gain end and the peak hold starts from VSS, so the loop reads every start
as too weak, and the gain comes down to its setting in about 4 us.

.. figure:: pattern_typical.png

   Pattern bench at the typical corner, 2 mV (left) and 200 mV (right), on the tree of commit
   8a13861. Top: the carrier envelope at the input, the 12-bit preamble from 3 us and then
   1011000011010011 from 15 us. Middle: ENV and VTH. Bottom: DATA.

Both runs decode the pattern with 0 bit errors, and the smallest distance of ENV from VTH in the
middle half of a bit is 59.6 mV at 2 mV and 62.9 mV at 200 mV. At 200 mV the envelope sits high
until the loop has cut the gain, which the preamble covers.

.. figure:: noise.png

   Input-referred noise density at maximum gain with no carrier, by ``.noise`` on the noise bench
   at the four corners, on the tree of commit ef03e8d. The dotted lines mark 20 MHz and the
   10 nV/rtHz limit.

At 20 MHz the input-referred noise is 6.70 nV/rtHz at typical, 7.98 at slow, 6.28 at fast cold
and 8.33 at fast hot, and this includes the 1.8 nV/rtHz of the 200 ohm source. From 10 to 200 MHz
the density stays within 0.4 nV/rtHz of its 20 MHz value at every corner. It rises below a few MHz
and above 300 MHz.

.. figure:: agc_detector_layout.png

   The drawn AGC detector core, 126 MOS and four MIM capacitors on 51,669 um2, plotted by
   ``layout/agc_detector.py plot`` from the GDS built on the tree of commit 8a13861.

The track-loop pairs, the DDA pairs and the track mirrors are placed in common-centroid groups
with dummies, and the two hold capacitors sit side by side. Every receiver bench simulates this
core's extracted netlist.
