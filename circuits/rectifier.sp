* rectifier: full-wave current rectifier, envelope filter, test point and threshold replica
.subckt rectifier VDD VSS INP INN REFP REFN IB ENV VTH TP

* bias mirror
xmb   IB IB VSS VSS sg13_lv_nmos w=3u l=2u m=2          $ IB diode 10 uA, L 2u for copy accuracy
xmtp  SP SD VDD VDD sg13_lv_pmos w=2u l=2u m=20         $ tail 25 uA
xmtn  SN SD VDD VDD sg13_lv_pmos w=2u l=2u m=20         $ tail 25 uA
xmip  XA IB VSS VSS sg13_lv_nmos w=3u l=2u m=2          $ 10 uA through xm1
xmin  XB IB VSS VSS sg13_lv_nmos w=3u l=2u m=2          $ 10 uA through xm2

* input coupling, high-pass near 2 MHz
* The pair is AC coupled, so the output offset that the offset loop has not yet
* cancelled after the supply ramp reads as no carrier.
xcip  INP GP cap_cmim w=45u l=45u                       $ 3 pF
xcin  INN GN cap_cmim w=45u l=45u                       $ matched to xcip
xrgp  GP QG VSS rsil w=0.5u l=2000u b=0                 $ 27k
xrgn  GN QG VSS rsil w=0.5u l=2000u b=0                 $ matched to xrgp
xrga  REFN QG VSS rsil w=0.5u l=5000u b=0               $ 67k, QG near 0.27 V
xrgb  QG VSS VSS rsil w=0.5u l=10000u b=0               $ 135k, 2 uA from REFN

* flipped voltage followers around the degeneration
* Each source follows its gate exactly, so the current in xrs is the input over
* its resistance, with no 2/gm share. The input devices sit in their own wells
* with the bulk on the source, which keeps the body effect out of the follower.
* xrs is kept short because its own capacitance adds a quadrature current to
* the shunt devices.
xm1   XA GP SP SP sg13_lv_pmos w=16u l=0.5u             $ 10 uA, gm/ID 17
xm2   XB GN SN SN sg13_lv_pmos w=16u l=0.5u             $ matched to xm1
xmfa  MA XA VSS VSS sg13_lv_nmos w=4u l=1u m=4          $ 15 uA plus the signal, gm/ID 18
xmfb  MB XB VSS VSS sg13_lv_nmos w=4u l=1u m=4          $ matched to xmfa
xmca  SP VCL MA VSS sg13_lv_nmos w=16u l=0.5u m=4        $ holds MA at the copies' drain level
xmcb  SN VCL MB VSS sg13_lv_nmos w=16u l=0.5u m=4        $ matched to xmca
xrs   SP SN VSS rsil w=0.5u l=1610u b=0                  $ 21.7k, 9.2 uA peak at 200 mV

* quarter-scale copies, -i/2 into RA and i/2 into RB
* Every NMOS copy is cascoded from VCL, so it sees the drain level of xmfa.
xmka  KA XA VSS VSS sg13_lv_nmos w=4u l=1u              $ a quarter of A out of RA
xmkb  KB XB VSS VSS sg13_lv_nmos w=4u l=1u              $ a quarter of B out of RB
xmja  RA VCL KA VSS sg13_lv_nmos w=16u l=0.5u            $ as xmca
xmjb  RB VCL KB VSS sg13_lv_nmos w=16u l=0.5u            $ as xmca
xmga  GA XA VSS VSS sg13_lv_nmos w=4u l=1u              $ a quarter of A to its source diode
xmgb  GB XB VSS VSS sg13_lv_nmos w=4u l=1u              $ a quarter of B to its source diode
xmha  FA VCL GA VSS sg13_lv_nmos w=16u l=0.5u            $ as xmca
xmhb  FB VCL GB VSS sg13_lv_nmos w=16u l=0.5u            $ as xmca
xmpa  FA FA VDD VDD sg13_lv_pmos w=4u l=1u              $ 3.75 uA diode, gm/ID 11
xmpb  FB FB VDD VDD sg13_lv_pmos w=4u l=1u              $ matched to xmpa
* The source copies work 0.4 V further from VDD than their diodes, and at
* gm/gds near 115 that adds 3.6% to the current. They are drawn 3.7% narrower
* so that the rectifying nodes idle at the clamp current alone.
xmcn  RA FB VDD VDD sg13_lv_pmos w=3.85u l=1u            $ a quarter of B into RA
xmcp  RB FA VDD VDD sg13_lv_pmos w=3.85u l=1u            $ a quarter of A into RB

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
xmpu  TP ET VDD VDD sg13_lv_pmos w=8u l=8u m=4          $ twice the summed current
xmsp  TP SD VDD VDD sg13_lv_pmos w=2u l=2u              $ 1.25 uA, lifts the idle TP above 0.1 V

* envelope filter, pole near 4 MHz
xrenv ENV VSS VSS rsil w=0.5u l=5045u b=0               $ 68k, ENV near 0.17 V at 200 mV
xcenv ENV VSS cap_cmim w=16u l=16u                      $ 0.4 pF, the rest is the mirror and wiring

* test point level
xrtp  TP VSS VSS rsil w=0.5u l=4450u b=0                $ 60k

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

* degenerated pair replica, DC input
* The replica keeps a plain degenerated pair, since VTH only has to stay within
* 10% of half the carrier-on ENV.
xmrt1 RSP IB VSS VSS sg13_lv_nmos w=3u l=2u             $ tail 5 uA
xmrt2 RSN IB VSS VSS sg13_lv_nmos w=3u l=2u             $ tail 5 uA
xmr1  RDA REFP RSP VSS sg13_lv_nmos w=8u l=0.5u         $ 5 uA, gm/ID 21
xmr2  RDB QB RSN VSS sg13_lv_nmos w=8u l=0.5u           $ matched to xmr1
xrrs  RSP RSN VSS rsil w=0.5u l=9200u b=0               $ 124k
xmrp  RDA RDA VDD VDD sg13_lv_pmos w=4u l=1u            $ 5 uA diode
xmrq  RDB RDB VDD VDD sg13_lv_pmos w=4u l=1u            $ matched to xmrp
xmrc  RQ RDA VDD VDD sg13_lv_pmos w=4u l=1u             $ A into RQ
xmrf  RF RDB VDD VDD sg13_lv_pmos w=4u l=1u             $ B to its sink diode
xmrg  RG RF VSS VSS sg13_lv_nmos w=4u l=1u              $ sink diode
xmrh  RF VCL RG VSS sg13_lv_nmos w=8u l=0.5u            $ cascode from VCL
xmrk  RK RF VSS VSS sg13_lv_nmos w=4u l=1u              $ B out of RQ
xmrj  RQ VCL RK VSS sg13_lv_nmos w=8u l=0.5u            $ cascode from VCL

* replica output, half the envelope resistor
xmrn  RQ RQ VSS VSS sg13_lv_nmos w=0.5u l=3u            $ about 2.6 uA, as xmna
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
