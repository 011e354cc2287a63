* funask noise: input-referred noise at 20 MHz with no carrier, so the loop sits at maximum gain
.include $ROOT/circuits/funask_rx.sp

vsup vdd 0 {vdd}
ibias vdd ibias 10u
vrefp refp 0 0.8
vrefn refn 0 0.4

* trim at no correction
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* mixer output, 0.65 V common mode, 100 ohm and 1 pF a pin
vsigp sigp 0 dc 0.65 ac 1
vsign sign 0 dc 0.65
rsp sigp inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p

xrx vdd 0 inp inn refp refn ibias trim3 trim2 trim1 trim0 data tp funask_rx

* pin loads
cdata data 0 100f
rtp tp 0 10meg
ctp tp 0 10p

.control
op
print v(xrx.vc)
noise v(xrx.outp,xrx.outn) vsigp lin 1 20meg 20meg 1
setplot noise1
print all > contributors.txt
let input_nv = inoise_spectrum*1e9
echo "input_nv = $&input_nv"

* input-referred spectrum for the datasheet, swept after the figure so that the figure stays the same
noise v(xrx.outp,xrx.outn) vsigp dec 10 100k 1g
setplot noise2
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
