* funask trim check: 20 mV tone at one code until the loop has settled, amplitude over the last 1 us
.param vin=0.02 vcstart=0.36
.param code_t3=1 code_t2=0 code_t1=0 code_t0=0
.include $ROOT/circuits/funask_rx.sp
.include $ROOT/benches/trim/source.sp
vamp amplitude 0 {vin}

* the code from the ramp on
vt3 trim3 0 pwl(0 0 1u {code_t3*vdd})
vt2 trim2 0 pwl(0 0 1u {code_t2*vdd})
vt1 trim1 0 pwl(0 0 1u {code_t1*vdd})
vt0 trim0 0 pwl(0 0 1u {code_t0*vdd})

.include $ROOT/benches/receiver_pins.sp
.ic v(xrx.vc)={vcstart}

.control
save v(xrx.outp) v(xrx.outn) v(xrx.vc)

* From 5 us the run pauses every half microsecond and stops once VC, averaged over two carrier
* cycles, lies within 0.2 mV at the pause and 1 and 2 us before it, or at 24 us, as in the
* amplitude bench. The bench's own settling check decides.
let check = 5u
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
