* offset loop at maximum gain (VC = 0 V), broken at the OFSP line
* The OFSN leg carries the opposite of the injected voltage (eoffset_max_n), so the
* loop is driven differentially and T reads the differential loop gain.
ioffset_max_b1 vdd offset_max_ib1 dc 10u
ioffset_max_b2 vdd offset_max_ib2 dc 10u
ioffset_max_b3 vdd offset_max_ib3 dc 10u

* input at rest through the source impedance
voffset_max_cm offset_max_cm 0 dc 0.65
roffset_max_sp offset_max_cm offset_max_inp 100
roffset_max_sn offset_max_cm offset_max_inn 100
coffset_max_ip offset_max_inp 0 1p
coffset_max_in offset_max_inn 0 1p
voffset_max_vc offset_max_vc 0 dc 0

* forward path and integrator
xoffset_max_vga vdd 0 offset_max_inp offset_max_inn offset_max_vc offset_max_in offset_max_inm offset_max_ib1 offset_max_vp offset_max_vn vga
xoffset_max_fg vdd 0 offset_max_vp offset_max_vn offset_max_ib2 offset_max_op offset_max_on fixed_gain
coffset_max_lp offset_max_op 0 100f
coffset_max_ln offset_max_on 0 100f
xoffset_max_int vdd 0 offset_max_op offset_max_on offset_max_ib3 offset_max_out offset_max_outm offset_integrator

* injection
voffset_max offset_max_in offset_max_out dc 0 ac 1
eoffset_max_n offset_max_inm offset_max_outm offset_max_out offset_max_in 1
