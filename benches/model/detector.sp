* model block run: agc_detector loop current on a slow amplitude ramp, clamps, release and bleed
vsup vdd 0 {vdd}

* bias through the receiver's own mirror
ibias vdd ibias dc 10u
xbias vdd 0 ibias ibvga ibfg ibofs ib ibrec ibcmp bias
vrefp refp 0 0.8
vrefn refn 0 0.4

* the trim DAC at code 1000
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xtrim vdd 0 refp refn t3 t2 t1 t0 rpk rvl trim_dac
crpk rpk 0 10f
crvl rvl 0 10f

* fixed-gain stage output at its own common mode, about 8 kohm a side: the amplitude ramps up
* from 140 to 300 mV at 32 mV/us, then 400 mV against the clamps, then no carrier
bsigp sigp 0 v={cm} + 0.5*pwl(time, 0, 0.14, 1u, 0.14, 6u, 0.3, 6.3u, 0.3, 6.31u, 0.4, 7.3u, 0.4, 7.31u, 0, 9.5u, 0)*sin(2*pi*20e6*time)
bsign sign 0 v={cm} - 0.5*pwl(time, 0, 0.14, 1u, 0.14, 6u, 0.3, 6.3u, 0.3, 6.31u, 0.4, 7.3u, 0.4, 7.31u, 0, 9.5u, 0)*sin(2*pi*20e6*time)
rsp sigp inp 8k
rsn sign inn 8k

* wire, rectifier and offset integrator inputs
cwp inp 0 30f
cwn inn 0 30f
crecp inp 0 15f
crecn inn 0 15f
cofsp inp 0 15f
cofsn inn 0 15f

* VC held at mid range, its current averaged over 100 ns (1 V a nA)
vvc vc 0 dc 0.5 ac 1
xdet vdd 0 inp inn refp refn rpk rvl ib vc agc_detector
bfilt 0 filt i=1e6*i(vvc)
rfilt filt 0 1k
cfilt filt 0 100p

.control
set num_threads=1
save v(inp) v(inn) v(filt) v(xdet.vpk) v(xdet.vvl) i(vvc)
tran 1n 9.5u 0 1n
let vod = v(inp) - v(inn)
wrdata detector.txt vod v(filt) v(xdet.vpk) v(xdet.vvl)
destroy

* loop capacitance from the current at 1 MHz, which flows out of the source into VC
ac lin 1 1meg 1meg
let loop_capacitance = -imag(i(vvc))/(2*pi*1e6)
echo "loop_capacitance = $&loop_capacitance"
.endc
.end
