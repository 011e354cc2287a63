* fixed_gain, degenerated NMOS pair with rsil loads and CMFB
.subckt fixed_gain VDD VSS INP INN IB OUTP OUTN
xcore VDD VSS INP INN IB OUTP OUTN PG PG fixed_gain_core
.ends fixed_gain

* The CMFB gate line is brought out as driver (PGD) and load (PGL) so that
* the stability testbench can break the loop there.
.subckt fixed_gain_core VDD VSS INP INN IB OUTP OUTN PGD PGL

* bias mirror, unit 5 uA
xmb   IB IB VSS VSS sg13_lv_nmos w=1.5u l=1u m=2        $ IB diode 10 uA, gm/ID 12 keeps tail Vdsat near 0.15 V
xmtp  SP IB VSS VSS sg13_lv_nmos w=1.5u l=1u m=11       $ 55 uA, L 1u for output resistance
xmtn  SN IB VSS VSS sg13_lv_nmos w=1.5u l=1u m=11       $ 55 uA
xmtc  SC IB VSS VSS sg13_lv_nmos w=1.5u l=1u m=4        $ CMFB tail 20 uA
xmtr  RD IB VSS VSS sg13_lv_nmos w=1.5u l=1u            $ reference sink 5 uA

* input pair with split tails
xm1   OUTN INP SP VSS sg13_lv_nmos w=14u l=0.3u ng=4    $ gm/ID 16 at 55 uA, L 0.3u for a small VGA load
xm2   OUTP INN SN VSS sg13_lv_nmos w=14u l=0.3u ng=4    $ matched to xm1
xrs   SP SN VSS rsil w=0.5u l=40u b=0                    $ 0.56k, sets +12 dB with the loads

* loads and common-mode sense
xmlp  OUTN PGL VDD VDD sg13_lv_pmos w=1.65u l=0.5u m=11  $ 55 uA at gm/ID 9, ro well above the 9.3k load
xmln  OUTP PGL VDD VDD sg13_lv_pmos w=1.65u l=0.5u m=11  $ matched to xmlp
xrlp  OUTP CMS VSS rsil w=0.5u l=668u b=0                $ 9.3k, about 90 MHz with 200 fF of load
xrln  OUTN CMS VSS rsil w=0.5u l=668u b=0                $ matched to xrlp

* common-mode loop
xmc1  CD CMS SC VSS sg13_lv_nmos w=1.7u l=0.5u          $ gm/ID 12 at 10 uA
xmc2  PGD REF SC VSS sg13_lv_nmos w=1.7u l=0.5u          $ matched to xmc1
xmd1  CD CD VDD VDD sg13_lv_pmos w=1.65u l=0.5u m=2     $ keeps xmc1 and xmc2 drains alike
xmd2  PGD PGD VDD VDD sg13_lv_pmos w=1.65u l=0.5u m=2     $ 10 uA diode, 1:5.5 to the loads

* output common-mode reference
* The reference is a VDD divider with 5 uA injected. rsil is high at the corner
* where VDD is low, and the two terms cancel to about 15 mV over the corners.
xmr1  RD RD VDD VDD sg13_lv_pmos w=1.65u l=0.5u         $ 5 uA diode
xmr2  REF RD VDD VDD sg13_lv_pmos w=1.65u l=0.5u        $ 5 uA copy
xrra  VDD REF VSS rsil w=0.5u l=8740u b=0               $ 122k upper leg
xrrb  REF VSS VSS rsil w=0.5u l=4950u b=0               $ 69k lower leg, sets REF with the 5 uA
xcref REF VSS cap_cmim w=10u l=10u                      $ 0.15 pF, filters supply noise on REF

* wire loads
xwp   OUTP VSS cparasitic c=10f
xwn   OUTN VSS cparasitic c=10f
xwg   PGL VSS cparasitic c=5f
.ends fixed_gain_core
