* funask pattern: 16-bit pattern after a 12-bit preamble, from a supply ramp
.param vin=0.02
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

* carrier envelope: 2 us idle, 12 bits preamble, then 1011000011010011 at 1 Mb/s, 20 ns edges
venv envelope 0 pwl(0 0 3u 0 3.02u 1 16u 1 16.02u 0 17u 0 17.02u 1 19u 1 19.02u 0 23u 0 23.02u 1
+ 25u 1 25.02u 0 26u 0 26.02u 1 27u 1 27.02u 0 29u 0 29.02u 1 31u 1 31.02u 0)

* mixer output, 0.65 V common mode, 100 ohm and 1 pF a pin
* Input noise is 10 nV/rtHz differential, a seeded 2 ns sample-and-hold of 158 uV rms on one pin.
bsigp sigp 0 v=0.65 + 0.5*{vin}*v(envelope)*sin(2*pi*20e6*time)
bsign sign 0 v=0.65 - 0.5*{vin}*v(envelope)*sin(2*pi*20e6*time)
vnoise sigpn sigp dc 0 trrandom(2 2n 0 158u 0)
rsp sigpn inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p

xrx vdd 0 inp inn refp refn ibias trim3 trim2 trim1 trim0 data tp funask_rx

* pin loads
cdata data 0 100f
rtp tp 0 10meg
ctp tp 0 10p

.control
save v(data) v(envelope) v(vdd) i(vsup)
tran 1n 32u 0 1n
meas tran idd_avg avg i(vsup) from=15u to=31u
let idd_ma = -idd_avg*1000
echo "idd_ma = $&idd_ma"
wrdata pattern.txt v(data) v(envelope) v(vdd)
.endc
.end
