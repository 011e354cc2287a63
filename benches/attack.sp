* funask attack: settled at 2 mV, two 20 dB steps with a four-bit zero run after each, and a 1 dB step between
.include $ROOT/circuits/funask_rx.sp

* supply ramp, bias, references, trim at 1000
.include $ROOT/benches/receiver_ramp.sp

* carrier amplitude in V differential peak
* 2 mV, 20 mV at 9 us, off 20 to 24 us, +1 dB at 16 us, 20 dB more at 26 us, off 34 to 38 us
vamp amplitude 0 pwl(0 0.002 9u 0.002 9.02u 0.02 16u 0.02 16.02u 0.02244
+ 20u 0.02244 20.02u 0 24u 0 24.02u 0.02244 26u 0.02244 26.02u 0.2244
+ 34u 0.2244 34.02u 0 38u 0 38.02u 0.2244)

* mixer output, 0.65 V common mode, 100 ohm and 1 pF a pin
bsigp sigp 0 v=0.65 + 0.5*v(amplitude)*sin(2*pi*20e6*time)
bsign sign 0 v=0.65 - 0.5*v(amplitude)*sin(2*pi*20e6*time)
rsp sigp inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p

* receiver with its DATA and TP loads
.include $ROOT/benches/receiver_pins.sp

.control
save v(xrx.outp) v(xrx.outn) v(xrx.vc) v(xrx.xdet.vpk) v(xrx.xdet.vvl)
tran 1n 39.1u 0 1n
wrdata holds.txt v(xrx.vc) v(xrx.xdet.vpk) v(xrx.xdet.vvl)
let vod = v(xrx.outp) - v(xrx.outn)
wrdata attack.txt vod
.endc
.end
