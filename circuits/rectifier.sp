* rectifier: full-wave current rectifier, envelope filter, test point and threshold replica
.subckt rectifier VDD VSS INP INN REFP REFN IB ENV VTH TP

* bias mirror
xmb   IB IB VSS VSS sg13_lv_nmos w=3u l=2u m=2          $ IB diode 10 uA, L 2u for copy accuracy
xmtp  SP IB VSS VSS sg13_lv_nmos w=3u l=2u m=4          $ tail 20 uA
xmtn  SN IB VSS VSS sg13_lv_nmos w=3u l=2u m=4          $ tail 20 uA

* input coupling, high-pass near 2 MHz
* The pair is AC coupled, so the output offset that the offset loop has not yet
* cancelled after the supply ramp reads as no carrier.
xcip  INP GP cap_cmim w=45u l=45u                       $ 3 pF, passes about 0.8 of the carrier
xcin  INN GN cap_cmim w=45u l=45u                       $ matched to xcip
xrgp  GP QB VSS rsil w=0.5u l=2000u b=0                 $ 27k to the replica's 0.62 V tap
xrgn  GN QB VSS rsil w=0.5u l=2000u b=0                 $ matched to xrgp

* degenerated pair, 4.6 uA peak through xrs at 200 mV
* The tails are over four times the peak signal current, so neither side
* leaves weak inversion and 2/gm stays near a seventh of the degeneration.
xm1   DA GP SP VSS sg13_lv_nmos w=8u l=0.5u m=4        $ gm/ID 21 at 20 uA
xm2   DB GN SN VSS sg13_lv_nmos w=8u l=0.5u m=4        $ matched to xm1
xrs   SP SN VSS rsil w=0.5u l=2300u b=0                  $ 31k

* half-scale copies, i into RA and -i into RB
xmpa  DA DA VDD VDD sg13_lv_pmos w=4u l=1u m=4          $ 20 uA diode, gm/ID 10
xmpb  DB DB VDD VDD sg13_lv_pmos w=4u l=1u m=4          $ matched to xmpa
xmca  RA DA VDD VDD sg13_lv_pmos w=4u l=1u m=2          $ half of A into RA
xmcb  RB DB VDD VDD sg13_lv_pmos w=4u l=1u m=2          $ half of B into RB
xmfa  FA DA VDD VDD sg13_lv_pmos w=4u l=1u m=2          $ half of A to its sink diode
xmfb  FB DB VDD VDD sg13_lv_pmos w=4u l=1u m=2          $ half of B to its sink diode
* sink mirrors, cascoded from VCL
* The lv NMOS has a gm/gds near 30, so an open sink copy under the rectifying
* node's 0.3 V swing errs by a sixth of the signal. The cascodes hold the sink
* diodes and copies at the same drain voltage.
xmga  GA FA VSS VSS sg13_lv_nmos w=4u l=1u m=2          $ 10 uA, gm/ID 17
xmgb  GB FB VSS VSS sg13_lv_nmos w=4u l=1u m=2          $ matched to xmga
xmha  FA VCL GA VSS sg13_lv_nmos w=16u l=0.5u            $ holds GA near 0.16 V
xmhb  FB VCL GB VSS sg13_lv_nmos w=16u l=0.5u            $ matched to xmha
xmka  KA FB VSS VSS sg13_lv_nmos w=4u l=1u m=2          $ half of B out of RA
xmkb  KB FA VSS VSS sg13_lv_nmos w=4u l=1u m=2          $ half of A out of RB
xmja  RA VCL KA VSS sg13_lv_nmos w=16u l=0.5u            $ as xmha
xmjb  RB VCL KB VSS sg13_lv_nmos w=16u l=0.5u            $ as xmha

* rectifying diodes
* The copies' drains sit 0.3 to 0.6 V above the diodes, so the devices are long
* and in strong inversion, where DIBL moves the copy least. The high idle
* level also leaves the sink cascodes in saturation.
xmna  RA RA VSS VSS sg13_lv_nmos w=0.5u l=3u            $ 0.16 to 5 uA
xmnb  RB RB VSS VSS sg13_lv_nmos w=0.5u l=3u            $ matched to xmna

* class AB clamps
* Each clamp follows its rectifying node from VDD. Clamp and diode share the
* fixed gate sum VCL, so their idle currents are set by xmlr and xmlq, and in
* the negative half the clamp carries the current while the node drops only
* about 0.13 V instead of collapsing to VSS.
xmla  VDD VCL RA VSS sg13_lv_nmos w=2u l=0.5u           $ weak inversion up to the signal peak
xmlb  VDD VCL RB VSS sg13_lv_nmos w=2u l=0.5u           $ matched to xmla
xmlc  VCL SD VDD VDD sg13_lv_pmos w=2u l=2u             $ 1.25 uA, fast enough to bias the cascodes within the ramp
xmlq  VCL VCL CL VSS sg13_lv_nmos w=16u l=0.5u          $ eight times xmla
xmlr  CL CL VSS VSS sg13_lv_nmos w=4u l=3u              $ eight times xmna, so each diode idles at 0.16 uA

