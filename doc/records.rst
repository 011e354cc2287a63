Records outside CI
==================

These runs use ``records/funask_records.toml``, which adds the crossing corners and the block
benches to the receiver's configuration. CI never runs it. Every figure is from the schematic,
with the drawn detector's extracted netlist where the receiver is simulated.

Crossings
---------

``make crossings`` runs the pattern at 2 and 200 mV and the amplitude at 20 mV at six crossings:
slow and cold (ss, 1.08 V, 0 C), fast and hot at the lowest supply (ff, 1.08 V, 85 C), sf and fs at
1.2 V and 27 C, and slow and fast process with the opposite resistor and capacitor corners. The
figures below come from one ``make crossings JOBS=8`` on the circuits of commit b59fe55 (the DDA
with its proportional band, the extracted core, the pattern at a 3 ns largest step and the
amplitude run pre-charged). The margin is the smallest ENV-against-VTH decision margin of the
pattern. The run before the band (commit 6460707) read the same margins within 0.2 mV and the
amplitudes +1.84, -1.41, +0.51, -0.07, +0.33 and -0.50 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pattern at 2 mV
     - Pattern at 200 mV
     - Amplitude at 20 mV
   * - slow_1p08V_0C
     - 0 bit errors, 67.3 mV
     - 0 bit errors, 71.9 mV
     - +1.91 dB (fails 1.5 dB)
   * - fast_1p08V_85C
     - 0 bit errors, 40.2 mV
     - 0 bit errors, 42.0 mV
     - -1.40 dB
   * - sf_1p20V_27C
     - 0 bit errors, 61.6 mV
     - 0 bit errors, 65.3 mV
     - +0.53 dB
   * - fs_1p20V_27C
     - 0 bit errors, 57.5 mV
     - 0 bit errors, 60.4 mV
     - -0.03 dB
   * - slow_passive_fast_1p08V_85C
     - 0 bit errors, 54.5 mV
     - 0 bit errors, 57.2 mV
     - +0.37 dB
   * - fast_passive_slow_1p32V_0C
     - 0 bit errors, 53.6 mV
     - 0 bit errors, 56.3 mV
     - -0.38 dB

Every pattern decodes. The amplitude at slow and cold sits 49 mV above target, the one crossing
outside the 1.5 dB of the specification, and fast at 1.08 V and 85 C comes within 0.1 dB of it
(-30 mV). Both follow the held level's spread with temperature (failure notes, "Amplitude at the
slow and cold crossing"), and the slow and cold case stands in the pending list.

VGA gain law
------------

``signoff sim records/funask_records.toml vga_law --corner CORNER`` on the landed VGA (unchanged
since commit 7f4aa0f) sweeps VC with the fixed-gain stage as its load and fits a straight line to
the gain in dB from +28 to -12 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Law error (dB)
     - Mean slope (dB/V)
     - Local slope, max over mean and mean over min
     - Gain range (dB)
     - Bandwidth at maximum gain (MHz)
   * - typ_1p20V_27C
     - 3.26
     - 114
     - 1.71, 2.69
     - 37.5 to -29.2
     - 95
   * - slow_1p08V_85C
     - 4.85
     - 100
     - 2.09, 1.95
     - 36.5 to -19.5
     - 84
   * - fast_1p32V_0C
     - 3.47
     - 117
     - 1.74, 3.02
     - 35.6 to -36.8
     - 114
   * - fast_1p32V_85C
     - 1.79
     - 65
     - 1.21, 1.51
     - 34.6 to -21.2
     - 98
   * - slow_1p08V_0C
     - 3.78
     - 141
     - 2.04, 2.86
     - 38.6 to -27.6
     - 92

The plan asks for 1.5 dB and a factor 1.5, so the law is open (the failure notes record four
attempts).

Rectifier test point
--------------------

``signoff sim records/funask_records.toml rectifier_levels`` on the rectifier committed in b6f0d39
(run from a working copy with the same circuit file before that commit). The TP gain is TP with
the carrier on less TP with it off, over the amplitude at the rectifier's pins, at 200 mV (and at
150 and 250 mV where given).

.. list-table::
   :header-rows: 1

   * - Run
     - TP gain (V/V)
     - ENV pole (MHz)
     - VTH over carrier-on ENV
     - Idle ENV over VTH
   * - tt, 1.2 V, 27 C
     - 1.2333 (1.168 at 150 mV, 1.272 at 250 mV)
     -
     -
     -
   * - ss, 1.2 V, 27 C
     - 1.2234
     -
     -
     -
   * - ff, 1.2 V, 27 C
     - 1.2365
     -
     -
     -
   * - typ_1p20V_27C
     - 1.233
     - 3.54
     - 0.517
     - 0.28
   * - slow_1p08V_85C
     - 1.109
     - 2.49
     - 0.508
     - 0.29
   * - fast_1p32V_0C
     - 1.290
     - 4.78
     - 0.511
     - 0.34
   * - fast_1p32V_85C
     - 1.168
     - 3.71
     - 0.473
     - 0.53
   * - typ_1p20V_27C, 20 samples
     - mean 1.159, sigma 0.066 (5.7%)
     -
     - sigma 0.074
     - mean 0.34, sigma 0.16

The process spread meets the plan's 1% at 1.2 V, 27 C; the mismatch sigma and the ENV pole at slow
are open. The pattern with this rectifier and the earlier detector decoded with 0 bit errors at 2
and 200 mV at the four corners.

Off-state leakage
-----------------

``signoff sim records/funask_records.toml leak`` reads the drain current of one 0.5 um wide device
with its gate at its source and its drain at the far rail, in nA:

.. list-table::
   :header-rows: 1

   * - Corner
     - PMOS L 0.13 / 0.5 / 2 um
     - NMOS L 0.13 / 0.5 / 2 um
   * - typ_1p20V_27C
     - 0.026 / 0.0028 / 0.0012
     - 0.011 / 0.110 / 0.115
   * - fast_1p32V_0C
     - 0.10 / 0.0051 / 0.0026
     - 0.025 / 0.19 / 0.17
   * - fast_1p32V_85C
     - 2.48 / 0.205 / 0.066
     - 0.86 / 7.33 / 5.07
   * - slow_1p08V_85C
     - 0.028 / 0.013 / 0.0059
     - 0.011 / 0.25 / 0.30

At fast, 85 C a single short PMOS leaks a tenth of the 25 nA bleed, which is why the charge
arrays on the holds moved to L = 0.5 um.
