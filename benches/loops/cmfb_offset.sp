* offset_integrator common-mode loop, broken at the sink gate line, offset loop closed at maximum gain
icmfb_offset_b1 vdd cmfb_offset_ib1 dc 10u
icmfb_offset_b2 vdd cmfb_offset_ib2 dc 10u
icmfb_offset_b3 vdd cmfb_offset_ib3 dc 10u

* input at rest through the source impedance
vcmfb_offset_cm cmfb_offset_cm 0 dc 0.65
rcmfb_offset_sp cmfb_offset_cm cmfb_offset_inp 100
rcmfb_offset_sn cmfb_offset_cm cmfb_offset_inn 100
ccmfb_offset_ip cmfb_offset_inp 0 1p
ccmfb_offset_in cmfb_offset_inn 0 1p
vcmfb_offset_vc cmfb_offset_vc 0 dc 0

* forward path and integrator core
xcmfb_offset_vga vdd 0 cmfb_offset_inp cmfb_offset_inn cmfb_offset_vc cmfb_offset_ofsp cmfb_offset_ofsn cmfb_offset_ib1 cmfb_offset_vp cmfb_offset_vn vga
xcmfb_offset_fg vdd 0 cmfb_offset_vp cmfb_offset_vn cmfb_offset_ib2 cmfb_offset_op cmfb_offset_on fixed_gain
ccmfb_offset_lp cmfb_offset_op 0 100f
ccmfb_offset_ln cmfb_offset_on 0 100f
xcmfb_offset_int vdd 0 cmfb_offset_op cmfb_offset_on cmfb_offset_ib3 cmfb_offset_ofsp cmfb_offset_ofsn cmfb_offset_out cmfb_offset_in offset_integrator_core

* injection
vcmfb_offset cmfb_offset_in cmfb_offset_out dc 0 ac 1
