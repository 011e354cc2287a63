* trim_dac: resistor string and two binary switch trees for the detector references

.subckt trim_dac VDD VSS REFP REFN T3 T2 T1 T0 RPK RVL

* bit complements
xminvp3 t3b T3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xminvn3 t3b T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* minimum inverters, static bits driving switch gates only
xminvp2 t2b T2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xminvn2 t2b T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xminvp1 t1b T1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xminvn1 t1b T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xminvp0 t0b T0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xminvn0 t0b T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* resistor string
* Every segment is the same 500 ohm rsil unit (about 7 uA through 114 units),
* so the 3.5 mV tap step is a pure unit count at every corner. Taps 0 to 24
* sit at 0.60 V + (i - 12) x 3.5 mV, and 45 units above and below them take
* the rest of the 400 mV. Code 1000 puts RPK 4 steps above and RVL 4
* steps below the middle, which takes 14 mV off the amplitude and cancels
* the detector's systematic error at typical.
xrtop0 REFP top1 VSS rsil w=0.5u l=36u b=0
* 500 ohm unit, the string stays below 10 uA at the fast corner
xrtop1 top1 top2 VSS rsil w=0.5u l=36u b=0
xrtop2 top2 top3 VSS rsil w=0.5u l=36u b=0
xrtop3 top3 top4 VSS rsil w=0.5u l=36u b=0
xrtop4 top4 top5 VSS rsil w=0.5u l=36u b=0
xrtop5 top5 top6 VSS rsil w=0.5u l=36u b=0
xrtop6 top6 top7 VSS rsil w=0.5u l=36u b=0
xrtop7 top7 top8 VSS rsil w=0.5u l=36u b=0
xrtop8 top8 top9 VSS rsil w=0.5u l=36u b=0
xrtop9 top9 top10 VSS rsil w=0.5u l=36u b=0
xrtop10 top10 top11 VSS rsil w=0.5u l=36u b=0
xrtop11 top11 top12 VSS rsil w=0.5u l=36u b=0
xrtop12 top12 top13 VSS rsil w=0.5u l=36u b=0
xrtop13 top13 top14 VSS rsil w=0.5u l=36u b=0
xrtop14 top14 top15 VSS rsil w=0.5u l=36u b=0
xrtop15 top15 top16 VSS rsil w=0.5u l=36u b=0
xrtop16 top16 top17 VSS rsil w=0.5u l=36u b=0
xrtop17 top17 top18 VSS rsil w=0.5u l=36u b=0
xrtop18 top18 top19 VSS rsil w=0.5u l=36u b=0
xrtop19 top19 top20 VSS rsil w=0.5u l=36u b=0
xrtop20 top20 top21 VSS rsil w=0.5u l=36u b=0
xrtop21 top21 top22 VSS rsil w=0.5u l=36u b=0
xrtop22 top22 top23 VSS rsil w=0.5u l=36u b=0
xrtop23 top23 top24 VSS rsil w=0.5u l=36u b=0
xrtop24 top24 top25 VSS rsil w=0.5u l=36u b=0
xrtop25 top25 top26 VSS rsil w=0.5u l=36u b=0
xrtop26 top26 top27 VSS rsil w=0.5u l=36u b=0
xrtop27 top27 top28 VSS rsil w=0.5u l=36u b=0
xrtop28 top28 top29 VSS rsil w=0.5u l=36u b=0
xrtop29 top29 top30 VSS rsil w=0.5u l=36u b=0
xrtop30 top30 top31 VSS rsil w=0.5u l=36u b=0
xrtop31 top31 top32 VSS rsil w=0.5u l=36u b=0
xrtop32 top32 top33 VSS rsil w=0.5u l=36u b=0
xrtop33 top33 top34 VSS rsil w=0.5u l=36u b=0
xrtop34 top34 top35 VSS rsil w=0.5u l=36u b=0
xrtop35 top35 top36 VSS rsil w=0.5u l=36u b=0
xrtop36 top36 top37 VSS rsil w=0.5u l=36u b=0
xrtop37 top37 top38 VSS rsil w=0.5u l=36u b=0
xrtop38 top38 top39 VSS rsil w=0.5u l=36u b=0
xrtop39 top39 top40 VSS rsil w=0.5u l=36u b=0
xrtop40 top40 top41 VSS rsil w=0.5u l=36u b=0
xrtop41 top41 top42 VSS rsil w=0.5u l=36u b=0
xrtop42 top42 top43 VSS rsil w=0.5u l=36u b=0
xrtop43 top43 top44 VSS rsil w=0.5u l=36u b=0
xrtop44 top44 tap24 VSS rsil w=0.5u l=36u b=0
xrtap24 tap24 tap23 VSS rsil w=0.5u l=36u b=0
xrtap23 tap23 tap22 VSS rsil w=0.5u l=36u b=0
xrtap22 tap22 tap21 VSS rsil w=0.5u l=36u b=0
xrtap21 tap21 tap20 VSS rsil w=0.5u l=36u b=0
xrtap20 tap20 tap19 VSS rsil w=0.5u l=36u b=0
xrtap19 tap19 tap18 VSS rsil w=0.5u l=36u b=0
xrtap18 tap18 tap17 VSS rsil w=0.5u l=36u b=0
xrtap17 tap17 tap16 VSS rsil w=0.5u l=36u b=0
xrtap16 tap16 tap15 VSS rsil w=0.5u l=36u b=0
xrtap15 tap15 tap14 VSS rsil w=0.5u l=36u b=0
xrtap14 tap14 tap13 VSS rsil w=0.5u l=36u b=0
xrtap13 tap13 tap12 VSS rsil w=0.5u l=36u b=0
xrtap12 tap12 tap11 VSS rsil w=0.5u l=36u b=0
xrtap11 tap11 tap10 VSS rsil w=0.5u l=36u b=0
xrtap10 tap10 tap9 VSS rsil w=0.5u l=36u b=0
xrtap9 tap9 tap8 VSS rsil w=0.5u l=36u b=0
xrtap8 tap8 tap7 VSS rsil w=0.5u l=36u b=0
xrtap7 tap7 tap6 VSS rsil w=0.5u l=36u b=0
xrtap6 tap6 tap5 VSS rsil w=0.5u l=36u b=0
xrtap5 tap5 tap4 VSS rsil w=0.5u l=36u b=0
xrtap4 tap4 tap3 VSS rsil w=0.5u l=36u b=0
xrtap3 tap3 tap2 VSS rsil w=0.5u l=36u b=0
xrtap2 tap2 tap1 VSS rsil w=0.5u l=36u b=0
xrtap1 tap1 tap0 VSS rsil w=0.5u l=36u b=0
xrbottom0 tap0 bottom1 VSS rsil w=0.5u l=36u b=0
xrbottom1 bottom1 bottom2 VSS rsil w=0.5u l=36u b=0
xrbottom2 bottom2 bottom3 VSS rsil w=0.5u l=36u b=0
xrbottom3 bottom3 bottom4 VSS rsil w=0.5u l=36u b=0
xrbottom4 bottom4 bottom5 VSS rsil w=0.5u l=36u b=0
xrbottom5 bottom5 bottom6 VSS rsil w=0.5u l=36u b=0
xrbottom6 bottom6 bottom7 VSS rsil w=0.5u l=36u b=0
xrbottom7 bottom7 bottom8 VSS rsil w=0.5u l=36u b=0
xrbottom8 bottom8 bottom9 VSS rsil w=0.5u l=36u b=0
xrbottom9 bottom9 bottom10 VSS rsil w=0.5u l=36u b=0
xrbottom10 bottom10 bottom11 VSS rsil w=0.5u l=36u b=0
xrbottom11 bottom11 bottom12 VSS rsil w=0.5u l=36u b=0
xrbottom12 bottom12 bottom13 VSS rsil w=0.5u l=36u b=0
xrbottom13 bottom13 bottom14 VSS rsil w=0.5u l=36u b=0
xrbottom14 bottom14 bottom15 VSS rsil w=0.5u l=36u b=0
xrbottom15 bottom15 bottom16 VSS rsil w=0.5u l=36u b=0
xrbottom16 bottom16 bottom17 VSS rsil w=0.5u l=36u b=0
xrbottom17 bottom17 bottom18 VSS rsil w=0.5u l=36u b=0
xrbottom18 bottom18 bottom19 VSS rsil w=0.5u l=36u b=0
xrbottom19 bottom19 bottom20 VSS rsil w=0.5u l=36u b=0
xrbottom20 bottom20 bottom21 VSS rsil w=0.5u l=36u b=0
xrbottom21 bottom21 bottom22 VSS rsil w=0.5u l=36u b=0
xrbottom22 bottom22 bottom23 VSS rsil w=0.5u l=36u b=0
xrbottom23 bottom23 bottom24 VSS rsil w=0.5u l=36u b=0
xrbottom24 bottom24 bottom25 VSS rsil w=0.5u l=36u b=0
xrbottom25 bottom25 bottom26 VSS rsil w=0.5u l=36u b=0
xrbottom26 bottom26 bottom27 VSS rsil w=0.5u l=36u b=0
xrbottom27 bottom27 bottom28 VSS rsil w=0.5u l=36u b=0
xrbottom28 bottom28 bottom29 VSS rsil w=0.5u l=36u b=0
xrbottom29 bottom29 bottom30 VSS rsil w=0.5u l=36u b=0
xrbottom30 bottom30 bottom31 VSS rsil w=0.5u l=36u b=0
xrbottom31 bottom31 bottom32 VSS rsil w=0.5u l=36u b=0
xrbottom32 bottom32 bottom33 VSS rsil w=0.5u l=36u b=0
xrbottom33 bottom33 bottom34 VSS rsil w=0.5u l=36u b=0
xrbottom34 bottom34 bottom35 VSS rsil w=0.5u l=36u b=0
xrbottom35 bottom35 bottom36 VSS rsil w=0.5u l=36u b=0
xrbottom36 bottom36 bottom37 VSS rsil w=0.5u l=36u b=0
xrbottom37 bottom37 bottom38 VSS rsil w=0.5u l=36u b=0
xrbottom38 bottom38 bottom39 VSS rsil w=0.5u l=36u b=0
xrbottom39 bottom39 bottom40 VSS rsil w=0.5u l=36u b=0
xrbottom40 bottom40 bottom41 VSS rsil w=0.5u l=36u b=0
xrbottom41 bottom41 bottom42 VSS rsil w=0.5u l=36u b=0
xrbottom42 bottom42 bottom43 VSS rsil w=0.5u l=36u b=0
xrbottom43 bottom43 bottom44 VSS rsil w=0.5u l=36u b=0
xrbottom44 bottom44 REFN VSS rsil w=0.5u l=36u b=0

