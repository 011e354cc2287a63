* peak and valley track loops of the whole detector, closed, read from the input to each hold
* One detector sits at the positive peak of a 150 mV carrier and one at its negative peak, so
* each has one loop tracking. Only ports and the labelled holds are used, as on the drawn core.

* bias, references, trim taps at code 1000, VC held mid-range
idetector_closed_peak_ib vdd detector_closed_peak_ib dc 10u
idetector_closed_valley_ib vdd detector_closed_valley_ib dc 10u
vdetector_closed_refp detector_closed_refp 0 dc 0.8
vdetector_closed_refn detector_closed_refn 0 dc 0.4
vdetector_closed_rpk detector_closed_rpk 0 dc 0.6
vdetector_closed_rvl detector_closed_rvl 0 dc 0.6
vdetector_closed_vc detector_closed_vc 0 dc 0.4

* carrier held at its positive and negative peaks, driven differentially
vdetector_closed_peak_inp detector_closed_peak_inp 0 dc 0.725 ac 0.5
vdetector_closed_peak_inn detector_closed_peak_inn 0 dc 0.575 ac 0.5 180
vdetector_closed_valley_inp detector_closed_valley_inp 0 dc 0.575 ac 0.5
vdetector_closed_valley_inn detector_closed_valley_inn 0 dc 0.725 ac 0.5 180

xdetector_closed_peak vdd 0 detector_closed_peak_inp detector_closed_peak_inn detector_closed_refp detector_closed_refn
+ detector_closed_rpk detector_closed_rvl detector_closed_peak_ib detector_closed_vc agc_detector
xdetector_closed_valley vdd 0 detector_closed_valley_inp detector_closed_valley_inn detector_closed_refp detector_closed_refn
+ detector_closed_rpk detector_closed_rvl detector_closed_valley_ib detector_closed_vc agc_detector
