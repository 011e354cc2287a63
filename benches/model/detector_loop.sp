* model block run: fixed-gain stage and agc_detector closing the detector's loop, the amplitude following VC as a gain law would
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

* VGA output at its own common mode into the fixed-gain stage, 2 kohm a side. The amplitude at
* the detector is about {start} at VC = 0.5 V and falls 80 dB a volt above it, so the loop settles
* at its own turn as it does in the receiver. The caller starts it just below the turn that a
* rising ramp reads. A steeper law rang for microseconds at fast, 85 C.
bsigp sigp 0 v={vgacm} + 0.5*{start}*{drive}*exp(-0.11513*80*(v(vc) - 0.5))*sin(2*pi*20e6*time)
bsign sign 0 v={vgacm} - 0.5*{start}*{drive}*exp(-0.11513*80*(v(vc) - 0.5))*sin(2*pi*20e6*time)
rsp sigp vgap 2k
rsn sign vgan 2k
xw1 vgap 0 cparasitic c=15f
xw2 vgan 0 cparasitic c=15f
xfg vdd 0 vgap vgan ibfg inp inn fixed_gain

* wire, rectifier and offset integrator inputs
cwp inp 0 30f
cwn inn 0 30f
crecp inp 0 15f
crecn inn 0 15f
cofsp inp 0 15f
cofsn inn 0 15f

xdet vdd 0 inp inn refp refn rpk rvl ib vc agc_detector
* Holds start at their references, because from the operating point they overshoot, and the
* fast gain-down then takes VC so far that the slow gain-up needs microseconds to return.
.ic v(vc)=0.5 v(xdet.vpk)=0.8 v(xdet.vvl)=0.4

.control
set num_threads=1
save v(inp) v(inn) v(vc)
tran 1n 8u 0 1n
let vod = v(inp) - v(inn)
wrdata detector_loop.txt vod v(vc)
.endc
.end