* peak tree, code c selects tap c + 8
xmnpeak0_0lo peak0_0 t0b tap8 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_0lo peak0_0 T0 tap8 VDD sg13_lv_pmos w=0.5u l=0.13u
* Transmission gates, because an NMOS alone barely conducts at 0.6 V on a
* 1.08 V supply. Minimum size, since only gates load RPK and RVL.
xmnpeak0_0hi peak0_0 T0 tap9 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_0hi peak0_0 t0b tap9 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_1lo peak0_1 t0b tap10 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_1lo peak0_1 T0 tap10 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_1hi peak0_1 T0 tap11 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_1hi peak0_1 t0b tap11 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_2lo peak0_2 t0b tap12 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_2lo peak0_2 T0 tap12 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_2hi peak0_2 T0 tap13 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_2hi peak0_2 t0b tap13 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_3lo peak0_3 t0b tap14 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_3lo peak0_3 T0 tap14 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_3hi peak0_3 T0 tap15 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_3hi peak0_3 t0b tap15 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_4lo peak0_4 t0b tap16 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_4lo peak0_4 T0 tap16 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_4hi peak0_4 T0 tap17 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_4hi peak0_4 t0b tap17 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_5lo peak0_5 t0b tap18 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_5lo peak0_5 T0 tap18 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_5hi peak0_5 T0 tap19 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_5hi peak0_5 t0b tap19 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_6lo peak0_6 t0b tap20 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_6lo peak0_6 T0 tap20 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_6hi peak0_6 T0 tap21 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_6hi peak0_6 t0b tap21 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_7lo peak0_7 t0b tap22 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_7lo peak0_7 T0 tap22 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak0_7hi peak0_7 T0 tap23 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak0_7hi peak0_7 t0b tap23 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak1_0lo peak1_0 t1b peak0_0 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak1_0lo peak1_0 T1 peak0_0 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak1_0hi peak1_0 T1 peak0_1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak1_0hi peak1_0 t1b peak0_1 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak1_1lo peak1_1 t1b peak0_2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak1_1lo peak1_1 T1 peak0_2 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak1_1hi peak1_1 T1 peak0_3 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak1_1hi peak1_1 t1b peak0_3 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak1_2lo peak1_2 t1b peak0_4 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak1_2lo peak1_2 T1 peak0_4 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak1_2hi peak1_2 T1 peak0_5 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak1_2hi peak1_2 t1b peak0_5 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak1_3lo peak1_3 t1b peak0_6 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak1_3lo peak1_3 T1 peak0_6 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak1_3hi peak1_3 T1 peak0_7 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak1_3hi peak1_3 t1b peak0_7 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak2_0lo peak2_0 t2b peak1_0 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak2_0lo peak2_0 T2 peak1_0 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak2_0hi peak2_0 T2 peak1_1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak2_0hi peak2_0 t2b peak1_1 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak2_1lo peak2_1 t2b peak1_2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak2_1lo peak2_1 T2 peak1_2 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak2_1hi peak2_1 T2 peak1_3 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak2_1hi peak2_1 t2b peak1_3 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak3_0lo RPK t3b peak2_0 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak3_0lo RPK T3 peak2_0 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnpeak3_0hi RPK T3 peak2_1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmppeak3_0hi RPK t3b peak2_1 VDD sg13_lv_pmos w=0.5u l=0.13u

