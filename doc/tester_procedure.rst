Tester procedure
================

The AGC loop holds the output amplitude where the detector's peak and valley holds balance
against REFP and REFN, less the difference of the trim DAC's taps RPK and RVL. Offsets in the
detector and the DDA move that amplitude from die to die, so each die is trimmed once at
production test. The tester can't see the output amplitude. It sees TP, a filtered copy of the
rectifier current, and it reads TP with the tone on and with the tone off so that the standing
current drops out. Over the amplitudes near target that difference is a straight line,
TP on - TP off = S (A - A0), where A is the output amplitude in volts differential peak, S the
slope and A0 the intercept.

The procedure reads TP at code 1000, predicts the code from that reading, and then steps to the
code whose reading is nearest the TP level for target, S (200 mV - A0) with the design's S and
A0. The code search is ``funask/trim.py``, which the trim testbench also runs.

Set-up
------

.. list-table::
   :header-rows: 1

   * - Pin or condition
     - Setting
   * - VDD
     - 1.20 V
   * - Temperature
     - 27 C
   * - REFP, REFN
     - 0.800 V and 0.400 V
   * - IBIAS
     - 10 uA into the pin
   * - INP, INN
     - 20 MHz tone of 20 mV differential peak, 0.65 V common mode, 100 ohm a pin
   * - TP
     - the meter, 10 Mohm and at most 10 pF
   * - DATA
     - 100 fF or less
   * - TRIM3 to TRIM0
     - CMOS levels from the tester, 1000 at power-up

Design constants
----------------

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
   * - Amplitude step a code (a higher code gives less amplitude)
     - 3.76 mV
   * - TP slope S
     - 1.43 V/V
   * - TP intercept A0
     - 36.6 mV
   * - TP level for target, S (200 mV - A0)
     - 233.7 mV
   * - Tolerance of the final reading
     - 0.6 of a code step, 3.23 mV of TP

The code step is the closed loop's, read on transistors at 1.2 V and 27 C, the mean of the first
dies at typical and fast (3.68 to 3.88 mV), and the slow dies read 3.86 and 4.14 mV. It is about
7% larger than the DAC's own step of one string unit (3.51 mV),
because the held level follows the references with a small gain of its own. S is the test
point's slope at typical and A0 its intercept's mean over mismatch (records, "TP as the tester
meets it").

Steps
-----

1. Power the die with TRIM at 1000 and the tone off, wait 20 us and read TP off, averaged over at
   least 1 us. TP's filter needs 5.5 us to come within 0.1 mV at the slow corner. TP off does not
   depend on the code, so it is read once.
2. Switch the tone on and wait 100 us. The loop starts at maximum gain and can over-cut once,
   and the slow gain-up takes up to 25 us to recover. Read TP.
3. The predicted code is 8 + round((D - 233.7 mV) / 5.38 mV), where D is TP on less TP off at code
   1000 and 5.38 mV is S times the code step.
4. Set the predicted code, wait 20 us and read TP. While the difference to TP off lies more than
   half a code step (2.69 mV) from 233.7 mV, step one code towards it, wait 20 us and read
   again.
5. The code is the one whose reading lies nearest 233.7 mV. It is reported for the die's TRIM
   pins.

For example, a die reading 388.8 mV at code 1000 and 136.5 mV with the tone off has
D = 252.3 mV. It predicts 8 + round(18.6 / 5.38) = 11, and code 1011 is read to confirm it.

Limits that fail a die
----------------------

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - Every TP reading
     - 0.1 to 0.9 V
   * - TP off against TP on
     - below it at every code
   * - Predicted or stepped code
     - 0000 to 1111, never clipped
   * - Final reading
     - within 3.23 mV of 233.7 mV
   * - TP readings with the tone on
     - at most 6

Test time
---------

A die whose predicted code holds takes one reading with the tone off and two with it on: 20 us
after power-up, 100 us after the tone comes on and 20 us after the code change, about 140 us of
settling with 1 us of averaging a reading. Each further step adds
21 us, and the limit of six readings bounds the procedure at about 230 us before the tester's own
overhead.

Reading the slope on each die
-----------------------------

``trim(read, own_slope=True)`` reads code 1100 as well and takes the die's slope from the step
between the two codes, with the design's intercept. That would remove the slope's mismatch
(1.9% sigma), but the two readings give the slope times the loop's code step, and the code step
itself varies by about 4% over process and mismatch. At a leverage of about 170 mV that costs
more than it saves, so the procedure keeps the design's slope.

Accuracy
--------

The residual after trim is the sum of the code step's quantisation (within half a step,
1.88 mV), the error of TP's slope and intercept against the design's, and the drift of the held
level between 1.2 V, 27 C and the corner's supply and temperature. On the present rectifier TP
reads the amplitude at code 1000 with 3.8 mV sigma of error over mismatch at typical, more than
the 3 mV that the residual is allowed, and the held level drifts by about 27 mV from 27 C to
fast hot. The trim testbench's figures are in the records.
