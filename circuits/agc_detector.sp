* agc_detector: peak and valley detectors with a differential difference amplifier

* Peak hold track loop. SENSE is the hold as read back by the error pairs,
* tied to HOLD in the block and opened only by the loop-gain testbench.
.subckt agc_peak_track VDD VSS INP INN REF HOLD SENSE CLREF FAST IB

* bias
xmbias IB IB VSS VSS sg13_lv_nmos w=2u l=2u m=20
* 10 uA diode in 0.5 uA units, gm/ID about 20 for low tail headroom
xmtaila taila IB VSS VSS sg13_lv_nmos w=2u l=2u m=28
* 14 uA tail, pair A
xmtailb tailb IB VSS VSS sg13_lv_nmos w=2u l=2u m=28
* 14 uA tail, pair B, equal to pair A
xmtailc tailc IB VSS VSS sg13_lv_nmos w=2u l=2u m=4
* 2 uA clamp comparator tail
xmsmall small IB VSS VSS sg13_lv_nmos w=2u l=2u m=1
* 0.5 uA into the slow-current diode
xmsmallp small small VDD VDD sg13_lv_pmos w=1u l=2u
* 0.5 uA PMOS diode
xmslowp slowbias small VDD VDD sg13_lv_pmos w=1u l=2u
* 0.5 uA copy into the 20-unit NMOS diode
xmslown slowbias slowbias VSS VSS sg13_lv_nmos w=0.5u l=2u m=34
* 25 nA a unit (34 units carry the 0.85 uA copy), small so it settles within the supply ramp

* error pairs, side 1 charges the hold
* Pair A takes INP against the hold and pair B REF against INN, so at the
* peak both pairs sit within about 100 mV of balance instead of at the full
* amplitude. The pairs then stay in their high-gain range, and the mirror
* and tail errors are divided by the full pair gm.
xm1a x INP taila VSS sg13_lv_nmos w=2u l=1u m=2
* 4 um2 for 1.95 mV of threshold spread, gm/ID about 16 at 7 uA
xm2a d2 SENSE taila VSS sg13_lv_nmos w=2u l=1u m=2
xm1b x REF tailb VSS sg13_lv_nmos w=2u l=1u m=2
xm2b d2 INN tailb VSS sg13_lv_nmos w=2u l=1u m=2
* The follower drops the mirror gate below d2, so xmp2 works near the drain
* voltage that xmp1 has while the hold charges. The hold error follows the
* difference of the two drains at about 0.15 mV per mV.
xmp2 d2 mirror VDD VDD sg13_lv_pmos w=1u l=0.5u m=4
* Four units each. The lower gate drive lifts d2 by about 0.13 V towards x,
* which halves x - d2 at ff, 85 C, where the held level ran high.
xmp1 x mirror VDD VDD sg13_lv_pmos w=1u l=0.5u m=4
xmfollow VDD d2 mirror VSS sg13_lv_nmos w=10u l=0.5u
* level shift, sets the drain voltage of xmp2
xmfollowbias mirror IB VSS VSS sg13_lv_nmos w=2u l=2u m=16
* 8 uA for the mirror pole

* rectifying mirror onto the hold
* The surplus diode only conducts what side 1 draws beyond side 2, so the hold
* is charged while the input exceeds the held level and is never pulled down.
* L=0.5 cuts the idle current of the nine charge units at ff, 85 C, where
* x sits only about 0.12 V below VDD. At L=0.13 they leaked 16 nA.
xmd x x VDD VDD sg13_lv_pmos w=0.3u l=0.5u
* surplus diode
xmch HOLD x VDD VDD sg13_lv_pmos w=0.3u l=0.5u m=9
* charge device, ratio 9 sets the track-loop bandwidth against the pair gm

* hold capacitor
xchold HOLD VSS cap_cmim w=23u l=23u
* 0.80 pF plus about 30 fF of devices, 25 nA bleed gives 30 mV/us

* steady bleed and fast release
xmbleed HOLD slowbias VSS VSS sg13_lv_nmos w=0.5u l=2u
* one 25 nA unit
xmfast HOLD FAST fastsrc VSS sg13_lv_nmos w=0.5u l=0.13u
* release switch
xmfastsrc fastsrc slowbias VSS VSS sg13_lv_nmos w=0.5u l=2u m=8
* eight units, 200 nA, about 240 mV/us

