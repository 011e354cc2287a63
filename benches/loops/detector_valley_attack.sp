* valley detector track loop, hold loaded by the attack current

* bias and references
idetector_valley_attack_b1 vdd detector_valley_attack_ib dc 10u
vdetector_valley_attack_ref detector_valley_attack_ref 0 dc 0.6
vdetector_valley_attack_clamp detector_valley_attack_clamp 0 dc 0.4
vdetector_valley_attack_fastb detector_valley_attack_fastb vdd dc 0

* carrier held at its negative peak, 200 mV differential
vdetector_valley_attack_inp detector_valley_attack_inp 0 dc 0.55
vdetector_valley_attack_inn detector_valley_attack_inn 0 dc 0.75

* hold load, pulling up against the discharge device
idetector_valley_attack_load vdd detector_valley_attack_out dc 30u

* loop opened between the hold and its level shifter
xdetector_valley_attack vdd 0 detector_valley_attack_inp detector_valley_attack_inn detector_valley_attack_ref detector_valley_attack_out detector_valley_attack_in detector_valley_attack_clamp detector_valley_attack_fastb detector_valley_attack_ib agc_valley_track
vdetector_valley_attack detector_valley_attack_in detector_valley_attack_out dc 0 ac 1
