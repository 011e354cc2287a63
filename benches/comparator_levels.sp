* comparator trip points, hysteresis, delay and supply current
.param vth=0.105

vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias vdd ibias dc 10u pwl(0 0 1u 10u)
xbias vdd 0 ibias ibvga ibfg ibofs ibdet ibrec ibcmp bias

* comparator on its own supply source, so its current reads alone
vcmp vddc 0 dc {vdd} pwl(0 0 1u {vdd})
vinn inn 0 dc {vth}

* slow triangle for the trip points, then 50 mV steps either side of VTH for the delay
vinp inp 0 pwl(0 {vth-0.06} 2u {vth-0.06} 12u {vth+0.06} 22u {vth-0.06} 24u {vth-0.06}
+ 24.001u {vth+0.05} 25u {vth+0.05} 25.001u {vth-0.05} 26u {vth-0.05})
xcmp vddc 0 inp inn ibcmp data comparator
cdata data 0 100f

.control
save v(inp) v(inn) v(data) v(vddc) i(vcmp)
tran 0.2n 26u 0 0.2n
meas tran supply find v(vddc) at=2u
meas tran vref find v(inn) at=2u
let half = supply/2
meas tran t_up when v(data)=half rise=1 from=2u to=12u
meas tran t_down when v(data)=half fall=1 from=12u to=22u
meas tran trip_up find v(inp) at=t_up
meas tran trip_down find v(inp) at=t_down
meas tran t_rise when v(data)=half rise=1 from=24u to=25u
meas tran t_fall when v(data)=half fall=1 from=25u to=26u
meas tran idd avg i(vcmp) from=1.5u to=2u
let hysteresis_mv = (trip_up - trip_down)*1000
let offset_mv = ((trip_up + trip_down)/2 - vref)*1000
let delay_rise_ns = (t_rise - 24.0005u)*1e9
let delay_fall_ns = (t_fall - 25.0005u)*1e9
let idd_ua = -idd*1e6
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
