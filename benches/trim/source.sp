* mixer output at 0.65 V common mode, 100 ohm and 1 pF a pin, carrier amplitude from v(amplitude)
bsigp sigp 0 v=0.65 + 0.5*v(amplitude)*sin(2*pi*20e6*time)
bsign sign 0 v=0.65 - 0.5*v(amplitude)*sin(2*pi*20e6*time)
rsp sigp inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p

* supply, bias and references
* The die has been powered for a while when the tester reads it, so the run starts from the
* operating point with VC held near its settled value. From a supply ramp the loop over-cut to
* about 125 mV at typical, and the gain-up took 25 us to bring it back.
vsup vdd 0 {vdd}
ibias vdd ibias 10u
vrefp refp 0 0.8
vrefn refn 0 0.4
