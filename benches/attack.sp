* funask attack: settled at 20 mV, a 1 dB step, a 20 dB step, then a four-bit zero run
.include $ROOT/circuits/funask_rx.sp

* supply ramp, bias, references, trim at 1000
.include $ROOT/benches/receiver_ramp.sp

* carrier amplitude in V differential peak: 20 mV, +1 dB at 14 us, +20 dB at 20 us, off 30 to 34 us
vamp amplitude 0 pwl(0 0.02 14u 0.02 14.02u 0.02244 20u 0.02244 20.02u 0.2244
+ 30u 0.2244 30.02u 0 34u 0 34.02u 0.2244)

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
tran 1n 35.1u 0 1n
wrdata holds.txt v(xrx.vc) v(xrx.xdet.vpk) v(xrx.xdet.vvl)
let vod = v(xrx.outp) - v(xrx.outn)
wrdata attack.txt vod
.endc
.end
