* funask amplitude: steady carrier from a supply ramp until the loop has settled, amplitude over the last 1 us
.param vin=0.02
.include $ROOT/circuits/funask_rx.sp

* supply ramp, bias, references, trim at 1000
.include $ROOT/benches/receiver_ramp.sp

* mixer output, 0.65 V common mode, 100 ohm and 1 pF a pin
bsigp sigp 0 v=0.65 + 0.5*{vin}*sin(2*pi*20e6*time)
bsign sign 0 v=0.65 - 0.5*{vin}*sin(2*pi*20e6*time)
rsp sigp inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p

* receiver with its DATA and TP loads
.include $ROOT/benches/receiver_pins.sp

.control
save v(xrx.outp) v(xrx.outn) v(xrx.vc) v(xrx.xdet.vpk) v(xrx.xdet.vvl)
tran 1n 24u 0 1n
wrdata startup.txt v(xrx.vc) v(xrx.xdet.vpk) v(xrx.xdet.vvl)
let vod = v(xrx.outp) - v(xrx.outn)
wrdata amplitude.txt vod
.endc
.end
