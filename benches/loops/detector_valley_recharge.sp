* valley detector track loop, hold loaded by the steady bleed current

* bias and references
idetector_valley_recharge_b1 vdd detector_valley_recharge_ib dc 10u
vdetector_valley_recharge_ref detector_valley_recharge_ref 0 dc 0.6
vdetector_valley_recharge_clamp detector_valley_recharge_clamp 0 dc 0.4
vdetector_valley_recharge_fastb detector_valley_recharge_fastb vdd dc 0

* carrier held at its negative peak, 150 mV differential
* At DC the loop settles above its 20 MHz reading, so 150 mV keeps the hold off the clamp at every corner.
vdetector_valley_recharge_inp detector_valley_recharge_inp 0 dc 0.575
vdetector_valley_recharge_inn detector_valley_recharge_inn 0 dc 0.725

* hold load, pulling up against the discharge device
idetector_valley_recharge_load vdd detector_valley_recharge_out dc 25n

* loop opened between the hold and its level shifter
xdetector_valley_recharge vdd 0 detector_valley_recharge_inp detector_valley_recharge_inn detector_valley_recharge_ref detector_valley_recharge_out detector_valley_recharge_in detector_valley_recharge_clamp detector_valley_recharge_fastb detector_valley_recharge_ib agc_valley_track
vdetector_valley_recharge detector_valley_recharge_in detector_valley_recharge_out dc 0 ac 1
