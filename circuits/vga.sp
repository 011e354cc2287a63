* vga: three NMOS pairs with steered currents into bled PMOS diode loads
.subckt vga VDD VSS INP INN VC OFSP OFSN IB OUTP OUTN

* bias mirror, unit 2.5 uA
xmb    IB IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=4            $ IB diode, 10 uA at gm/ID 10
xmbp   pbias IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=4         $ 10 uA into the PMOS diode
xmpb   pbias pbias VDD VDD sg13_lv_pmos w=1.75u l=1u          $ PMOS diode at gm/ID 5, so the bleeders make little noise
xmbq   pwide IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=4         $ 10 uA into the second PMOS diode
xmpw   pwide pwide VDD VDD sg13_lv_pmos w=11u l=0.5u         $ gm/ID 15, low saturation voltage for the converter tails

* VC to current, split-tail PMOS pair with rsil degeneration
* The reference side sits at VX, which the constant 40 uA through xrx sets.
xmta   taila pwide VDD VDD sg13_lv_pmos w=11u l=0.5u m=2     $ 20 uA tail, low saturation voltage
xmtb   tailb pwide VDD VDD sg13_lv_pmos w=11u l=0.5u m=2     $ matched to xmta
xmva   ctla VC taila VDD sg13_lv_pmos w=40u l=0.5u ng=4      $ gm/ID 18, low VSG leaves VC range up to about 0.65 V
xmvb   ctlb vx tailb VDD sg13_lv_pmos w=40u l=0.5u ng=4      $ matched to xmva
xrd    taila tailb VSS rsil w=0.5u l=1430u b=0               $ 20k, linear over the VC range
xrca   ctla vx VSS rsil w=1u l=250u b=0                      $ 1.8k sets the slope, about 82 dB/V
xrcb   ctlb vx VSS rsil w=1u l=250u b=0                      $ matched to xrca
xrx    vx VSS VSS rsil w=1u l=1000u b=0                      $ 7k, VX near 0.28 V from the constant 40 uA

* exponential core, PMOS pair in weak inversion
* The shunt xmsh holds the reference device at 2.5 uA, so the signal device
* carries 2.5 uA times exp((V(ctla)-V(ctlb))/nUT).
xmit   core pwide VDD VDD sg13_lv_pmos w=11u l=0.5u m=2      $ 20 uA, above reference plus the largest signal current
xmref  dref ctla core VDD sg13_lv_pmos w=40u l=0.5u ng=4     $ deep weak inversion keeps the law exponential up to 7 uA
xmsig  nsig ctlb core VDD sg13_lv_pmos w=40u l=0.5u ng=4     $ matched to xmref
xmir   dref IB VSS VSS sg13_lv_nmos w=0.5u l=1u              $ 2.5 uA reference, the VC = 0 current near 0.9 of the total
xmsh   core dref VSS VSS sg13_lv_nmos w=1u l=0.5u            $ takes the rest of the core current
xcref  dref VSS cparasitic c=20f

* signal and dump lines
* Each dump sink is 1.3 times its share of the signal tail, so the diode
* current rises as the gain falls. That straightens the dB law near the top.
xmns   nsig nsig VSS VSS sg13_lv_nmos w=1u l=1u              $ signal diode, 0.36 to 6.9 uA
xmcy   ndump pbias VDD VDD sg13_lv_pmos w=1.3u l=1u          $ 7.5 uA, signal plus dump per unit
xmcs   ndump nsig VSS VSS sg13_lv_nmos w=1u l=1u             $ removes the signal share
xmnd   ndump ndump VSS VSS sg13_lv_nmos w=1u l=1u            $ dump diode takes the complement
xwsig  nsig VSS cparasitic c=20f
xwdump ndump VSS cparasitic c=20f
xwvc   VC VSS cparasitic c=5f

