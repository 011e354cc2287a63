* funask detector: carrier amplitude at the turn from gain-up to gain-down
vsup vdd 0 {vdd}
ibias vdd ib dc 10u
vrefp refp 0 0.8
vrefn refn 0 0.4

* code-1000 taps of the trim string, four 3.5 mV steps above and below its
* middle, about 14 kohm through the switch trees
rpktop refp rpk_tap 26.05k
rpkbottom rpk_tap refn 29.95k
rvltop refp rvl_tap 29.95k
rvlbottom rvl_tap refn 26.05k
rpkpath rpk_tap rpk 2k
rvlpath rvl_tap rvl 2k
crpk rpk 0 10f
crvl rvl 0 10f

* fixed-gain stage output: 0.65 V common mode, about 8 kohm a side
* The amplitude ramps up from 130 to 250 mV differential peak and back
* down, at 24 mV/us, slower than the holds bleed.
bsigp sigp 0 v=0.65 + 0.5*pwl(time, 0, 0.13, 1u, 0.13, 6u, 0.25, 6.3u, 0.25, 11.3u, 0.13)*sin(2*pi*20e6*time)
bsign sign 0 v=0.65 - 0.5*pwl(time, 0, 0.13, 1u, 0.13, 6u, 0.25, 6.3u, 0.25, 11.3u, 0.13)*sin(2*pi*20e6*time)
rsp sigp inp 8k
rsn sign inn 8k

* wire, rectifier and offset integrator inputs
cwp inp 0 30f
cwn inn 0 30f
crecp inp 0 15f
crecn inn 0 15f
cofsp inp 0 15f
cofsn inn 0 15f

* VC held at mid range, its current averaged over 100 ns
vvc vc 0 0.5
xdet vdd 0 inp inn refp refn rpk rvl ib vc agc_detector
bfilt 0 filt i=1e6*i(vvc)
rfilt filt 0 1k
cfilt filt 0 100p

.control
save v(inp) v(inn) v(filt)
tran 1n 11.3u 0 1n
let vod = v(inp) - v(inn)
meas tran tup when v(filt)=0 rise=1 from=1u to=6.2u
meas tran tdown when v(filt)=0 fall=last from=6.3u to=11.3u
let upstart = tup - 50n
let downstart = tdown - 50n
meas tran peakup max vod from=$&upstart to=$&tup
meas tran peakdown max vod from=$&downstart to=$&tdown
let error_mv = 1000 * ((peakup + peakdown) / 2 - 0.2)
let up_mv = 1000 * (peakup - 0.2)
let down_mv = 1000 * (peakdown - 0.2)
print error_mv up_mv down_mv
.endc
.end
