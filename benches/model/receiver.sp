* model bench: steady carrier with VC pre-charged near where the model settles, until the loop has settled
.include $ROOT/benches/receiver_ramp.sp

* mixer output, 0.65 V common mode, 100 ohm and 1 pF a pin
bsigp sigp 0 v=0.65 + 0.5*{vin}*sin(2*pi*20e6*time)
bsign sign 0 v=0.65 - 0.5*{vin}*sin(2*pi*20e6*time)
rsp sigp inp 100
rsn sign inn 100
cpp inp 0 1p
cpn inn 0 1p

.include $ROOT/benches/receiver_pins.sp
.ic v(xrx.vc)={vcstart}

.control
set num_threads=1
save v(xrx.outp) v(xrx.outn) v(xrx.vc)

* From 4 us the run pauses every half microsecond and stops once VC, averaged over two carrier
* cycles, lies within 0.2 mV at the pause and 1 and 2 us before it, or at 24 us. The settling
* check afterwards decides.
let check = 4u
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