* hold clamp
* The CLREF side is wider, so the comparator trips with the hold above CLREF.
* Its output then lifts the surplus diode node and stops charging.
xmc1 clampout HOLD tailc VSS sg13_lv_nmos w=1u l=0.5u
* hold side
xmc2 clampd CLREF tailc VSS sg13_lv_nmos w=3u l=0.5u
* 3 times wider for the clamp offset
xmcp2 clampd clampd VDD VDD sg13_lv_pmos w=1u l=0.5u
* comparator load diode
xmcp1 clampout clampd VDD VDD sg13_lv_pmos w=1u l=0.5u
* comparator load output
* The comparator output only falls to its tail node, about 0.45 V below the
* hold, where the pull-up gives less than the surplus at the slow corner and
* the hold runs on towards VDD. A buffer with a high threshold restores the swing.
xmbufp1 clampmid clampout VDD VDD sg13_lv_pmos w=1u l=0.5u
xmbufn1 clampmid clampout VSS VSS sg13_lv_nmos w=0.3u l=1u
* weak NMOS puts the threshold near 0.65 V, above the comparator's low level
xmbufp2 clampgate clampmid VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmbufn2 clampgate clampmid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter, drives only the pull-up gate
xmpull x clampgate VDD VDD sg13_lv_pmos w=1u l=0.13u
* sources more than the 28 uA surplus with the gate at VSS, kept small for the gate node

.ends agc_peak_track


* Valley hold track loop, the complement of the peak loop with an NMOS
* discharge device. HOLD is the valley hold, returned to VDD so that it
* starts at VDD with the supply ramp.
.subckt agc_valley_track VDD VSS INP INN REF HOLD SENSE CLREF FASTB IB

* bias
xmbias IB IB VSS VSS sg13_lv_nmos w=2u l=2u m=20
* 10 uA diode in 0.5 uA units
xmtaila taila IB VSS VSS sg13_lv_nmos w=2u l=2u m=28
* 14 uA tail, pair A
xmtailb tailb IB VSS VSS sg13_lv_nmos w=2u l=2u m=28
* 14 uA tail, pair B, equal to pair A
xmsmall slowbias IB VSS VSS sg13_lv_nmos w=2u l=2u m=1
* 0.5 uA into the slow-current diode
xmslowp slowbias slowbias VDD VDD sg13_lv_pmos w=0.5u l=2u m=37
* 25 nA a unit (37 units), small gate area so it settles within the supply ramp
xmpbias pbias IB VSS VSS sg13_lv_nmos w=2u l=2u m=4
* 2 uA into the PMOS bias diode
xmpbiasd pbias pbias VDD VDD sg13_lv_pmos w=2u l=1u
* 2 uA diode for the clamp and level shift
xmtailc tailc pbias VDD VDD sg13_lv_pmos w=2u l=1u
* 2 uA clamp comparator tail

* error pairs, side 1 discharges the hold
* Both pairs sit at the full amplitude here, so they run at gm/ID about 9
* to stay out of full switching at 260 mV.
xm1a x INN taila VSS sg13_lv_nmos w=1u l=2u m=3
* Pair A is outside the track loop here. Its third unit raises its gm
* against the sensing pair and takes back the held-level shift of the wider mirror.
xm2a d2 INP taila VSS sg13_lv_nmos w=1u l=2u m=3
xm1b x senseup tailb VSS sg13_lv_nmos w=1u l=2u m=2
xm2b d2 refup tailb VSS sg13_lv_nmos w=1u l=2u m=2

* level shift of the valley hold and its reference
* Pair B would have no tail headroom at 0.4 to 0.6 V, so both of its inputs
* are lifted by about 0.33 V through matched followers in their own wells.
xmshiftsense VSS SENSE senseup senseup sg13_lv_pmos w=10u l=0.5u m=2
* weak inversion, low Vsg, 10 um2 for 0.7 mV of spread
xmshiftref VSS REF refup refup sg13_lv_pmos w=10u l=0.5u m=2
* matched to xmshiftsense
xmshiftsensebias senseup pbias VDD VDD sg13_lv_pmos w=2u l=1u
* 2 uA
xmshiftrefbias refup pbias VDD VDD sg13_lv_pmos w=2u l=1u
* 2 uA
xmp2 d2 mirror VDD VDD sg13_lv_pmos w=1u l=0.5u m=4
* mirror input, level-shifted and four units as in the peak loop. Each unit
* costs loop gain in the 30 uA attack at slow, 85 C (2.3 at two units, 1.2 at
* four), and at L=0.3 it falls below one.
xmp1 x mirror VDD VDD sg13_lv_pmos w=1u l=0.5u m=4
* mirror output
xmfollow VDD d2 mirror VSS sg13_lv_nmos w=10u l=0.5u
* level shift as in the peak loop
xmfollowbias mirror IB VSS VSS sg13_lv_nmos w=2u l=2u m=16
* 8 uA, as in the peak loop

