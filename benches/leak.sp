* leakage of short and long lv devices with the gate at the source and the drain at the far rail
vsup vdd 0 {vdd}
xp1 vdd vdd d1 vdd sg13_lv_pmos w=0.5u l=0.13u
vd1 d1 0 0
xp2 vdd vdd d2 vdd sg13_lv_pmos w=0.5u l=0.5u
vd2 d2 0 0
xp3 vdd vdd d3 vdd sg13_lv_pmos w=0.5u l=2u
vd3 d3 0 0
xn1 d4 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
vd4 vdd d4 0
xn2 d5 0 0 0 sg13_lv_nmos w=0.5u l=0.5u
vd5 vdd d5 0
xn3 d6 0 0 0 sg13_lv_nmos w=0.5u l=2u
vd6 vdd d6 0
.control
op
let p013 = i(vd1)*1e9
let p05 = i(vd2)*1e9
let p2 = i(vd3)*1e9
let n013 = i(vd4)*1e9
let n05 = i(vd5)*1e9
let n2 = i(vd6)*1e9
print p013 p05 p2 n013 n05 n2
.endc
.end
