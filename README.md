# funask

funask is a hard-macro ASK intermediate-frequency receiver for IHP SG13G2. It takes a 20 MHz
on-off-keyed carrier of 2 to 200 mV differential peak from the mixer and hands clean 1 Mb/s data to
the controller. An AGC loop holds the amplified carrier at 200 mV differential peak. Its detector
holds the peak and the valley of the differential output, and a differential difference amplifier
(DDA) compares their difference with the 400 mV reference, so the output common mode drops out of
the gain control. A 4-bit trim of the loop offset is part of the macro.

Every block is hand-written SPICE on sg13_lv MOS, rsil and cap_cmim, sized from gm/ID tables that
`funask/gmid.py` extracts from ngspice (`tables/`, generated, do not edit). The AGC detector is
drawn by a gdstk script (`layout/agc_detector.py`), and every receiver bench simulates its
extracted netlist.

## Block diagram

```
 INP/INN ─► vga ─────► fixed_gain ─► OUTP/OUTN ─┬─► rectifier ─► ENV ─► comparator ─► DATA
            (3 pairs)   (+12 dB)                │       │        VTH ─┘
              ▲  ▲                              │       └─► TP
              │  └──── offset_integrator ◄──────┤
              VC ◄──── agc_detector ◄───────────┘
                         ▲     ▲
                REFP/REFN     RPK/RVL ◄── trim_dac ◄── TRIM[3:0]
```

The rectifier also takes REFP and REFN, which set its VTH replica.

| Block | File | Function |
|---|---|---|
| bias | `circuits/bias.sp` | one 10 uA line a block, mirrored from IBIAS |
| vga | `circuits/vga.sp` | three NMOS pairs with steered tails, gain in dB linear in VC (VC = 0 is maximum gain) |
| fixed_gain | `circuits/fixed_gain.sp` | degenerated pair, +12 dB set by rsil ratios, CMFB |
| offset_integrator | `circuits/offset_integrator.sp` | degenerated gm-C integrator into the VGA's auxiliary pairs |
| agc_detector | `circuits/agc_detector.sp`, drawn by `layout/agc_detector.py` | peak and valley track loops with equal tails, clamped holds with two-rate release, DDA with a proportional band around balance and a fast path, loop capacitor |
| trim_dac | `circuits/trim_dac.sp` | rsil string between REFP and REFN, RPK and RVL taps; code 1000 sits four steps off the middle to cancel the typical loop error |
| rectifier | `circuits/rectifier.sp` | AC-coupled full-wave current rectifier with class AB clamps, envelope filter, TP level, VTH replica driven from REFP and REFN |
| comparator | `circuits/comparator.sp` | hysteresis comparator and DATA buffer |
| funask_rx | `circuits/funask_rx.sp` | the top, with estimated wire loads |

The detector core, 126 MOS and four MIM capacitors on 51,669 um2, has its track-loop pairs, DDA
pairs and track mirrors in ABBA groups with dummies, the proportional band's mirror ratios as unit
devices around their copies, the two hold capacitors side by side, a ptap ring on VSS around each
NMOS row and ntap strips in each NWell. The picture is made by
`python3 layout/agc_detector.py plot` from the built GDS:

![drawn detector core](doc/agc_detector_layout.png)

## Results

Every figure below is from the CI run of `.ci/run` on a clean clone at commit 1180716 (`signoff
run` whole on both configurations; 3452 s wall time and 391.5 CPU minutes on 8 cores). The
receiver's blocks are schematic except the AGC detector, which is its extracted layout in every
receiver bench. The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C), fast cold
(ff, 1.32 V, 0 C) and fast hot (ff, 1.32 V, 85 C). A blank cell is a corner the row does not
run; a dash is a run whose figure could not be read, and its reason is in the pending list.

