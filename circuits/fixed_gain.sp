* fixed_gain: degenerated NMOS pair, rsil loads, CMFB to an rsil reference
.subckt fixed_gain VDD VSS INP INN IB OUTP OUTN

* bias mirror, unit 5 uA
xmb   IB IB VSS VSS sg13_lv_nmos w=1.5u l=1u m=2        $ IB diode, 10 uA, gm/ID 12 for 0.15 V headroom in the tails
xmtp  SP IB VSS VSS sg13_lv_nmos w=1.5u l=1u m=11       $ tail 55 uA, L 1u for output resistance
xmtn  SN IB VSS VSS sg13_lv_nmos w=1.5u l=1u m=11       $ tail 55 uA
xmtc  SC IB VSS VSS sg13_lv_nmos w=1.5u l=1u m=4        $ CMFB tail 20 uA
xmtr  RD IB VSS VSS sg13_lv_nmos w=1.5u l=1u            $ reference sink 5 uA

* input pair with split tails
xm1   OUTN INP SP VSS sg13_lv_nmos w=14u l=0.3u ng=4    $ gm/ID 16 at 55 uA, short L for input cap
xm2   OUTP INN SN VSS sg13_lv_nmos w=14u l=0.3u ng=4    $ matched to xm1
xrs   SP SN VSS rsil w=0.5u l=40u b=0

* loads
xmlp  OUTN PG VDD VDD sg13_lv_pmos w=1.65u l=0.5u m=11  $ 55 uA at gm/ID 9, ro about 130k against the 8k load
xmln  OUTP PG VDD VDD sg13_lv_pmos w=1.65u l=0.5u m=11  $ matched to xmlp
xrlp  OUTP CMS VSS rsil w=0.5u l=675u b=0
xrln  OUTN CMS VSS rsil w=0.5u l=675u b=0

* common-mode loop
xmc1  CD CMS SC VSS sg13_lv_nmos w=1.7u l=0.5u          $ gm/ID 12 at 10 uA
xmc2  PG REF SC VSS sg13_lv_nmos w=1.7u l=0.5u          $ matched to xmc1
xmd1  CD CD VDD VDD sg13_lv_pmos w=1.65u l=0.5u m=2     $ balances xmd2
xmd2  PG PG VDD VDD sg13_lv_pmos w=1.65u l=0.5u m=2     $ 10 uA diode, 1:5.5 to the loads

* output common-mode reference
* The reference mixes a VDD divider with a current into it because rsil rises where
* VDD falls, so the two terms cancel across the corners.
xmr1  RD RD VDD VDD sg13_lv_pmos w=1.65u l=0.5u         $ 5 uA diode
xmr2  REF RD VDD VDD sg13_lv_pmos w=1.65u l=0.5u        $ 5 uA copy
xrra  VDD REF VSS rsil w=0.5u l=8740u b=0
xrrb  REF VSS VSS rsil w=0.5u l=4950u b=0
xcref REF VSS cap_cmim w=10u l=10u

* wire loads
xwp   OUTP VSS cparasitic c=10f
xwn   OUTN VSS cparasitic c=10f
xwg   PG VSS cparasitic c=5f
.ends fixed_gain
