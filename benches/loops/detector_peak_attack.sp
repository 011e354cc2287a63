* peak detector track loop, hold loaded by the attack current

* bias and references
idetector_peak_attack_b1 vdd detector_peak_attack_ib dc 10u
vdetector_peak_attack_ref detector_peak_attack_ref 0 dc 0.6
vdetector_peak_attack_clamp detector_peak_attack_clamp 0 dc 0.8
vdetector_peak_attack_fast detector_peak_attack_fast 0 dc 0

* carrier held at its positive peak, 200 mV differential
vdetector_peak_attack_inp detector_peak_attack_inp 0 dc 0.75
vdetector_peak_attack_inn detector_peak_attack_inn 0 dc 0.55

* hold load
idetector_peak_attack_load detector_peak_attack_out 0 dc 30u

* loop opened between the hold and the pair A gate
xdetector_peak_attack vdd 0 detector_peak_attack_inp detector_peak_attack_inn detector_peak_attack_ref detector_peak_attack_out detector_peak_attack_in detector_peak_attack_clamp detector_peak_attack_fast detector_peak_attack_ib agc_peak_track
vdetector_peak_attack detector_peak_attack_in detector_peak_attack_out dc 0 ac 1
