* model block run: VGA and fixed-gain stage gain at 20 MHz against VC
vsup vdd 0 {vdd}
ivga vdd ibvga dc 10u
ifg vdd ibfg dc 10u

* mixer output, 0.65 V common mode, 100 ohm and 1 pF a pin
vsigp sigp 0 dc 0.65 ac 0.5
vsign sign 0 dc 0.65 ac -0.5
rsp sigp inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p

* offset pairs held at the integrator's idle level
vofs ofs 0 dc 0.56
vvc vc 0 dc 0

xvga vdd 0 inp inn vc ofs ofs ibvga vgap vgan vga
xfg vdd 0 vgap vgan ibfg outp outn fixed_gain
xw1 vgap 0 cparasitic c=15f
xw2 vgan 0 cparasitic c=15f

* rectifier, detector and integrator inputs
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1

* output common mode at mid range, where the detector sees it
alter vvc dc = 0.5
op
let cm = (v(outp) + v(outn))/2
let cmvga = (v(vgap) + v(vgan))/2
echo "common_mode = $&cm"
echo "vga_common_mode = $&cmvga"
destroy

let vcs = vector(23)*0.05
let npoints = length(vcs)
let i = 0
while i < npoints
  let vcnow = vcs[i]
  alter vvc dc = $&vcnow
  ac lin 1 20meg 20meg
  let vgadb = db((v(vgap) - v(vgan))/(v(inp) - v(inn)))
  let chaindb = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  echo "law $&vcnow $&vgadb $&chaindb"
  destroy
  let i = i + 1
end
.endc
.end
