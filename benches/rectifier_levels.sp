* rectifier levels, test point gain and DATA from a supply ramp
.param amp=0.2

* supply ramp and bias as in the receiver
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias vdd ibias dc 10u pwl(0 0 1u 10u)
xbias vdd 0 ibias ibvga ibfg ibofs ibdet ibrec ibcmp bias
vrefp refp 0 pwl(0 0 1u 0.8)
vrefn refn 0 pwl(0 0 1u 0.4)

* carrier amplitude: idle to 6 us, then 0.9, 1.0 and 1.1 times amp for 5 us each
vamp level 0 pwl(0 0 6u 0 6.02u {0.9*amp} 11u {0.9*amp} 11.02u {amp} 16u {amp} 16.02u {1.1*amp} 21u {1.1*amp})

* fixed-gain output, 0.65 V common mode ramped with the supply, 5 kohm and 40 fF a side
vcm cm 0 dc 0.65 pwl(0 0 1u 0.65)
bsigp sigp 0 v=v(cm) + 0.5*v(level)*sin(2*pi*20e6*time)
bsign sign 0 v=v(cm) - 0.5*v(level)*sin(2*pi*20e6*time)
rsp sigp outp 5k
rsn sign outn 5k
cop outp 0 40f
con outn 0 40f

* rectifier and comparator as wired in the receiver
xrec vdd 0 outp outn refp refn ibrec env vth tp rectifier
xcmp vdd 0 env vth ibcmp data comparator
rtp tp 0 10meg
ctp tp 0 10p
cdata data 0 100f

* small-signal probe for the envelope pole
ienv 0 env dc 0 ac 1

.control
save v(env) v(vth) v(tp) v(data) v(level) v(vdd) i(vsup)
tran 0.5n 21u 0 0.5n
* DATA against half the supply, from the moment the supply passes half its final level
let data_excess = v(data) - 0.5*v(vdd)
meas tran supply find v(vdd) at=5u
let supply_half = 0.5*supply
meas tran t_awake when v(vdd)=supply_half rise=1
meas tran data_ramp_excess max data_excess from=$&t_awake to=6u
meas tran env_off avg v(env) from=5u to=6u
meas tran vth_off avg v(vth) from=5u to=6u
meas tran tp_off avg v(tp) from=5u to=6u
meas tran tp_low avg v(tp) from=10u to=11u
meas tran env_on avg v(env) from=15u to=16u
meas tran vth_on avg v(vth) from=15u to=16u
meas tran tp_on avg v(tp) from=15u to=16u
meas tran tp_high avg v(tp) from=20u to=21u
meas tran data_on_min min v(data) from=12u to=16u
meas tran idd_off avg i(vsup) from=5u to=6u
meas tran idd_on avg i(vsup) from=15u to=16u
meas tran level_low avg v(level) from=10u to=11u
meas tran level_high avg v(level) from=20u to=21u
let tp_gain = (tp_high - tp_low)/(level_high - level_low)
let vth_ratio = vth_on/env_on
let vth_idle_ratio = env_off/vth_off
echo "data_ramp_excess = $&data_ramp_excess"
echo "env_off = $&env_off"
echo "env_on = $&env_on"
echo "vth = $&vth_on"
echo "vth_ratio = $&vth_ratio"
echo "idle_to_vth = $&vth_idle_ratio"
echo "tp_off = $&tp_off"
echo "tp_on = $&tp_on"
echo "tp_gain = $&tp_gain"
echo "data_on_min = $&data_on_min"
let idd_off_ua = -idd_off*1e6
let idd_on_ua = -idd_on*1e6
echo "idd_off_ua = $&idd_off_ua"
echo "idd_on_ua = $&idd_on_ua"
ac dec 100 100k 100meg
let zenv = abs(v(env))
meas ac zenv_dc find zenv at=100k
let zcorner = zenv_dc/sqrt(2)
meas ac pole_hz when zenv=zcorner fall=1
let env_pole_mhz = pole_hz/1e6
echo "env_pole_mhz = $&env_pole_mhz"
.endc
.end