| Row | Figure | Limit | Typical | Slow | Fast cold | Fast hot | Status |
|---|---|---|---|---|---|---|---|
| decode_typical | pattern.bit_errors at 20 mV | 0 | 0 | | | | met |
| decode | pattern.bit_errors at 2 / 200 mV | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| decode_1mv (stretch) | pattern.bit_errors at 1 mV | 0 | 0 | 0 | 0 | 0 | met |
| decode_mismatch (own row) | pattern_mismatch.bit_errors at 2 mV, 8 samples | 0 | 0 in all 8 (margin 36.0 to 61.1 mV) | | | | met |
| amplitude | amplitude.error_db at 2 / 20 / 200 mV | within 1.5 dB | +0.18 / +0.20 / +0.19 | +0.00 / +0.09 / +0.00 | -0.11 / -0.07 / -0.10 | -1.72 / -1.70 / -1.72 | unmet |
| attack_settle | attack.settle_us | at most 5 | 4.98 | 6.58 | 3.78 | - | unmet |
| attack_undershoot | attack.low_db | at least -1.5 | -0.20 | -0.28 | -1.10 | -1.83 | unmet |
| zero_run_high | attack.zero_run_high_db | at most 1.0 | 0.73 | 0.12 | 0.93 | -0.92 | met |
| zero_run_low | attack.zero_run_low_db | at least -1.0 | +0.24 | -0.05 | -0.30 | -1.25 | unmet |
| agc_loop_damping | attack.small_low_db | at least -0.25 | +0.03 | -0.28 | -0.35 | -1.83 | unmet |
| loop_error_sigma | sigma of amplitude.error_mv, 20 samples | at most 8 mV | 3.71 | | | | met |
| detector_offset_sigma (drawn core) | sigma of detector.error_mv, 20 samples, extracted | at most 8 mV | 4.36 | | | | met |
| trim_residual | trim.residual_mv, signed, 8 samples | at most 3 mV | -10.95 to +1.90 | -19.1 to -25.3 on 5 dies, 3 dies - | -6.66 to +2.51 | -28.5 to -40.4 | unmet |
| noise | noise.input_nv at 20 MHz | at most 10 | 6.70 | 7.98 | 6.28 | 8.33 | met |
| supply_current | pattern.idd_ma at 20 mV | at most 1.2 | 1.05 | | | | met |
| offset_loop_margin | stability.offset_pm_deg, lowest | at least 45 | 89.8 | 90.0 | 89.8 | 90.0 | met |
| detector_loop_margin | stability.detector_pm_deg, lowest | at least 45 | 52.5 | 65.1 | 47.0 | 50.8 | met |
| cmfb_margin | stability.cmfb_pm_deg, lowest | at least 45 | 51.1 | 54.5 | 49.9 | 50.9 | met |
| cmfb_fixed_margin (own row) | stability.cmfb_fixed_pm_deg, fixed-gain CMFB by double injection, both VC ends, lowest | at least 45 | 51.1 | 54.5 | 49.9 | 50.9 | met |
| model_agreement | model.agree_db | at most 0.5 | 0.051 | 0.077 | 0.056 | 0.070 | met |
| gain_max (own row) | model.gain_max_db, VGA and fixed-gain stage | at least 46 dB | 49.79 | | | | met |
| gain_min (own row) | model.gain_min_db, VGA and fixed-gain stage | at most -6 dB | -16.88 | | | | met |

The drawn core passes its own configuration (SIGNOFF PASS): zero DRC errors, an LVS match,
detector_offset_sigma met on the extracted layout and the planted layout fault caught by LVS. The
receiver configuration ended SIGNOFF OPEN, with the items of the pending list open, and both its
planted circuit faults are caught: the hold capacitor at the kit's default size by
detector_loop_margin, and the fixed-gain stage's degeneration resistor at ten times its length by
gain_max, a figure of the model's block run. The DDA's proportional band took the dither out
of VC, so every amplitude run and every mismatch sample settles. The fast hot corner is where most
loop rows fail: its holds read high, so the loop settles 1.7 dB low before any step. The attack at
slow settles late because the fast gain-down hands over well above 1 dB there (doc/failures.rst).
The trim bench trims every die at 1.2 V and 27 C on its own process and then reads it at the
corner. Its residual comes from the held level's drift between 1.2 V, 27 C and the corner (-27 to
-32 mV at fast hot, -16 to -19 mV at slow) and from TP's intercept spread over mismatch, which
places the code up to 11 mV off at 1.2 V and 27 C. At slow, two dies need a code beyond 1111 and a
third did not settle in its reading run, so signoff reads the row as not measured.
The noise figure includes the 200 ohm source, 1.8 nV/rtHz.

CI's CPU total, 391.5 minutes, is over the 200 that a 2-core machine allows (pending). The trim
bench's ngspice runs take 160.1 CPU minutes of it and the model bench's 24.9. Summed from each
other run's wall time (one thread a run), the 13 pattern runs at a 2 ns largest step take 67
minutes, the 32 amplitude runs 53, the 4 attack runs 32, the 8 mismatch pattern runs 17 and the 4
stability runs 4. Every bench but stability has the deck that it had at commit 405b7e1, whose CI
run took 281.7 CPU minutes, and each took about 1.3 times as long in this run. We have not traced
why. The receiver configuration runs at reltol 1e-3 and its pattern noise is a sum of seeded
tones, both checked against finer runs in the failure notes, which also give the checks of each
largest time step.

VC, VPK and VVL at 6 us from the supply ramp, from the attack runs (which start at 2 mV) of the
same CI run:

