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
