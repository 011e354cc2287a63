* funask detector holds: held level, clamps, fast release and bleed
vsup vdd 0 {vdd}
ibias vdd ib dc 10u
vrefp refp 0 0.8
vrefn refn 0 0.4

* code-1000 tap of the trim string
rtop refp tap 28k
rbottom tap refn 28k
rpkpath tap rpk 2k
rvlpath tap rvl 2k

* 200 mV carrier, then 400 mV against the clamps, then none
* The last point holds the amplitude at zero, because a B-source pwl
* extrapolates its final slope beyond the last point.
bsigp sigp 0 v=0.65 + 0.5*pwl(time, 0, 0.2, 3u, 0.2, 3.01u, 0.4, 5u, 0.4, 5.01u, 0, 7u, 0)*sin(2*pi*20e6*time)
bsign sign 0 v=0.65 - 0.5*pwl(time, 0, 0.2, 3u, 0.2, 3.01u, 0.4, 5u, 0.4, 5.01u, 0, 7u, 0)*sin(2*pi*20e6*time)
rsp sigp inp 8k
rsn sign inn 8k
cp inp 0 60f
cn inn 0 60f

* VC held at mid range
vvc vc 0 0.5
xdet vdd 0 inp inn refp refn rpk rvl ib vc agc_detector

.control
save v(inp) v(inn) v(rpk) v(rvl) v(xdet.vpk) v(xdet.vvl)
tran 1n 7u 0 1n
let vod = v(inp) - v(inn)
let pkheld = v(xdet.vpk) - v(rpk)
let vlheld = v(rvl) - v(xdet.vvl)

* held level against the carrier amplitude at the pins
meas tran amplitude max vod from=2.9u to=3u
meas tran pkmean avg pkheld from=2.9u to=3u
meas tran vlmean avg vlheld from=2.9u to=3u
let peak_error_mv = 1000 * (pkmean - amplitude)
let valley_error_mv = 1000 * (vlmean - amplitude)

* clamps, the highest excursion beyond each reference
meas tran pkclamp max v(xdet.vpk) from=4u to=5u
meas tran vlclamp min v(xdet.vvl) from=4u to=5u
let peak_clamp_mv = 1000 * (pkclamp - 0.8)
let valley_clamp_mv = 1000 * (0.4 - vlclamp)

* fast release from 30 to 20 mV beyond the reference, once the carrier is off
* The valley bleed is read just past REFN, because the shared fast flag stays
* on while the peak hold is still beyond its own 20 mV.
meas tran pkf1 when v(xdet.vpk)=0.83 fall=1 from=5.01u
meas tran pkf2 when v(xdet.vpk)=0.82 fall=1 from=5.01u
meas tran pkb1 when v(xdet.vpk)=0.815 fall=1 from=5.01u
meas tran pkb2 when v(xdet.vpk)=0.805 fall=1 from=5.01u
meas tran vlf1 when v(xdet.vvl)=0.37 rise=1 from=5.01u
meas tran vlf2 when v(xdet.vvl)=0.38 rise=1 from=5.01u
meas tran vlb1 when v(xdet.vvl)=0.405 rise=1 from=5.01u
meas tran vlb2 when v(xdet.vvl)=0.415 rise=1 from=5.01u
let peak_release = 0.01 / (pkf2 - pkf1) / 1e3
let valley_release = 0.01 / (vlf2 - vlf1) / 1e3
let peak_bleed = 0.01 / (pkb2 - pkb1) / 1e3
let valley_bleed = 0.01 / (vlb2 - vlb1) / 1e3
print peak_error_mv valley_error_mv peak_clamp_mv valley_clamp_mv
print peak_release valley_release peak_bleed valley_bleed
.endc
.end
