* funask_rx: receiver top
.subckt funask_rx VDD VSS INP INN REFP REFN IBIAS TRIM3 TRIM2 TRIM1 TRIM0 DATA TP

xbias VDD VSS IBIAS ibvga ibfg ibofs ibdet ibrec ibcmp bias

* signal path
xvga VDD VSS INP INN vc ofsp ofsn ibvga vgap vgan vga
xfg VDD VSS vgap vgan ibfg outp outn fixed_gain
xofs VDD VSS outp outn ibofs ofsp ofsn offset_integrator

* AGC loop
xtrim VDD VSS REFP REFN TRIM3 TRIM2 TRIM1 TRIM0 rpk rvl trim_dac
xdet VDD VSS outp outn REFP REFN rpk rvl ibdet vc agc_detector

* data path
xrec VDD VSS outp outn REFP REFN ibrec env vth TP rectifier
xcmp VDD VSS env vth ibcmp DATA comparator

* wire loads, estimated from the floorplan
xw1 vgap VSS cparasitic c=15f
xw2 vgan VSS cparasitic c=15f
xw3 outp VSS cparasitic c=30f
xw4 outn VSS cparasitic c=30f
xw5 vc VSS cparasitic c=20f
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
xw18 INP VSS cparasitic c=20f
xw19 INN VSS cparasitic c=20f
xw20 DATA VSS cparasitic c=10f
xw21 TP VSS cparasitic c=10f
.ends funask_rx
