* offset loop at minimum gain (VC = 0.9 V), broken at the OFSP line
* The OFSN leg carries the opposite of the injected voltage (eoffset_min_n), so the
* loop is driven differentially and T reads the differential loop gain.
ioffset_min_b1 vdd offset_min_ib1 dc 10u
ioffset_min_b2 vdd offset_min_ib2 dc 10u
ioffset_min_b3 vdd offset_min_ib3 dc 10u

* input at rest through the source impedance
voffset_min_cm offset_min_cm 0 dc 0.65
roffset_min_sp offset_min_cm offset_min_inp 100
roffset_min_sn offset_min_cm offset_min_inn 100
coffset_min_ip offset_min_inp 0 1p
coffset_min_in offset_min_inn 0 1p
voffset_min_vc offset_min_vc 0 dc 0.9

* forward path and integrator
xoffset_min_vga vdd 0 offset_min_inp offset_min_inn offset_min_vc offset_min_in offset_min_inm offset_min_ib1 offset_min_vp offset_min_vn vga
xoffset_min_fg vdd 0 offset_min_vp offset_min_vn offset_min_ib2 offset_min_op offset_min_on fixed_gain
coffset_min_lp offset_min_op 0 100f
coffset_min_ln offset_min_on 0 100f
xoffset_min_int vdd 0 offset_min_op offset_min_on offset_min_ib3 offset_min_out offset_min_outm offset_integrator

* injection
voffset_min offset_min_in offset_min_out dc 0 ac 1
eoffset_min_n offset_min_inm offset_min_outm offset_min_out offset_min_in 1
