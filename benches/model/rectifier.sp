* model block run: rectifier and comparator levels and the TP gain, from a supply ramp
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias vdd ibias dc 10u pwl(0 0 1u 10u)
xbias vdd 0 ibias ibvga ibfg ibofs ibdet ibrec ibcmp bias
vrefp refp 0 pwl(0 0 1u 0.8)
vrefn refn 0 pwl(0 0 1u 0.4)

* carrier: idle to 4 us, then 150, 200 and 250 mV drive for 3.5 us each
vamp level 0 pwl(0 0 4u 0 4.02u 0.177 7.5u 0.177 7.52u 0.236 11u 0.236 11.02u 0.295 14.5u 0.295)

* fixed-gain output, 0.65 V common mode ramped with the supply, 5 kohm and 40 fF a side
vcm cm 0 dc 0.65 pwl(0 0 1u 0.65)
bsigp sigp 0 v=v(cm) + 0.5*v(level)*sin(2*pi*20e6*time)
bsign sign 0 v=v(cm) - 0.5*v(level)*sin(2*pi*20e6*time)
rsp sigp outp 5k
rsn sign outn 5k
cop outp 0 40f
con outn 0 40f

xrec vdd 0 outp outn refp refn ibrec env vth tp rectifier
xcmp vdd 0 env vth ibcmp data comparator
rtp tp 0 10meg
ctp tp 0 10p
cdata data 0 100f

.control
set num_threads=1
save v(env) v(vth) v(tp) v(outp) v(outn)
tran 0.5n 14.5u 0 1n
let vod = v(outp) - v(outn)
wrdata rectifier.txt vod v(env) v(vth) v(tp)
.endc
.end
