* fixed_gain common-mode loop, broken at the load gate line
icmfb_fixed_b1 vdd cmfb_fixed_ib dc 10u
vcmfb_fixed_cm cmfb_fixed_cm 0 dc 0.65
xcmfb_fixed_amp vdd 0 cmfb_fixed_cm cmfb_fixed_cm cmfb_fixed_ib cmfb_fixed_outp cmfb_fixed_outn cmfb_fixed_out cmfb_fixed_in fixed_gain_core
ccmfb_fixed_lp cmfb_fixed_outp 0 200f
ccmfb_fixed_ln cmfb_fixed_outn 0 200f
vcmfb_fixed cmfb_fixed_in cmfb_fixed_out dc 0 ac 1
