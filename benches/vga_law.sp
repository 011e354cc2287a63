* vga law: gain against VC at 20 MHz, with the fixed-gain stage behind
vsup vdd 0 {vdd}

* VGA on its own supply, so that its current can be read
vsupv vddv 0 {vdd}
ivga vddv ibvga dc 10u
ifg vdd ibfg dc 10u

* mixer output, 0.65 V common mode, 100 ohm and 1 pF a pin
vsigp sigp 0 dc 0.65 ac 0.5 sin(0.65 0.1 20meg)
vsign sign 0 dc 0.65 ac -0.5 sin(0.65 -0.1 20meg)
rsp sigp inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p

* offset pairs held at the integrator's idle level
vofs ofs 0 dc 0.56
vvc vc 0 dc 0

xvga vddv 0 inp inn vc ofs ofs ibvga vgap vgan vga
xfg vdd 0 vgap vgan ibfg outp outn fixed_gain
xw1 vgap 0 cparasitic c=15f
xw2 vgan 0 cparasitic c=15f

* rectifier, detector and integrator inputs
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
set vcstep = 0.025
setplot const
let vcs = vector(45)*$vcstep
let npoints = length(vcs)
let gain = vector(npoints)
let chain = vector(npoints)
let bw = vector(npoints)
let cmout = vector(npoints)
let supply = vector(npoints)

* sweep VC, one AC run a point
let i = 0
while i < npoints
  alter vvc dc = const.vcs[i]
  op
  let cm = (v(vgap) + v(vgan))/2
  let idd = -i(vsupv)*1e6
  set cmv = "$&cm"
  set iddv = "$&idd"
  destroy
  ac dec 20 1meg 5g
  let vgadb = db((v(vgap) - v(vgan))/(v(inp) - v(inn)))
  let chaindb = db(v(outp) - v(outn))
  meas ac point_gain_db find vgadb at=20e6
  meas ac point_chain_db find chaindb at=20e6
  let flat = vgadb[0] - 3
  meas ac point_bw_hz when vgadb=flat fall=1
  set gv = "$&point_gain_db"
  set cv = "$&point_chain_db"
  set bv = "$&point_bw_hz"
  destroy
  setplot const
  let gain[i] = $gv
  let chain[i] = $cv
  let bw[i] = $bv/1e6
  let cmout[i] = $cmv
  let supply[i] = $iddv
  let vcnow = vcs[i]
  let bwnow = bw[i]
  echo "vc $&vcnow gain_db $gv chain_db $cv bw_mhz $&bwnow cm_v $cmv idd_ua $iddv"
  let i = i + 1
end

* used range, VGA gain from +28 dB down to -12 dB
let inrange = (gain le 28) * (gain ge -12)
let count = mean(inrange)*npoints
let sx = mean(inrange*vcs)*npoints
let sy = mean(inrange*gain)*npoints
let sxx = mean(inrange*vcs*vcs)*npoints
let sxy = mean(inrange*vcs*gain)*npoints
let fitslope = (count*sxy - sx*sy)/(count*sxx - sx*sx)
let fitzero = (sy - fitslope*sx)/count
let law_error_db = vecmax(abs(inrange*(gain - fitzero - fitslope*vcs)))
let mean_slope_db_per_v = -fitslope

* local slopes between neighbours that are both in range
let last = npoints - 1
let upper = gain[0,last-1]
let lower = gain[1,last]
let pairs = inrange[0,last-1]*inrange[1,last]
let local = (upper - lower)/$vcstep
let slope_max = vecmax(pairs*local)
let slope_min = vecmin(pairs*local + (1 - pairs)*1e6)
let slope_ratio_max = slope_max/mean_slope_db_per_v
let slope_ratio_min = mean_slope_db_per_v/slope_min

* VC where the gain crosses +28, +8 and -12 dB
let vcleft = vcs[0,last-1]
let above = upper - 28
let below = lower - 28
let cross = (above ge 0)*(below lt 0)
let vc_at_28db = mean(cross*(vcleft + $vcstep*above/(above - below + 1e-9)))*(npoints - 1)
let above = upper - 8
let below = lower - 8
let cross = (above ge 0)*(below lt 0)
let vc_at_8db = mean(cross*(vcleft + $vcstep*above/(above - below + 1e-9)))*(npoints - 1)
let above = upper + 12
let below = lower + 12
let cross = (above ge 0)*(below lt 0)
let vc_at_m12db = mean(cross*(vcleft + $vcstep*above/(above - below + 1e-9)))*(npoints - 1)

let gain_max_db = gain[0]
let gain_min_db = gain[last]
let bw_mhz_max_gain = bw[0]
let bw_mhz_min = vecmin(bw)
let cm_out_min = vecmin(cmout)
let cm_out_max = vecmax(cmout)
let idd_vga_ua = supply[0] - 10
let idd_vga_max_ua = vecmax(supply) - 10
echo "law_error_db = $&law_error_db"
echo "mean_slope_db_per_v = $&mean_slope_db_per_v"
echo "slope_ratio_max = $&slope_ratio_max"
echo "slope_ratio_min = $&slope_ratio_min"
echo "gain_max_db = $&gain_max_db"
echo "gain_min_db = $&gain_min_db"
echo "vc_at_28db = $&vc_at_28db"
echo "vc_at_8db = $&vc_at_8db"
echo "vc_at_m12db = $&vc_at_m12db"
echo "bw_mhz_max_gain = $&bw_mhz_max_gain"
echo "bw_mhz_min = $&bw_mhz_min"
echo "cm_out_min = $&cm_out_min"
echo "cm_out_max = $&cm_out_max"
echo "idd_vga_ua = $&idd_vga_ua"
echo "idd_vga_max_ua = $&idd_vga_max_ua"

* 200 mV peak input at the VC for -12 dB, and 20 mV at the VC for +8 dB
set vclow = "$&vc_at_m12db"
alter vvc dc = $vclow
tran 0.2n 1.2u 0.2u
let vout = v(outp,outn)
meas tran out_high max vout from=0.8u to=1.2u
meas tran out_low min vout from=0.8u to=1.2u
let sine = sin(2*pi*20e6*time)
let cosine = cos(2*pi*20e6*time)
let product_s = vout*sine
let product_c = vout*cosine
meas tran fund_s integ product_s from=0.8u to=1.2u
meas tran fund_c integ product_c from=0.8u to=1.2u
let fundamental = sqrt(fund_s^2 + fund_c^2)*2/0.4u
set fundv = "$&fundamental"
set highv = "$&out_high"
ac lin 1 20meg 20meg
let expected = 0.2*mag(v(outp) - v(outn))
let compression_db = db($fundv/expected)
let peak_compression_db = db($highv/expected)
echo "compression_db = $&compression_db"
echo "peak_compression_db = $&peak_compression_db"
.endc
.end
