# funask

funask is a hard-macro ASK intermediate-frequency receiver for IHP SG13G2. It takes a 20 MHz
on-off-keyed carrier of 2 to 200 mV differential peak from the mixer and hands clean 1 Mb/s data to
the controller. An AGC loop holds the amplified carrier at 200 mV differential peak. Its detector
holds the peak and the valley of the differential output, and a differential difference amplifier
(DDA) compares their difference with the 400 mV reference, so the output common mode drops out of
the gain control. A 4-bit trim of the loop offset is part of the macro.

Every block is hand-written SPICE on sg13_lv MOS, rsil and cap_cmim, sized from gm/ID tables that
`funask/gmid.py` extracts from ngspice (`tables/`, generated, do not edit).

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

| Block | File | Function |
|---|---|---|
| bias | `circuits/bias.sp` | one 10 uA line a block, mirrored from IBIAS |
| vga | `circuits/vga.sp` | three NMOS pairs with steered tails, gain in dB linear in VC (VC = 0 is maximum gain) |
| fixed_gain | `circuits/fixed_gain.sp` | degenerated pair, +12 dB set by rsil ratios, CMFB |
| offset_integrator | `circuits/offset_integrator.sp` | degenerated gm-C integrator into the VGA's auxiliary pairs |
| agc_detector | `circuits/agc_detector.sp` | clamped peak and valley holds with two-rate release, DDA, loop capacitor |
| trim_dac | `circuits/trim_dac.sp` | rsil string between REFP and REFN, RPK and RVL taps |
| rectifier | `circuits/rectifier.sp` | full-wave current rectifier, envelope filter, TP level, VTH replica |
| comparator | `circuits/comparator.sp` | hysteresis comparator and DATA buffer |
| funask_rx | `circuits/funask_rx.sp` | the top, with estimated wire loads |

## Results

Every figure below is from the schematic (no layout is drawn yet), in runs of `signoff sim
signoff/funask.toml BENCH --corner CORNER --at vin=VIN --samples 0` at commit 7f4aa0f, one bench at
one corner, and for loop_error_sigma the same amplitude run with its 20 mismatch samples. The
corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 85 C) and fast (ff, 1.32 V, 0 C). The CI
run of `.ci/run` on a clean clone at commit ff54950 (`signoff run` whole, SIGNOFF OPEN, 1566 s
wall time on 8 cores) gave the same figures.

| Row | Figure | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| decode_typical | pattern.bit_errors at 20 mV | 0 | 0 | | | met |
| decode | pattern.bit_errors at 2 mV / 200 mV | 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| decode_1mv (stretch) | pattern.bit_errors at 1 mV | 0 | 0 | 0 | 0 | met |
| amplitude | amplitude.error_db at 2 / 20 / 200 mV | within 1.5 dB | -0.11 / -0.09 / -0.14 | -0.35 / -0.32 / +0.10 | -0.82 / -0.78 / -0.80 | met |
| attack_settle | attack.settle_us | at most 5 | 3.33 | 2.38 | 2.63 | met |
| attack_fast (stretch) | attack.settle_us | at most 2 | 3.33 | 2.38 | 2.63 | unmet |
| attack_undershoot | attack.low_db | at least -1.5 | -0.18 | -0.46 | -0.88 | met |
| zero_run_high | attack.zero_run_high_db | at most 1.0 | 0.38 | 0.06 | -0.34 | met |
| zero_run_low | attack.zero_run_low_db | at least -1.0 | 0.05 | -0.24 | -0.66 | met |
| agc_loop_damping | attack.small_low_db | at least -0.25 | -0.36 | -0.57 | -1.14 | unmet |
| loop_error_sigma | sigma of amplitude.error_mv, 20 samples | at most 8 mV | 11.7 | | | unmet |
| trim_residual | trim.residual_mv | at most 3 mV | | | | not built |
| noise | noise.input_nv at 20 MHz | at most 10 | 6.68 | 7.97 | 6.24 | met |
| supply_current | pattern.idd_ma at 20 mV | at most 1.2 | 1.012 | | | met |
| offset_loop_margin | stability.offset_pm_deg, lowest | at least 45 | 89.8 | 90.0 | 89.8 | met |
| detector_loop_margin | stability.detector_pm_deg, lowest | at least 45 | 62.5 | 68.2 | 55.7 | met |
| cmfb_margin | stability.cmfb_pm_deg, lowest | at least 45 | 91.4 | 91.8 | 91.2 | met |
| model_agreement | model.agree_db | at most 0.5 | | | | not built |

The supply current while receiving at 2 and 200 mV is 0.88 to 0.89 mA at slow and 1.15 mA at
fast (same pattern runs). The noise figure includes the 200 ohm source, 1.8 nV/rtHz. In every
corner the largest contributors are the stage-1 input pair of the VGA (2.8 nV/rtHz a device at
typical, 3.4 at slow) and its PMOS loads (2.8, 3.3 at slow), then the stage-1 dump sinks
(1.4 nV/rtHz). The lowest detector margin is the valley track loop at its attack current (55.7 degrees at
fast). Loaded by the recharge current, the track loops cross over below 3 MHz with margins of 73
to 91 degrees.

The attack bench at typical (held values and output amplitude against time):

![attack](doc/attack_typical.png)

VC, VPK and VVL over the first 6 us from the supply ramp, at 2 mV:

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
with numpy and pytest (matplotlib for the plots), GNU make and `signoff`, the sign-off
command installed on the design machines. signoff runs every bench at the three corners and
judges each figure against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

The main job decodes the pattern at 20 mV, typical corner, and prints the sent and decided bits,
the bit errors and the supply current:

    make pattern

The tests are pytest on the measurement code, then `signoff run signoff/funask.toml` whole. This
is what CI (`.ci/run`) calls:

    make check

The gm/ID tables are remade by `make tables`. `python3 -m funask.plots` draws the attack and
start-up plots from a bench's run folder.

## Repository

| Path | Contents |
|---|---|
| `circuits/` | one leaf block a file, and the top `funask_rx.sp` |
| `benches/` | ngspice decks: pattern, amplitude, attack, noise, stability, the receiver set-up they share (`receiver_ramp.sp`, `receiver_pins.sp`) and the loop fragments in `benches/loops/` |
| `funask/` | gm/ID table generator, measurements (bit decisions, per-cycle amplitude, settling, phase margin), bench post-processing, plots |
| `tables/` | gm/ID, ft, intrinsic gain and FO4 delay tables at the three corners (generated) |
| `tests/` | pytest cases, inputs in `tests/cases/`, the planted fault in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, design failures, plots |
