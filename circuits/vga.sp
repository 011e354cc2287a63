* vga: three NMOS stages, stage 1 exponential with a degenerated low-gain path, stage 2 fermi law, stage 3 fixed
.subckt vga VDD VSS INP INN VC OFSP OFSN IB OUTP OUTN

* bias mirror, unit 2.5 uA
xmb    IB IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=4            $ IB diode, 10 uA at gm/ID 10
xmbp   pbias IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=4         $ 10 uA into the PMOS diode
xmpb   pbias pbias VDD VDD sg13_lv_pmos w=0.875u l=0.5u      $ gm/ID 5, so the load sources make little noise
xmbq   pwide IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=4         $ 10 uA into the second PMOS diode
xmpw   pwide pwide VDD VDD sg13_lv_pmos w=11u l=0.5u         $ gm/ID 15, low saturation voltage for the tails

* VC to current, split-tail PMOS pair with rsil degeneration
* The reference gate is tied to VSS, so VC = 0 V is the balance point and
* the control lines sit at vx there whatever the corner.
xmta   taila pwide VDD VDD sg13_lv_pmos w=11u l=0.5u m=2     $ 20 uA tail
xmtb   tailb pwide VDD VDD sg13_lv_pmos w=11u l=0.5u m=2     $ matched to xmta
xmva   ctla VC taila VDD sg13_lv_pmos w=40u l=0.5u ng=4      $ gm/ID 18, low VSG keeps ctla below its source at VC = 0
xmvb   ctlb VSS tailb VDD sg13_lv_pmos w=40u l=0.5u ng=4     $ matched to xmva
xrd    taila tailb VSS rsil w=0.5u l=4070u b=0               $ 57k, two thirds of the tail steered at VC = 0.8 V
xrca   ctla vx VSS rsil w=0.5u l=607u b=0                    $ 8.5k sets the slope
xrcb   ctlb vx VSS rsil w=0.5u l=607u b=0                    $ matched to xrca
xmka   ctla IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=7          $ 17.5 uA sink keeps the control lines near vx
xmkb   ctlb IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=7          $ matched to xmka
xmx    vx vx VSS VSS sg13_lv_nmos w=40u l=0.5u ng=4          $ takes the 5 uA left over, vx near 0.25 V

* exponential core, PMOS pair in weak inversion
* The shunt xmsh holds the reference device at the xmir current, so the
* signal device carries that current times exp((V(ctla)-V(ctlb))/nUT).
xmit   core pwide VDD VDD sg13_lv_pmos w=16.5u l=0.5u        $ 15 uA, reference plus the largest signal current
xmref  dref ctla core VDD sg13_lv_pmos w=80u l=0.5u ng=8     $ deep weak inversion keeps the law exponential
xmsig  nsig ctlb core VDD sg13_lv_pmos w=80u l=0.5u ng=8     $ matched to xmref
xmir   dref IB VSS VSS sg13_lv_nmos w=1.3u l=1u              $ 6.5 uA, the signal current at VC = 0
xmsh   core dref VSS VSS sg13_lv_nmos w=1u l=0.5u            $ takes the rest of the core current
xcref  dref VSS cparasitic c=20f                             $ wire load, estimated

* fermi core for stage 2, plain weak-inversion pair
* The 9:1 width ratio puts the crossover just after the stage 1 pair has
* handed over to the degenerated path.
xmtf   fcore pwide VDD VDD sg13_lv_pmos w=5.5u l=0.5u        $ 5 uA, stage 2 tail over 10
xmfs   fsig ctlb fcore VDD sg13_lv_pmos w=80u l=0.5u ng=8    $ signal side
xmfr   fdump ctla fcore VDD sg13_lv_pmos w=9u l=0.5u         $ reference side
xmfsd  fsig fsig VSS VSS sg13_lv_nmos w=1u l=1u              $ stage 2 tail diode
xmfdd  fdump fdump VSS VSS sg13_lv_nmos w=1u l=1u            $ stage 2 dump diode
xwf    fcore VSS cparasitic c=10f

* stage 1 signal and dump lines
* A fixed sink of about 0.2 uA comes off the signal line, so the stage 1
* pair is fully off before the gain falls to the 200 mV input's setting.
xmns   nsig nsig VSS VSS sg13_lv_nmos w=1u l=1u              $ signal diode
xmo1   nsig IB VSS VSS sg13_lv_nmos w=0.2u l=10u             $ subtraction sink
xmcy   ndump pbias VDD VDD sg13_lv_pmos w=0.65u l=0.5u       $ 7.5 uA, signal plus dump per unit
xmcs   ndump nsig VSS VSS sg13_lv_nmos w=1u l=1u             $ removes the signal share
xmnd   ndump ndump VSS VSS sg13_lv_nmos w=1u l=1u            $ dump diode takes the complement
xwsig  nsig VSS cparasitic c=20f
xwdump ndump VSS cparasitic c=20f
xwvc   VC VSS cparasitic c=5f

* stage 1 main pair, 20 signal units
xm1p   out1n INP s1 VSS sg13_lv_nmos w=80u l=0.5u ng=8       $ gm/ID 23 at 60 uA a side, sets the noise
xm1n   out1p INN s1 VSS sg13_lv_nmos w=80u l=0.5u ng=8       $ matched to xm1p
xm1t   s1 nsig VSS VSS sg13_lv_nmos w=1u l=1u m=20           $ signal tail