* stage 1, 20 signal units
xm1p   out1n INP s1 VSS sg13_lv_nmos w=48u l=0.3u ng=8       $ gm/ID 20 at 65 uA, 4.2 nV/rtHz for the pair
xm1n   out1p INN s1 VSS sg13_lv_nmos w=48u l=0.3u ng=8       $ matched to xm1p
xm1t   s1 nsig VSS VSS sg13_lv_nmos w=1u l=1u m=20           $ signal tail, 20 units
xm1dp  out1p ndump VSS VSS sg13_lv_nmos w=1u l=1u m=13       $ dump half
xm1dn  out1n ndump VSS VSS sg13_lv_nmos w=1u l=1u m=13       $ dump half
xm1lp  out1p out1p VDD VDD sg13_lv_pmos w=5.7u l=0.3u        $ gm/ID 10, gm about 4 times below the pair at maximum gain
xm1ln  out1n out1n VDD VDD sg13_lv_pmos w=5.7u l=0.3u        $ matched to xm1lp
xm1bp  out1p pbias VDD VDD sg13_lv_pmos w=2.52u l=1u m=5     $ 72 uA bleed at gm/ID 5, sets the output CM
xm1bn  out1n pbias VDD VDD sg13_lv_pmos w=2.52u l=1u m=5     $ matched to xm1bp

* stage 1 offset pair
xm1ap  out1n OFSP a1 VSS sg13_lv_nmos w=1u l=1u              $ gm/ID 10 at 5 uA, low gm for noise and the loop corner
xm1an  out1p OFSN a1 VSS sg13_lv_nmos w=1u l=1u              $ matched to xm1ap
xm1at  a1 IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=4            $ 10 uA

* stage 2, 10 signal units
xm2p   out2n out1p s2 VSS sg13_lv_nmos w=24u l=0.3u ng=4     $ gm/ID 20 at 34 uA
xm2n   out2p out1n s2 VSS sg13_lv_nmos w=24u l=0.3u ng=4     $ matched to xm2p
xm2t   s2 nsig VSS VSS sg13_lv_nmos w=1u l=1u m=10           $ signal tail, 10 units
xm2dp  out2p ndump VSS VSS sg13_lv_nmos w=1.3u l=1u m=5      $ dump half
xm2dn  out2n ndump VSS VSS sg13_lv_nmos w=1.3u l=1u m=5      $ dump half
xm2lp  out2p out2p VDD VDD sg13_lv_pmos w=3u l=0.3u          $ gm/ID 10
xm2ln  out2n out2n VDD VDD sg13_lv_pmos w=3u l=0.3u          $ matched to xm2lp
xm2bp  out2p pbias VDD VDD sg13_lv_pmos w=3.2u l=1u m=2      $ 37 uA bleed at gm/ID 5
xm2bn  out2n pbias VDD VDD sg13_lv_pmos w=3.2u l=1u m=2      $ matched to xm2bp

* stage 2 offset pair
xm2ap  out2n OFSP a2 VSS sg13_lv_nmos w=0.5u l=1u            $ gm/ID 10 at 2.5 uA
xm2an  out2p OFSN a2 VSS sg13_lv_nmos w=0.5u l=1u            $ matched to xm2ap
xm2at  a2 IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=2            $ 5 uA

* stage 3, 10 signal units
xm3p   OUTN out2p s3 VSS sg13_lv_nmos w=24u l=0.3u ng=4      $ gm/ID 20 at 34 uA
xm3n   OUTP out2n s3 VSS sg13_lv_nmos w=24u l=0.3u ng=4      $ matched to xm3p
xm3t   s3 nsig VSS VSS sg13_lv_nmos w=1u l=1u m=10           $ signal tail, 10 units
xm3dp  OUTP ndump VSS VSS sg13_lv_nmos w=1.3u l=1u m=5       $ dump half
xm3dn  OUTN ndump VSS VSS sg13_lv_nmos w=1.3u l=1u m=5       $ dump half
xm3lp  OUTP OUTP VDD VDD sg13_lv_pmos w=3u l=0.3u            $ gm/ID 10
xm3ln  OUTN OUTN VDD VDD sg13_lv_pmos w=3u l=0.3u            $ matched to xm3lp
xm3bp  OUTP pbias VDD VDD sg13_lv_pmos w=2.92u l=1u m=2      $ 34 uA bleed at gm/ID 5
xm3bn  OUTN pbias VDD VDD sg13_lv_pmos w=2.92u l=1u m=2      $ matched to xm3bp

* wire loads
xw1p   out1p VSS cparasitic c=10f
xw1n   out1n VSS cparasitic c=10f
xw2p   out2p VSS cparasitic c=10f
xw2n   out2n VSS cparasitic c=10f
xwop   OUTP VSS cparasitic c=10f
xwon   OUTN VSS cparasitic c=10f
xwpb   pbias VSS cparasitic c=10f
xwpw   pwide VSS cparasitic c=10f
.ends vga
