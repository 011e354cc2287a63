* funask stability: loop gains by injection at a break in every loop
vsup vdd 0 {vdd}

* the detector fragments use the track loops inside agc_detector
.include $ROOT/circuits/agc_detector.sp

.include $ROOT/benches/loops/offset_max.sp
.include $ROOT/benches/loops/offset_min.sp
.include $ROOT/benches/loops/cmfb_offset.sp
.include $ROOT/benches/loops/cmfb_fixed.sp
.include $ROOT/benches/loops/detector_peak_recharge.sp
.include $ROOT/benches/loops/detector_peak_attack.sp
.include $ROOT/benches/loops/detector_valley_recharge.sp
.include $ROOT/benches/loops/detector_valley_attack.sp
.include $ROOT/benches/loops/closed_detector.sp

.control
ac dec 20 1k 10g
wrdata loop_offset_max.txt real(v(offset_max_out)) imag(v(offset_max_out)) real(v(offset_max_in)) imag(v(offset_max_in))
wrdata loop_offset_min.txt real(v(offset_min_out)) imag(v(offset_min_out)) real(v(offset_min_in)) imag(v(offset_min_in))
wrdata loop_cmfb_offset.txt real(v(cmfb_offset_out)) imag(v(cmfb_offset_out)) real(v(cmfb_offset_in)) imag(v(cmfb_offset_in))
wrdata loop_detector_peak_recharge.txt real(v(detector_peak_recharge_out)) imag(v(detector_peak_recharge_out)) real(v(detector_peak_recharge_in)) imag(v(detector_peak_recharge_in))
wrdata loop_detector_peak_attack.txt real(v(detector_peak_attack_out)) imag(v(detector_peak_attack_out)) real(v(detector_peak_attack_in)) imag(v(detector_peak_attack_in))
wrdata loop_detector_valley_recharge.txt real(v(detector_valley_recharge_out)) imag(v(detector_valley_recharge_out)) real(v(detector_valley_recharge_in)) imag(v(detector_valley_recharge_in))
wrdata loop_detector_valley_attack.txt real(v(detector_valley_attack_out)) imag(v(detector_valley_attack_out)) real(v(detector_valley_attack_in)) imag(v(detector_valley_attack_in))
let detector_closed_in = v(detector_closed_peak_inp) - v(detector_closed_peak_inn)
wrdata closed_detector_peak.txt real(v(xdetector_closed_peak.vpk)) imag(v(xdetector_closed_peak.vpk)) real(detector_closed_in) imag(detector_closed_in)
wrdata closed_detector_valley.txt real(v(xdetector_closed_valley.vvl)) imag(v(xdetector_closed_valley.vvl)) real(detector_closed_in) imag(detector_closed_in)

* the fixed-gain CMFB again, with the shunt current in place of the series voltage
alter @vcmfb_fixed_max[acmag]=0
alter @vcmfb_fixed_min[acmag]=0
alter @icmfb_fixed_max[acmag]=1
alter @icmfb_fixed_min[acmag]=1
ac dec 20 1k 10g
wrdata double_cmfb_fixed_max.txt real(ac1.v(cmfb_fixed_max_d)) imag(ac1.v(cmfb_fixed_max_d)) real(ac1.v(cmfb_fixed_max_l)) imag(ac1.v(cmfb_fixed_max_l)) real(i(vcmfb_fixed_max_d)) imag(i(vcmfb_fixed_max_d)) real(-i(vcmfb_fixed_max)) imag(-i(vcmfb_fixed_max))
wrdata double_cmfb_fixed_min.txt real(ac1.v(cmfb_fixed_min_d)) imag(ac1.v(cmfb_fixed_min_d)) real(ac1.v(cmfb_fixed_min_l)) imag(ac1.v(cmfb_fixed_min_l)) real(i(vcmfb_fixed_min_d)) imag(i(vcmfb_fixed_min_d)) real(-i(vcmfb_fixed_min)) imag(-i(vcmfb_fixed_min))
.endc
.end