* valley tree, code c selects tap 16 - c
xmnvalley0_0lo valley0_0 t0b tap16 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_0lo valley0_0 T0 tap16 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_0hi valley0_0 T0 tap15 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_0hi valley0_0 t0b tap15 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_1lo valley0_1 t0b tap14 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_1lo valley0_1 T0 tap14 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_1hi valley0_1 T0 tap13 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_1hi valley0_1 t0b tap13 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_2lo valley0_2 t0b tap12 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_2lo valley0_2 T0 tap12 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_2hi valley0_2 T0 tap11 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_2hi valley0_2 t0b tap11 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_3lo valley0_3 t0b tap10 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_3lo valley0_3 T0 tap10 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_3hi valley0_3 T0 tap9 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_3hi valley0_3 t0b tap9 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_4lo valley0_4 t0b tap8 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_4lo valley0_4 T0 tap8 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_4hi valley0_4 T0 tap7 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_4hi valley0_4 t0b tap7 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_5lo valley0_5 t0b tap6 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_5lo valley0_5 T0 tap6 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_5hi valley0_5 T0 tap5 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_5hi valley0_5 t0b tap5 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_6lo valley0_6 t0b tap4 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_6lo valley0_6 T0 tap4 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_6hi valley0_6 T0 tap3 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_6hi valley0_6 t0b tap3 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_7lo valley0_7 t0b tap2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_7lo valley0_7 T0 tap2 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley0_7hi valley0_7 T0 tap1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley0_7hi valley0_7 t0b tap1 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley1_0lo valley1_0 t1b valley0_0 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley1_0lo valley1_0 T1 valley0_0 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley1_0hi valley1_0 T1 valley0_1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley1_0hi valley1_0 t1b valley0_1 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley1_1lo valley1_1 t1b valley0_2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley1_1lo valley1_1 T1 valley0_2 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley1_1hi valley1_1 T1 valley0_3 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley1_1hi valley1_1 t1b valley0_3 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley1_2lo valley1_2 t1b valley0_4 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley1_2lo valley1_2 T1 valley0_4 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley1_2hi valley1_2 T1 valley0_5 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley1_2hi valley1_2 t1b valley0_5 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley1_3lo valley1_3 t1b valley0_6 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley1_3lo valley1_3 T1 valley0_6 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley1_3hi valley1_3 T1 valley0_7 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley1_3hi valley1_3 t1b valley0_7 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley2_0lo valley2_0 t2b valley1_0 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley2_0lo valley2_0 T2 valley1_0 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley2_0hi valley2_0 T2 valley1_1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley2_0hi valley2_0 t2b valley1_1 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley2_1lo valley2_1 t2b valley1_2 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley2_1lo valley2_1 T2 valley1_2 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley2_1hi valley2_1 T2 valley1_3 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley2_1hi valley2_1 t2b valley1_3 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley3_0lo RVL t3b valley2_0 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley3_0lo RVL T3 valley2_0 VDD sg13_lv_pmos w=0.5u l=0.13u
xmnvalley3_0hi RVL T3 valley2_1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmpvalley3_0hi RVL t3b valley2_1 VDD sg13_lv_pmos w=0.5u l=0.13u

* output wires
xcrpk RPK VSS cparasitic c=10f
xcrvl RVL VSS cparasitic c=10f

.ends trim_dac
