* funask trim reading: TP with the 20 mV tone on at codes 1000 and the slope code, then with it off
.param vin=0.02 vcstart=0.41
.param slope_t3=1 slope_t2=1 slope_t1=0 slope_t0=0
.include $ROOT/circuits/funask_rx.sp
.include $ROOT/benches/trim/source.sp
.csparam slope_t3={slope_t3}
.csparam slope_t2={slope_t2}
.csparam slope_t1={slope_t1}
.csparam slope_t0={slope_t0}

* The tester's pins switch during the run, so each follows a level that the control block alters,
* behind 20 ns of RC for a real edge.
vtone tone_set 0 dc {vin}
rtone tone_set amplitude 20k
ctone amplitude 0 1p
vcode3 code3 0 dc 1
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0
bt3 trim3_set 0 v=v(vdd)*v(code3)
bt2 trim2_set 0 v=v(vdd)*v(code2)
bt1 trim1_set 0 v=v(vdd)*v(code1)
bt0 trim0_set 0 v=v(vdd)*v(code0)
rt3 trim3_set trim3 20k
rt2 trim2_set trim2 20k
rt1 trim1_set trim1 20k
rt0 trim0_set trim0 20k
ct3 trim3 0 1p
ct2 trim2 0 1p
ct1 trim1 0 1p
ct0 trim0 0 1p

.include $ROOT/benches/receiver_pins.sp
.ic v(xrx.vc)={vcstart}

.control
save v(tp) v(xrx.vc) v(xrx.outp) v(xrx.outn) v(xrx.xdet.vpk) v(xrx.xdet.vvl)

* Each code is held until VC, averaged over two carrier cycles, lies within 0.2 mV at a pause and
* 1 and 2 us before it, checked every half microsecond, as in the amplitude bench; the bench's own
* settling check decides. The tone then goes off for 8 us, because TP's filter takes 5.5 us to
* come within 0.1 mV at the slow corner.
let check = 5u
let limit = 30u
let phase = 1
stop when time > $&check
tran 1n 60u 0 2n
while phase < 3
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
  let ready = 0
  if abs(vc0 - vc1) < 0.2m & abs(vc0 - vc2) < 0.2m & abs(vc1 - vc2) < 0.2m
    let ready = 1
  end
  if check > limit - 0.25u
    let ready = 1
  end
  if ready eq 1
    if phase eq 1
      let first_read = check
      echo "first_read = $&first_read"
      alter vcode3 dc = $&slope_t3
      alter vcode2 dc = $&slope_t2
      alter vcode1 dc = $&slope_t1
      alter vcode0 dc = $&slope_t0
      let limit = check + 16u
      let check = check + 3u
    else
      let second_read = check
      echo "second_read = $&second_read"
      alter vtone dc = 0
      let check = check + 8u
      let off_read = check
      echo "off_read = $&off_read"
    end
    let phase = phase + 1
  else
    let check = check + 0.5u
  end
  delete all
  stop when time > $&check
  resume
end

wrdata tp.txt v(tp) v(xrx.vc)
wrdata holds.txt v(xrx.xdet.vpk) v(xrx.xdet.vvl)
let vod = v(xrx.outp) - v(xrx.outn)
wrdata amplitude.txt vod
.endc
.end