* rectifying mirror onto the hold
* The pairs work as in the peak loop, and the surplus is turned over once
* more to pull the hold down. The NMOS pairs have no headroom for an NMOS
* surplus diode.
xmd x x VDD VDD sg13_lv_pmos w=0.5u l=0.3u
* surplus diode, wider than in the peak loop for the 30 uA attack at slow, 1.08 V
xmturn turn x VDD VDD sg13_lv_pmos w=0.5u l=0.3u m=8
* ratio 8. At 7 the attack current saturates the pairs at slow, 85 C.
xmturnd turn turn VSS VSS sg13_lv_nmos w=0.5u l=0.3u
* turning diode, 1:1 with the discharge device. The small gate keeps the
* turning pole above the 12 MHz crossover that the loop has at the bleed current.
xmch HOLD turn VSS VSS sg13_lv_nmos w=0.5u l=0.3u
* discharge device, L=0.3 for low off leakage at ff, 85 C
xmturnsink turn IB VSS VSS sg13_lv_nmos w=0.25u l=2u m=2
* about 120 nA. It empties the turning node between recharges, because the
* leakage of xmturn otherwise reaches the hold and cancels the bleed (ff, 85 C).
* Its share in the surplus diode sets the loop gain, and at 180 nA the closed
* valley loop had 42 to 44 degrees of margin on the drawn core.

* hold capacitor
xchold VDD HOLD cap_cmim w=23u l=23u
* returned to VDD for the power-up state

* steady bleed and fast release
xmbleed HOLD slowbias VDD VDD sg13_lv_pmos w=0.5u l=2u
* one 25 nA unit
xmfast HOLD FASTB fastsrc VDD sg13_lv_pmos w=0.5u l=0.13u
* release switch
xmfastsrc fastsrc slowbias VDD VDD sg13_lv_pmos w=0.5u l=2u m=8
* 200 nA

* hold clamp
xmc1 clampd HOLD tailc VDD sg13_lv_pmos w=1u l=0.5u
* hold side
xmc2 clampout CLREF tailc VDD sg13_lv_pmos w=2u l=0.5u
* 2 times wider for the clamp offset
xmcn2 clampd clampd VSS VSS sg13_lv_nmos w=1u l=0.5u
* comparator load diode
xmcn1 clampout clampd VSS VSS sg13_lv_nmos w=1u l=0.5u
* comparator load output
* The comparator output idles near its tail node (about 0.83 V), which
* would leave the pull-up half on, so it is buffered to full swing.
xmbufp1 clampmid clampout VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xmbufn1 clampmid clampout VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* long L limits the crowbar current at the idle level
xmbufp2 clampgate clampmid VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmbufn2 clampgate clampmid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter, drives only the pull-up gate
xmpull x clampgate VDD VDD sg13_lv_pmos w=1u l=0.13u
* sources more than the 28 uA surplus with the gate at VSS

.ends agc_valley_track


.subckt agc_detector VDD VSS INP INN REFP REFN RPK RVL IB VC

* bias
* The bias current goes straight into the diode of the peak loop, and the
* rest of the block mirrors from that diode (32 um wide for 10 uA).
xmnp0 pbias IB VSS VSS sg13_lv_nmos w=2u l=2u m=4
* 2 uA into the PMOS diode
xmp0 pbias pbias VDD VDD sg13_lv_pmos w=2u l=1u m=2
* 1 uA units
xmibvalley ibvalley pbias VDD VDD sg13_lv_pmos w=2u l=1u m=10
* 10 uA for the valley loop
xmnp3 vcbias IB VSS VSS sg13_lv_nmos w=2u l=2u m=2
* about 1.3 uA into the rate diode (the copy works at a higher drain voltage than the 0.5 uA units), sets every VC rate
xmp3 vcbias vcbias VDD VDD sg13_lv_pmos w=0.5u l=2u m=10
* about 135 nA units for the gain-down rates
xmpn3 upbias vcbias VDD VDD sg13_lv_pmos w=0.5u l=2u
* about 135 nA into the gain-up diode
xmn3 upbias upbias VSS VSS sg13_lv_nmos w=0.5u l=2u m=12
* about 12 nA units for the gain-up rate

* detectors
xpeak VDD VSS INP INN RPK vpk vpk REFP fast IB agc_peak_track
xvalley VDD VSS INP INN RVL vvl vvl REFN fastb ibvalley agc_valley_track

