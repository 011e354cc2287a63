* funask attack: settled at 20 mV, a 1 dB step, a 20 dB step, then a four-bit zero run
.include $ROOT/circuits/funask_rx.sp

* supply, bias and references, ramped together
vsup vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 10u)
vrefp refp 0 pwl(0 0 1u 0.8)
vrefn refn 0 pwl(0 0 1u 0.4)

* trim at no correction
vt3 trim3 0 pwl(0 0 1u {vdd})
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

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

xrx vdd 0 inp inn refp refn ibias trim3 trim2 trim1 trim0 data tp funask_rx

* pin loads
cdata data 0 100f
rtp tp 0 10meg
ctp tp 0 10p

.control
save v(xrx.outp) v(xrx.outn) v(xrx.vc) v(xrx.xdet.vpk) v(xrx.xdet.vvl)
tran 1n 35.1u 0 1n
wrdata holds.txt v(xrx.vc) v(xrx.xdet.vpk) v(xrx.xdet.vvl)
let vod = v(xrx.outp) - v(xrx.outn)
wrdata attack.txt vod
.endc
.end
