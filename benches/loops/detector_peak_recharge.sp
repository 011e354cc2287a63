* peak detector track loop, hold loaded by the steady bleed current

* bias and references
idetector_peak_recharge_b1 vdd detector_peak_recharge_ib dc 10u
vdetector_peak_recharge_ref detector_peak_recharge_ref 0 dc 0.6
vdetector_peak_recharge_clamp detector_peak_recharge_clamp 0 dc 0.8
vdetector_peak_recharge_fast detector_peak_recharge_fast 0 dc 0

* carrier held at its positive peak, 100 mV differential
* At DC the loop settles up to 70 mV above its 20 MHz reading (fast hot corner), so
* 100 mV keeps the hold below the clamp at every corner.
vdetector_peak_recharge_inp detector_peak_recharge_inp 0 dc 0.7
vdetector_peak_recharge_inn detector_peak_recharge_inn 0 dc 0.6

* hold load
idetector_peak_recharge_load detector_peak_recharge_out 0 dc 25n

* loop opened between the hold and the pair A gate
xdetector_peak_recharge vdd 0 detector_peak_recharge_inp detector_peak_recharge_inn detector_peak_recharge_ref detector_peak_recharge_out detector_peak_recharge_in detector_peak_recharge_clamp detector_peak_recharge_fast detector_peak_recharge_ib agc_peak_track
vdetector_peak_recharge detector_peak_recharge_in detector_peak_recharge_out dc 0 ac 1