* stage 1 degenerated path, three dump units a side
* One third of each degenerated device drains into the stage and two thirds
* into VDD, which divides its Gm linearly without a longer resistor.
xm1gp  out1n INP d1p VSS sg13_lv_nmos w=4u l=0.3u            $ gm/ID 18 at 22 uA, one third of the side
xm1hp  VDD INP d1p VSS sg13_lv_nmos w=8u l=0.3u              $ two thirds, to VDD
xm1gn  out1p INN d1n VSS sg13_lv_nmos w=4u l=0.3u            $ matched to xm1gp
xm1hn  VDD INN d1n VSS sg13_lv_nmos w=8u l=0.3u              $ matched to xm1hp
xr1s   d1p d1n VSS rsil w=0.5u l=2140u b=0                   $ 30k keeps 200 mV within a quarter of the tail
xm1tp  d1p ndump VSS VSS sg13_lv_nmos w=1u l=1u m=3          $ 22 uA at minimum gain
xm1tn  d1n ndump VSS VSS sg13_lv_nmos w=1u l=1u m=3          $ matched to xm1tp
xm1dp  out1p ndump VSS VSS sg13_lv_nmos w=1u l=1u m=9        $ plain dump, the sinks of a side add to 10 units
xm1dn  out1n ndump VSS VSS sg13_lv_nmos w=1u l=1u m=9        $ matched to xm1dp

* stage 1 loads, rsil to an NMOS diode
* The sources give a few uA a side more than the sinks take, and that
* excess in the diode sets the common mode from VSS, not from VDD.
xm1lp  out1p pbias VDD VDD sg13_lv_pmos w=1.68u l=0.5u m=5   $ 90 uA at gm/ID 5
xm1ln  out1n pbias VDD VDD sg13_lv_pmos w=1.68u l=0.5u m=5   $ matched to xm1lp
xr1p   out1p cm1 VSS rsil w=0.5u l=643u b=0                  $ 9k
xr1n   out1n cm1 VSS rsil w=0.5u l=643u b=0                  $ matched to xr1p
xm1c   cm1 cm1 VSS VSS sg13_lv_nmos w=1u l=2u                $ gm/ID 4, lifts the common mode for the stage 2 tail

* stage 1 offset pair
xm1ap  out1n OFSP a1 VSS sg13_lv_nmos w=1u l=1u              $ gm/ID 10 at 5 uA, low gm for noise and the loop corner
xm1an  out1p OFSN a1 VSS sg13_lv_nmos w=1u l=1u              $ matched to xm1ap
xm1at  a1 IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=4            $ 10 uA

* stage 2, tail from the fermi core
xm2p   out2n out1p s2 VSS sg13_lv_nmos w=12u l=0.3u ng=2     $ gm/ID 19 at 50 uA
xm2n   out2p out1n s2 VSS sg13_lv_nmos w=12u l=0.3u ng=2     $ matched to xm2p
xm2t   s2 fsig VSS VSS sg13_lv_nmos w=1u l=1u m=10           $ signal tail
xm2dp  out2p fdump VSS VSS sg13_lv_nmos w=1u l=1u m=5        $ dump half
xm2dn  out2n fdump VSS VSS sg13_lv_nmos w=1u l=1u m=5        $ dump half
xm2lp  out2p pbias VDD VDD sg13_lv_pmos w=3.7u l=0.5u        $ 36 uA
xm2ln  out2n pbias VDD VDD sg13_lv_pmos w=3.7u l=0.5u        $ matched to xm2lp
xr2p   out2p cm2 VSS rsil w=0.5u l=607u b=0                  $ 8.5k
xr2n   out2n cm2 VSS rsil w=0.5u l=607u b=0                  $ matched to xr2p
xm2c   cm2 cm2 VSS VSS sg13_lv_nmos w=1u l=2u                $ common mode for the stage 3 tail

* stage 2 offset pair
xm2ap  out2n OFSP a2 VSS sg13_lv_nmos w=0.5u l=1u            $ gm/ID 10 at 2.5 uA
xm2an  out2p OFSN a2 VSS sg13_lv_nmos w=0.5u l=1u            $ matched to xm2ap
xm2at  a2 IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=2            $ 5 uA

* stage 3, fixed tail
xm3p   OUTN out2p s3 VSS sg13_lv_nmos w=20u l=0.3u ng=4      $ gm/ID 18 at 70 uA
xm3n   OUTP out2n s3 VSS sg13_lv_nmos w=20u l=0.3u ng=4      $ matched to xm3p
xm3t   s3 IB VSS VSS sg13_lv_nmos w=0.5u l=1u m=28           $ 70 uA
xm3lp  OUTP pbias VDD VDD sg13_lv_pmos w=3.95u l=0.5u        $ 41 uA
xm3ln  OUTN pbias VDD VDD sg13_lv_pmos w=3.95u l=0.5u        $ matched to xm3lp
xr3p   OUTP cm3 VSS rsil w=0.5u l=643u b=0                   $ 9k, 10 dB and above 200 MHz into the fixed-gain stage
xr3n   OUTN cm3 VSS rsil w=0.5u l=643u b=0                   $ matched to xr3p
xm3c   cm3 cm3 VSS VSS sg13_lv_nmos w=1.3u l=2u              $ output common mode near 0.65 V

* wire loads
xw1p   out1p VSS cparasitic c=10f
xw1n   out1n VSS cparasitic c=10f
xw2p   out2p VSS cparasitic c=10f
xw2n   out2n VSS cparasitic c=10f
xwop   OUTP VSS cparasitic c=10f
xwon   OUTN VSS cparasitic c=10f
xwpb   pbias VSS cparasitic c=10f
xwpw   pwide VSS cparasitic c=10f
xwct   ctla VSS cparasitic c=5f
.ends vga
