* comparator, PMOS pair with cross-coupled loads and CMOS output buffer
.subckt comparator VDD VSS INP INN IB OUT

* bias
xmb   IB IB VSS VSS sg13_lv_nmos w=1.5u l=1u m=2        $ IB diode 10 uA, gm/ID 12
xmbn  PB IB VSS VSS sg13_lv_nmos w=1.5u l=1u m=2        $ 10 uA into the PMOS diode
xmbp  PB PB VDD VDD sg13_lv_pmos w=2u l=1u m=2          $ 10 uA diode, gm/ID 10
xmt   TS PB VDD VDD sg13_lv_pmos w=2u l=1u m=2          $ tail 10 uA

* input pair
* PMOS because ENV and VTH sit between 0.04 and 0.45 V.
xm1   DA INP TS VDD sg13_lv_pmos w=5u l=0.5u            $ gm/ID 15 at 5 uA
xm2   DB INN TS VDD sg13_lv_pmos w=5u l=0.5u            $ matched to xm1

* loads with positive feedback
xmda  DA DA VSS VSS sg13_lv_nmos w=1u l=0.5u            $ diode
xmdb  DB DB VSS VSS sg13_lv_nmos w=1u l=0.5u            $ diode
xmxa  DA DB VSS VSS sg13_lv_nmos w=1.37u l=0.5u            $ 1.37 times the diode gives 20 to 27 mV of hysteresis
xmxb  DB DA VSS VSS sg13_lv_nmos w=1.37u l=0.5u            $ matched to xmxa

* differential to single-ended
xmoa  PA DA VSS VSS sg13_lv_nmos w=1u l=0.5u            $ copy of the A diode
xmob  OA DB VSS VSS sg13_lv_nmos w=1u l=0.5u            $ copy of the B diode
xmpa  PA PA VDD VDD sg13_lv_pmos w=2u l=0.5u            $ diode, about 5 uA
xmpb  OA PA VDD VDD sg13_lv_pmos w=2u l=0.5u            $ 1:1

* output buffer
xmi1n O1 OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ small gate on the slow node
xmi1p O1 OA VDD VDD sg13_lv_pmos w=0.6u l=0.13u         $ twice the NMOS width for equal edges
xmi2n O2 O1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u         $ fan-out 2
xmi2p O2 O1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u         $ twice the NMOS width
xmi3n OUT O2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u        $ drives the 100 fF DATA load
xmi3p OUT O2 VDD VDD sg13_lv_pmos w=3u l=0.13u          $ twice the NMOS width

* wire loads
xwa   OA VSS cparasitic c=5f
xwo   OUT VSS cparasitic c=10f
.ends comparator