* full-wave sum to the envelope and the test point
xmoa  ES RA VSS VSS sg13_lv_nmos w=0.5u l=3u            $ 1:1 to the envelope
xmob  ES RB VSS VSS sg13_lv_nmos w=0.5u l=3u            $ 1:1 to the envelope
xmta  ET RA VSS VSS sg13_lv_nmos w=0.5u l=3u            $ 1:1 to the test point
xmtb  ET RB VSS VSS sg13_lv_nmos w=0.5u l=3u            $ 1:1 to the test point
xmpe  ES ES VDD VDD sg13_lv_pmos w=4u l=2u m=2          $ summed current, about 2.8 uA
xmpf  ENV ES VDD VDD sg13_lv_pmos w=4u l=2u m=2         $ envelope copy

* test point mirror
* The ripple at ET averages on the shared gate, so the large slow pair still
* copies the mean current exactly.
xmpt  ET ET VDD VDD sg13_lv_pmos w=8u l=8u m=2          $ gm/ID 10, large area for matching
xmpu  TP ET VDD VDD sg13_lv_pmos w=8u l=8u m=2          $ test point copy
xmsp  TP SD VDD VDD sg13_lv_pmos w=0.8u l=2u            $ 0.5 uA, lifts the idle TP above 0.1 V

* envelope filter, pole near 4 MHz
xrenv ENV VSS VSS rsil w=0.5u l=5045u b=0               $ 68k, ENV near 0.17 V at 200 mV
xcenv ENV VSS cap_cmim w=16u l=16u                      $ 0.4 pF, the rest is the mirror and wiring

* test point level
xrtp  TP VSS VSS rsil w=0.5u l=8900u b=0                $ 120k, TP near 0.36 V at 200 mV

* standing current reference
xmsn  SD IB VSS VSS sg13_lv_nmos w=1.5u l=2u            $ 2.5 uA
xmsd  SD SD VDD VDD sg13_lv_pmos w=2u l=2u m=2          $ 2.5 uA diode

* replica input
* The string puts 0.46 of the 400 mV reference across the replica. That is
* 2/pi, twice the mean rectified level of the 200 mV target, less what the
* input coupling and the rectifying nodes' recharge take from the carrier,
* which the DC replica does not see.
xrqm  REFP QB VSS rsil w=0.5u l=27365u b=0              $ 369k
xrqb  QB REFN VSS rsil w=0.5u l=31990u b=0              $ 431k, 0.5 uA from REFP

* quarter-scale replica of the pair, DC input
xmrt1 RSP IB VSS VSS sg13_lv_nmos w=3u l=2u             $ tail 5 uA
xmrt2 RSN IB VSS VSS sg13_lv_nmos w=3u l=2u             $ tail 5 uA
xmr1  RDA REFP RSP VSS sg13_lv_nmos w=8u l=0.5u         $ a quarter of xm1
xmr2  RDB QB RSN VSS sg13_lv_nmos w=8u l=0.5u           $ a quarter of xm2
xrrs  RSP RSN VSS rsil w=0.5u l=9200u b=0               $ four times xrs
xmrp  RDA RDA VDD VDD sg13_lv_pmos w=4u l=1u            $ a quarter of xmpa
xmrq  RDB RDB VDD VDD sg13_lv_pmos w=4u l=1u            $ a quarter of xmpb
xmrc  RQ RDA VDD VDD sg13_lv_pmos w=4u l=1u             $ A into RQ
xmrf  RF RDB VDD VDD sg13_lv_pmos w=4u l=1u             $ B to its sink diode
xmrg  RG RF VSS VSS sg13_lv_nmos w=4u l=1u              $ as xmga
xmrh  RF VCL RG VSS sg13_lv_nmos w=8u l=0.5u            $ as xmha
xmrk  RK RF VSS VSS sg13_lv_nmos w=4u l=1u              $ B out of RQ
xmrj  RQ VCL RK VSS sg13_lv_nmos w=8u l=0.5u            $ as xmja

* replica output, half the envelope resistor
xmrn  RQ RQ VSS VSS sg13_lv_nmos w=0.5u l=3u            $ about 2.9 uA, as xmna
xmro  RS RQ VSS VSS sg13_lv_nmos w=0.5u l=3u            $ 1:1
xmrd  RS RS VDD VDD sg13_lv_pmos w=4u l=2u m=2          $ as xmpe, so that VTH comes up with ENV
xmrv  VTH RS VDD VDD sg13_lv_pmos w=4u l=2u m=2         $ 1:1
xrvth VTH VSS VSS rsil w=0.5u l=2522u b=0               $ 34k, half of xrenv
* The VTH capacitor returns to VDD, so the supply ramp lifts VTH by about
* 0.12 V while the envelope's sink mirrors and the offset loop are still
* starting, and the lift fades over 0.2 us after the ramp.
xcvth VTH VDD cap_cmim w=45u l=45u                      $ 3 pF

* wire loads
xwe   ENV VSS cparasitic c=10f
xwv   VTH VSS cparasitic c=10f
xwt   TP VSS cparasitic c=10f
.ends rectifier
