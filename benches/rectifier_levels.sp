* rectifier levels, test point gain and DATA from a supply ramp
.param amp=0.2 drive=1.18

* supply ramp and bias as in the receiver
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias vdd ibias dc 10u pwl(0 0 1u 10u)
xbias vdd 0 ibias ibvga ibfg ibofs ibdet ibrec ibcmp bias
vrefp refp 0 pwl(0 0 1u 0.8)
vrefn refn 0 pwl(0 0 1u 0.4)

* carrier: idle to 8 us, then 0.75, 1.0 and 1.25 times amp at the rectifier pins for 5 us each
* The source drives amp times drive behind 5 kohm, and the figures use the amplitude read at the pins.
vamp level 0 pwl(0 0 8u 0 8.02u {0.75*amp*drive} 13u {0.75*amp*drive} 13.02u {amp*drive} 18u {amp*drive} 18.02u {1.25*amp*drive} 23u {1.25*amp*drive})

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
set num_threads=1
save v(env) v(vth) v(tp) v(data) v(outp) v(outn) v(vdd) i(vsup)
tran 0.5n 23u 0 0.5n

* DATA against half the supply, from the moment the supply passes half its final level
let data_excess = v(data) - 0.5*v(vdd)
meas tran supply find v(vdd) at=7u
let supply_half = 0.5*supply
meas tran t_awake when v(vdd)=supply_half rise=1
meas tran data_ramp_excess max data_excess from=$&t_awake to=8u

* carrier off
meas tran env_off avg v(env) from=7u to=8u
meas tran vth_off avg v(vth) from=7u to=8u
meas tran tp_off avg v(tp) from=7u to=8u
meas tran idd_off avg i(vsup) from=7u to=8u

* amplitude at the pins from the mean of the rectified difference
let pins = abs(v(outp) - v(outn))
meas tran pins_low avg pins from=12u to=13u
meas tran pins_mid avg pins from=17u to=18u
meas tran pins_high avg pins from=22u to=23u
let amp_low = pins_low*pi/2
let amp_mid = pins_mid*pi/2
let amp_high = pins_high*pi/2

* carrier on
meas tran tp_low avg v(tp) from=12u to=13u
meas tran tp_on avg v(tp) from=17u to=18u
meas tran tp_high avg v(tp) from=22u to=23u
meas tran env_on avg v(env) from=17u to=18u
meas tran vth_on avg v(vth) from=17u to=18u
meas tran data_on_min min v(data) from=14u to=18u
meas tran idd_on avg i(vsup) from=17u to=18u

* test point gain, TP on less TP off over the amplitude
let tp_gain = (tp_on - tp_off)/amp_mid
let tp_gain_low = (tp_low - tp_off)/amp_low
let tp_gain_high = (tp_high - tp_off)/amp_high
* slope between 150 and 250 mV, and the amplitude at which that line meets TP off
let tp_slope = (tp_high - tp_low)/(amp_high - amp_low)
let tp_intercept_mv = (amp_mid - (tp_on - tp_off)/tp_slope)*1e3
let vth_ratio = vth_on/env_on
let vth_idle_ratio = env_off/vth_off
let idd_off_ua = -idd_off*1e6
let idd_on_ua = -idd_on*1e6
echo "data_ramp_excess = $&data_ramp_excess"
echo "env_off = $&env_off"
echo "env_on = $&env_on"
echo "vth = $&vth_on"
echo "vth_ratio = $&vth_ratio"
echo "idle_to_vth = $&vth_idle_ratio"
echo "amp_mid = $&amp_mid"
echo "tp_off = $&tp_off"
echo "tp_on = $&tp_on"
echo "tp_high = $&tp_high"
echo "tp_gain = $&tp_gain"
echo "tp_gain_low = $&tp_gain_low"
echo "tp_gain_high = $&tp_gain_high"
echo "tp_slope = $&tp_slope"
echo "tp_intercept_mv = $&tp_intercept_mv"
echo "data_on_min = $&data_on_min"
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
