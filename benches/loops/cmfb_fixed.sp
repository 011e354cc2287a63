* fixed_gain common-mode loop in the receiver, broken between the CMFB diode (PGD) and the load gates (PGL)
* The diode's impedance and the 22 load gates' are of the same order near the crossover, so a
* series voltage alone misreads T. The stability deck runs AC twice, first with the series
* voltage and then with a shunt current, and T comes from both (Middlebrook's double injection).
.subckt cmfb_fixed_rx VDD VSS CM REFP REFN TRIM3 VC PGD PGL

* input at rest through the source impedance
rsp CM inp 100
rsn CM inn 100
cip inp VSS 1p
cin inn VSS 1p
ibias VDD ibias dc 10u

* the receiver's blocks as funask_rx wires them, VC held at the port
xbias VDD VSS ibias ibvga ibfg ibofs ibdet ibrec ibcmp bias
xvga VDD VSS inp inn VC ofsp ofsn ibvga vgap vgan vga
xfg VDD VSS vgap vgan ibfg outp outn PGD PGL fixed_gain_core
xofs VDD VSS outp outn ibofs ofsp ofsn offset_integrator
xtrim VDD VSS REFP REFN TRIM3 VSS VSS VSS rpk rvl trim_dac
xdet VDD VSS outp outn REFP REFN rpk rvl ibdet VC agc_detector
xrec VDD VSS outp outn REFP REFN ibrec env vth tp rectifier
xcmp VDD VSS env vth ibcmp data comparator

* the top's wire loads
xw1 vgap VSS cparasitic c=15f
xw2 vgan VSS cparasitic c=15f
xw3 outp VSS cparasitic c=30f
xw4 outn VSS cparasitic c=30f
xw5 VC VSS cparasitic c=20f
xw6 ofsp VSS cparasitic c=20f
xw7 ofsn VSS cparasitic c=20f
xw8 rpk VSS cparasitic c=10f
xw9 rvl VSS cparasitic c=10f
xw10 env VSS cparasitic c=10f
xw11 vth VSS cparasitic c=10f
xw12 ibvga VSS cparasitic c=20f
xw13 ibfg VSS cparasitic c=20f
xw14 ibofs VSS cparasitic c=20f
xw15 ibdet VSS cparasitic c=20f
xw16 ibrec VSS cparasitic c=20f
xw17 ibcmp VSS cparasitic c=20f
xw18 inp VSS cparasitic c=20f
xw19 inn VSS cparasitic c=20f
xw20 data VSS cparasitic c=10f
xw21 tp VSS cparasitic c=10f
.ends cmfb_fixed_rx

* references, trim at code 1000, both VC ends
vcmfb_fixed_cm cmfb_fixed_cm 0 dc 0.65
vcmfb_fixed_refp cmfb_fixed_refp 0 dc 0.8
vcmfb_fixed_refn cmfb_fixed_refn 0 dc 0.4
vcmfb_fixed_max_vc cmfb_fixed_max_vc 0 dc 0
vcmfb_fixed_min_vc cmfb_fixed_min_vc 0 dc {vdd}

* maximum gain (VC = 0 V), series voltage from the gates to the junction, shunt current into it
xcmfb_fixed_max vdd 0 cmfb_fixed_cm cmfb_fixed_refp cmfb_fixed_refn vdd cmfb_fixed_max_vc
+ cmfb_fixed_max_d cmfb_fixed_max_l cmfb_fixed_rx
vcmfb_fixed_max cmfb_fixed_max_l cmfb_fixed_max_j dc 0 ac 1
vcmfb_fixed_max_d cmfb_fixed_max_j cmfb_fixed_max_d dc 0
icmfb_fixed_max 0 cmfb_fixed_max_j dc 0 ac 0

* minimum gain (VC = VDD)
xcmfb_fixed_min vdd 0 cmfb_fixed_cm cmfb_fixed_refp cmfb_fixed_refn vdd cmfb_fixed_min_vc
+ cmfb_fixed_min_d cmfb_fixed_min_l cmfb_fixed_rx
vcmfb_fixed_min cmfb_fixed_min_l cmfb_fixed_min_j dc 0 ac 1
vcmfb_fixed_min_d cmfb_fixed_min_j cmfb_fixed_min_d dc 0
icmfb_fixed_min 0 cmfb_fixed_min_j dc 0 ac 0