| Corner | VC | VPK | VVL |
|---|---|---|---|
| typical | 0.187 V | 0.809 V | 0.373 V |
| slow | 0.168 V | 0.822 V | 0.362 V |
| fast cold | 0.169 V | 0.790 V | 0.389 V |
| fast hot | 0.221 V | 0.803 V | 0.363 V |

The attack bench at typical (output amplitude, and the held values with VC, against time), drawn by
`make plots` from a `signoff sim` attack run at typical on the tree of commit 8a13861, whose circuits
and attack deck are those of 405b7e1 (it read the same attack figures as the CI run, 4.98 us to
settle). After
each 20 dB step the valley hold saw-tooths for about 3 us before the loop settles. The held level
and the clamps are open (pending held_level):

![attack](doc/attack_typical.png)

VC, VPK and VVL over the first 6 us from the supply ramp, at 2 mV, from the same run:

![start-up](doc/startup_2mv.png)

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | common mode 0.60 to 0.70 V, DC coupled |
| REFP, REFN | in | 0.80 V and 0.40 V, load below 10 uA |
| IBIAS | in | 10 uA into the pin |
| TRIM3..TRIM0 | in | CMOS, static, offset binary (1000 is no correction) |
| DATA | out | CMOS, high while the carrier is on, 100 fF load |
| TP | out | filtered rectifier level for the tester, 10 Mohm and 10 pF load |

## Set-up

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with its venv module, the klayout Python module in `$PYTHON_EXE` for the kit's device PCells,
OpenVAF for the Verilog-A model, GNU make and `signoff`, the sign-off command installed on the
design machines. The Makefile makes its
own Python environment (`$TMPDIR/funask-venv`, or `VENV=...`) with numpy, scipy, pytest, gdstk and
matplotlib on first use, and builds the detector core before any receiver run. signoff runs every
bench at the four corners of the locked limits and judges each figure against the specification's
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is listed in `signoff/pending`.

The main job decodes the pattern at 20 mV, typical corner, and prints the sent and decided bits,
the bit errors and the supply current:

    make pattern

The tests are pytest on the measurement code, then `make layout` builds the detector core into
`build/layout/`, and `signoff run` runs each configuration in `signoff/` whole: `funask.toml` for
the receiver and `agc_detector.toml` (kind analog) for the drawn core, with its DRC, LVS and the
row detector_offset_sigma. This is what CI (`.ci/run`) calls:

    make check

The production tester's trim procedure is `doc/tester_procedure.rst`, and its code search is
`funask/trim.py`, which the trim bench runs on each die. The gm/ID tables are remade by
`make tables`. The datasheet is `doc/datasheet.rst`. `make plots`
runs the benches behind its curves into `build/plots/` and draws them into `doc/` with
`funask/plots.py`, and `make characteristics` remakes its table of characteristics
(`doc/characteristics.rst`) from the `spec/values.csv` of a whole `signoff run` of the receiver.
Block sweeps and the crossings of the specification's ranges are in `records/funask_records.toml`,
which CI never runs. One bench at one corner runs as

    signoff sim records/funask_records.toml vga_law --corner slow_1p08V_85C

and `make crossings` runs the pattern at 2 and 200 mV and the amplitude at 20 mV at every crossing.
`make model` compiles the Verilog-A model of the receiver (`make check` does so before signoff
runs), and `make model-records` runs its records at the typical corner (doc/records.rst).

## Repository

| Path | Contents |
|---|---|
| `circuits/` | one leaf block a file, and the top `funask_rx.sp` |
| `layout/` | the detector core's drawing script and its small drawing kit (`kit.py`) |
| `benches/` | ngspice decks: pattern, pattern over mismatch, amplitude, attack, noise, stability, detector, the receiver set-up they share (`receiver_ramp.sp`, `receiver_pins.sp`, `pattern_source.sp`), the loop fragments in `benches/loops/`, the trim bench's decks in `benches/trim/`, the model's block runs in `benches/model/`, and the block benches of the records configuration |
| `models/` | the Verilog-A model of the receiver, whose parameters come from the block runs in `benches/model/` (`funask/model.py`) |
| `records/` | the records configuration: crossing corners and block benches, outside CI |
| `funask/` | gm/ID table generator, measurements (bit decisions, per-cycle amplitude, settling, phase margin), bench post-processing, the model's parameters and bench, the trim procedure and its bench, the datasheet table, plots |
| `tables/` | gm/ID, ft, intrinsic gain and FO4 delay tables at the three corners (generated) |
| `tests/` | pytest cases, inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, both configurations and the pending list |
| `doc/` | datasheet and its characteristics table, tester procedure, records, design review, design failures, plots |
