* rectifier, full-wave current rectifier with envelope filter, test point and threshold replica
.subckt rectifier VDD VSS INP INN IB ENV VTH TP

* bias mirror, unit 5 uA
xmb   IB IB VSS VSS sg13_lv_nmos w=3u l=2u m=2        $ IB diode 10 uA, L 2u for copy accuracy
xmtp  SP IB VSS VSS sg13_lv_nmos w=3u l=2u m=2        $ 10 uA, Vdsat near 0.15 V
xmtn  SN IB VSS VSS sg13_lv_nmos w=3u l=2u m=2        $ 10 uA
xmka  RA IB VSS VSS sg13_lv_nmos w=3.06u l=2u m=2       $ 2% wider than the tail, leaves 0.2 uA standing at typical
xmkb  RB IB VSS VSS sg13_lv_nmos w=3.06u l=2u m=2       $ matched to xmka

* degenerated pair, 4.9 uA peak at 200 mV
xm1   DA INP SP VSS sg13_lv_nmos w=3.5u l=0.5u          $ gm/ID 16 at 10 uA, small input load
xm2   DB INN SN VSS sg13_lv_nmos w=3.5u l=0.5u          $ matched to xm1
xrs   SP SN VSS rsil w=0.5u l=2000u b=0                  $ 27.5k, about twice 2/gm

* drain currents copied to the rectifying nodes
xmpa  DA DA VDD VDD sg13_lv_pmos w=2u l=1u m=2          $ 10 uA diode, L 1u, L 2u cost 7% of ENV at 20 MHz
xmpb  DB DB VDD VDD sg13_lv_pmos w=2u l=1u m=2          $ matched to xmpa
xmca  RA DA VDD VDD sg13_lv_pmos w=2u l=1u m=2          $ 1:1 copy
xmcb  RB DB VDD VDD sg13_lv_pmos w=2u l=1u m=2          $ 1:1 copy

* full-wave sum
* Each diode takes only the excess of the copy over the sink, so one side conducts
* per half cycle. The standing current keeps both diodes near turn-on.
xmna  RA RA VSS VSS sg13_lv_nmos w=0.5u l=1u m=2        $ 0.2 to 8 uA, small gate area for a fast node
xmnb  RB RB VSS VSS sg13_lv_nmos w=0.5u l=1u m=2        $ matched to xmna
xmoa  ES RA VSS VSS sg13_lv_nmos w=0.5u l=1u m=2        $ 1:1
xmob  ES RB VSS VSS sg13_lv_nmos w=0.5u l=1u m=2        $ 1:1
xmpe  ES ES VDD VDD sg13_lv_pmos w=4u l=2u m=2          $ summed current, about 3 uA, L 2u against DIBL at low current
xmpf  ENV ES VDD VDD sg13_lv_pmos w=4u l=2u m=2          $ envelope copy
xmpt  TP ES VDD VDD sg13_lv_pmos w=4u l=2u m=2          $ test point copy

* envelope filter, pole near 4 MHz
* The rsil's own capacitance is most of the filter, so the cmim is small.
xrenv ENV VSS VSS rsil w=0.5u l=7290u b=0                $ 100k, ENV near 0.28 V at 200 mV
xcenv ENV VSS cap_cmim w=5u l=5u                         $ 37 fF, with the rsil's own capacitance sets the pole

* test point level
xrtp  TP VSS VSS rsil w=0.5u l=13110u b=0                $ 1.8 times xrenv, TP near 0.5 V at 200 mV

* replica input, 63 mV across xrqm
* A VDD divider with 5 uA injected keeps the drop steady, because rsil is high
* where VDD is low.
xmsn  SD IB VSS VSS sg13_lv_nmos w=3u l=2u            $ 5 uA
xmsd  SD SD VDD VDD sg13_lv_pmos w=2u l=1u              $ 5 uA diode
xmsc  QA SD VDD VDD sg13_lv_pmos w=2u l=1u              $ 5 uA injected
xrqa  VDD QA VSS rsil w=0.5u l=8740u b=0                $ 122k upper leg
xrqm  QA QB VSS rsil w=0.5u l=458u b=0                  $ 6.4k, the replica's DC input
xrqb  QB VSS VSS rsil w=0.5u l=4458u b=0                $ 62k lower leg
xcq   QA VSS cap_cmim w=10u l=10u                       $ 0.15 pF, filters supply noise on the divider

* half-scale replica of one side, DC input
xmrt1 RSP IB VSS VSS sg13_lv_nmos w=3u l=2u           $ tail 5 uA
xmrt2 RSN IB VSS VSS sg13_lv_nmos w=3u l=2u           $ tail 5 uA
xmr1  RDA QA RSP VSS sg13_lv_nmos w=1.75u l=0.5u        $ half of xm1
xmr2  RDB QB RSN VSS sg13_lv_nmos w=1.75u l=0.5u        $ half of xm2
xrrs  RSP RSN VSS rsil w=0.5u l=4000u b=0               $ 56k, twice the main degeneration at half current
xmrp  RDA RDA VDD VDD sg13_lv_pmos w=2u l=1u            $ half of xmpa
xmrc  RRA RDA VDD VDD sg13_lv_pmos w=2u l=1u            $ half of xmca
xmrq  RDB RDB VDD VDD sg13_lv_pmos w=2u l=1u            $ half of xmpb, keeps the pair drains matched
xmrk  RRA IB VSS VSS sg13_lv_nmos w=3.06u l=2u          $ half of xmka
xmrn  RRA RRA VSS VSS sg13_lv_nmos w=0.5u l=1u          $ half of xmna
xmro  RS RRA VSS VSS sg13_lv_nmos w=0.5u l=1u           $ half of xmoa
xmrd  RS RS VDD VDD sg13_lv_pmos w=4u l=2u              $ half of xmpe
xmrv  VTH RS VDD VDD sg13_lv_pmos w=4u l=2u              $ half of xmpf
xrvth VTH VSS VSS rsil w=0.5u l=14580u b=0               $ twice xrenv for the half-scale current
xcvth VTH VSS cap_cmim w=20u l=20u                       $ 0.6 pF, VTH carries no signal, so it is filtered hard

* wire loads
xwe   ENV VSS cparasitic c=10f
xwv   VTH VSS cparasitic c=10f
xwt   TP VSS cparasitic c=10f
.ends rectifier