* DDA, NMOS pair on the peak hold
* Every pair drain sees a diode, so a saturated error can not starve one
* side of a pair and corrupt the fast threshold. Each pair is compared with
* itself, so the two tail currents need not match.
xmdtn dtailn IB VSS VSS sg13_lv_nmos w=2u l=2u m=4
* 2 uA
xmdn1 peakbranch vpk dtailn VSS sg13_lv_nmos w=4u l=1u m=2
* weak inversion, gm/ID about 22, 8 um2 for 1.4 mV of spread
xmdn2 refpbranch REFP dtailn VSS sg13_lv_nmos w=4u l=1u m=2
xmdpd1 peakbranch peakbranch VDD VDD sg13_lv_pmos w=6u l=4u m=2
* peak branch diode, wide for a low VSG, so the pair on a hold near its clamp
* keeps its drain headroom at 1.08 V
xmdpd2 refpbranch refpbranch VDD VDD sg13_lv_pmos w=6u l=4u m=2
* REFP branch diode
xmdpf refpflip refpbranch VDD VDD sg13_lv_pmos w=6u l=4u m=2
* REFP branch turned over
xmdnf refpflip refpflip VSS VSS sg13_lv_nmos w=1u l=4u m=2
* REFP branch as a sink
* Diodes and copies are long and in strong inversion, so their spread
* refers to well under 1 mV at the weak-inversion pairs.

* DDA, PMOS pair on the valley hold
xmdtp dtailp pbias VDD VDD sg13_lv_pmos w=2u l=1u m=2
* 2 uA
xmdp1 valleybranch vvl dtailp VDD sg13_lv_pmos w=4u l=1u m=2
* gm/ID about 22, 8 um2
xmdp2 refnbranch REFN dtailp VDD sg13_lv_pmos w=4u l=1u m=2
xmdnd1 valleybranch valleybranch VSS VSS sg13_lv_nmos w=1u l=4u m=2
* valley branch diode
xmdnd2 refnbranch refnbranch VSS VSS sg13_lv_nmos w=1u l=4u m=2
* REFN branch diode
xmdnv valleyflip valleybranch VSS VSS sg13_lv_nmos w=1u l=4u m=2
* valley branch turned over
xmdpv valleyflip valleyflip VDD VDD sg13_lv_pmos w=1u l=4u m=2
* valley branch as a source

* balance node
* err takes the net current of the four unit copies, about 19 nA per mV of
* DDA error at typical. Two class-AB followers hold it at a set level and
* pass the surplus and the deficit on. Their standing currents are equal
* wherever the net current is zero, so only the mismatch of the two 4 nA
* output paths adds to the loop offset.
xmerr1 err peakbranch VDD VDD sg13_lv_pmos w=6u l=4u m=2
xmerr2 err valleyflip VDD VDD sg13_lv_pmos w=1u l=4u m=2
xmerr3 err refpflip VSS VSS sg13_lv_nmos w=1u l=4u m=2
xmerr4 err refnbranch VSS VSS sg13_lv_nmos w=1u l=4u m=2
* unit copies of the four branches
xmsplitn upin splitn err VSS sg13_lv_nmos w=0.5u l=1u
* one replica unit, small for little load on err; passes the deficit
xmsplitp downin splitp err err sg13_lv_pmos w=2u l=1u
* one replica unit, passes the surplus. Its own well at err removes the body
* effect, and 2 um width keeps 0.09 V on the replica sink at ss, 1.08 V, 0 C.

* follower bias
* The replica stack sets the followers' gates one NMOS and one PMOS drop
* apart, so each follower carries about 25 nA at balance.
xmsplitsrc splitn vcbias VDD VDD sg13_lv_pmos w=0.5u l=2u
* one rate unit, about 150 nA
xmsplitnd splitn splitn splitlevel VSS sg13_lv_nmos w=0.5u l=1u m=6
* six units of xmsplitn, about 25 nA each
xmsplitpd splitp splitp splitlevel splitlevel sg13_lv_pmos w=2u l=1u
* one unit of xmsplitp, in its own well like it
xmsplitsink splitp upbias VSS VSS sg13_lv_nmos w=0.5u l=2u m=2
* two gain-up units, about 25 nA

* balance level
* The copies' output conductance moves the balance by about 1 mV of DDA
* error for every 28 mV on err. A self-biased inverter puts err where the
* copies balance, which follows (VDD + VGSn - VSGp) / 2 over the corners.
xmlevelp splitlevel splitlevel VDD VDD sg13_lv_pmos w=1.5u l=8u
xmleveln splitlevel splitlevel VSS VSS sg13_lv_nmos w=1u l=8u
* width ratio sets the trip within 30 mV of the copies' balance at every
* corner, L=8 keeps the current at 1.3 uA (2.4 uA at fast, 0 C)

