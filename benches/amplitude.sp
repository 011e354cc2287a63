* funask amplitude: steady carrier from a supply ramp with VC pre-charged, until the loop has settled; amplitude over the last 1 us
.param vin=0.02
.include $ROOT/circuits/funask_rx.sp

* supply ramp, bias, references, trim at 1000
.include $ROOT/benches/receiver_ramp.sp

* mixer output, 0.65 V common mode, 100 ohm and 1 pF a pin
bsigp sigp 0 v=0.65 + 0.5*{vin}*sin(2*pi*20e6*time)
bsign sign 0 v=0.65 - 0.5*{vin}*sin(2*pi*20e6*time)
rsp sigp inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p

* receiver with its DATA and TP loads
.include $ROOT/benches/receiver_pins.sp

* VC pre-charged a little below where any corner settles (more gain than needed), so the loop
* comes in from one side by itself and the settling check still proves that it arrived. The
* lowest settled VC is about 0.17, 0.38 and 0.57 V at 2, 20 and 200 mV (fast, 0 C), and the slow
* corner at 2 mV comes in last, at the band's gain-down limit.
.param vcstart={0.165 + 0.1925*log10(vin/0.002)}
.ic v(xrx.vc)={vcstart}

.control
save v(xrx.outp) v(xrx.outn) v(xrx.vc)

* From 6 us the run pauses every half microsecond and stops once VC, averaged over two carrier
* cycles, lies within 0.2 mV at the pause and 1 and 2 us before it, or at 24 us. The post's own
* settling check decides, so this only saves the time of runs that arrived. The averages are
* over the points, not over time, which is close enough at a 2 ns largest step.
let check = 6u
let limit = 24u
stop when time > $&check
tran 1n 24u 0 2n
while check < limit
  let before2 = check - 2u
  let before1 = check - 1u
  let edge2 = before2 + 0.1u
  let edge1 = before1 + 0.1u
  let edge0 = check - 0.1u
  let window2 = (time ge before2) * (time le edge2)
  let window1 = (time ge before1) * (time le edge1)
  let window0 = (time ge edge0) * (time le check)
  let vc2 = mean(v(xrx.vc) * window2) / mean(window2)
  let vc1 = mean(v(xrx.vc) * window1) / mean(window1)
  let vc0 = mean(v(xrx.vc) * window0) / mean(window0)
  if abs(vc0 - vc1) < 0.2m & abs(vc0 - vc2) < 0.2m & abs(vc1 - vc2) < 0.2m
    break
  end
  let check = check + 0.5u
  delete all
  stop when time > $&check
  resume
end

wrdata vc.txt v(xrx.vc)
let vod = v(xrx.outp) - v(xrx.outn)
wrdata amplitude.txt vod
.endc
.end