* gain-down path
xmdownd downin downin VSS VSS sg13_lv_nmos w=0.5u l=4u
* 1:1 at the follower current, ten times the off current at ff, 85 C
xmdowncopy downcas downin VSS VSS sg13_lv_nmos w=0.5u l=4u
* unit of xmdownd
xmdowncas downmid splitlevel downcas VSS sg13_lv_nmos w=0.5u l=1u
* unit of xmsplitn as cascode, so the copy's drain sits near the diode's.
* Without it the copy read 36% high, which moved the balance by 0.4 mV of
* DDA error.
xmdownlimd downlimd vcbias VDD VDD sg13_lv_pmos w=0.5u l=6u m=6
* one limit source for each diode unit
xmdownmir downmid downmid downlimd VDD sg13_lv_pmos w=0.5u l=2u m=6
* six units against one, the path's 1/6
xmdownlim downlim vcbias VDD VDD sg13_lv_pmos w=0.5u l=6u
* the former slow gain-down source, about 45 nA. Both sides of the last
* mirror sit on equal sources, so the ratio holds below the limit.
xmdownout VC downmid downlim VDD sg13_lv_pmos w=0.5u l=2u
* unit of xmdownmir, about 3 nA per mV of DDA error into VC

* gain-up path
xmupmir upin upin VDD VDD sg13_lv_pmos w=0.5u l=2u m=6
* six units against one, the path's 1/6
xmupcopy upmid upin VDD VDD sg13_lv_pmos w=0.5u l=2u
* unit of xmupmir
xmupd upmid upgate uplimd VSS sg13_lv_nmos w=0.5u l=4u
* 1:1 at about 4 nA, L=4 for 2 um2 of matching
xmuplimd uplimd upbias VSS VSS sg13_lv_nmos w=0.5u l=2u
* limit source on the diode side, equal to xmuplim
xmupfollow VDD upmid upgate VSS sg13_lv_nmos w=0.5u l=0.5u
* Its VGS keeps the diode's drain about 0.35 V up. At ff, 85 C the diode
* carries little more than its own off current and would not saturate.
xmupfollowbias upgate upbias VSS VSS sg13_lv_nmos w=0.5u l=2u m=8
* eight gain-up units, about 100 nA for the two L=4 gates
xmupout VC upgate uplim VSS sg13_lv_nmos w=0.5u l=4u
* unit of xmupd
xmuplim uplim upbias VSS VSS sg13_lv_nmos w=0.5u l=2u
* the former gain-up source, which limits the output to about 12 nA

* fast threshold node
* Three copies of the same branches against 2.5 uA, so the fast threshold
* (about 30 mV of DDA error) moves with the pair offsets and the trim.
xmthr1 thr peakbranch VDD VDD sg13_lv_pmos w=6u l=4u m=6
xmthr2 thr valleyflip VDD VDD sg13_lv_pmos w=1u l=4u m=6
xmthr3 thr refpflip VSS VSS sg13_lv_nmos w=1u l=4u m=6
xmthr4 thr refnbranch VSS VSS sg13_lv_nmos w=1u l=4u m=6
* three copies of each branch
xmthr thr IB VSS VSS sg13_lv_nmos w=2u l=2u m=5
* 2.5 uA threshold

* fast decision
xminvp3 fastb thr VDD VDD sg13_lv_pmos w=0.5u l=0.5u
xminvn3 fastb thr VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* L=0.5 keeps the crowbar current low while thr passes mid-rail
xminvp4 fast fastb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xminvn4 fast fastb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter: fastb already swings rail to rail, and FAST drives only
* the peak hold's 0.5 by 0.13 um release gate

* fast gain-down
xmfastsrc fastsrc vcbias VDD VDD sg13_lv_pmos w=0.5u l=2u m=4
* four units, about 65 mV/us in all while fast
* Six units over-cut the start-up by 2 dB at typical before the holds released.
xmfastsw VC fastb fastsrc VDD sg13_lv_pmos w=0.5u l=0.5u
* on beyond the fast threshold. L=0.5 cuts its off current at ff, 85 C from
* about 2 nA to 0.2 nA, under a tenth of the band's 3 nA per mV.

* loop capacitor
xcloop1 VC VSS cap_cmim w=57.26u l=57.26u
xcloop2 VC VSS cap_cmim w=57.26u l=57.26u
* 9.8 pF in two halves under the 8 pF limit of one MIM, sets every VC rate with the mirror units above

.ends agc_detector
