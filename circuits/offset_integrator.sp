* offset_integrator: degenerated gm-C integrator with common-mode feedback
.subckt offset_integrator VDD VSS INP INN IB OUTP OUTN
xcore VDD VSS INP INN IB OUTP OUTN CMG CMG offset_integrator_core
.ends offset_integrator

* The common-mode gate line is brought out as driver (CMD) and load (CMG) so
* that the stability testbench can break the loop there.
.subckt offset_integrator_core VDD VSS INP INN IB OUTP OUTN CMD CMG

* bias mirror, unit 5 uA
xmb   IB IB VSS VSS sg13_lv_nmos w=0.9u l=1u m=2            $ IB diode, 10 uA at gm/ID 10
xmtp  sp IB VSS VSS sg13_lv_nmos w=0.9u l=1u                $ tail 5 uA
xmtn  sn IB VSS VSS sg13_lv_nmos w=0.9u l=1u                $ tail 5 uA
xmtc  sc IB VSS VSS sg13_lv_nmos w=0.9u l=1u                $ CMFB tail 5 uA
xmtr  pref IB VSS VSS sg13_lv_nmos w=0.9u l=1u              $ 5 uA into the reference diode

* degenerated input pair
xm1   dp INP sp VSS sg13_lv_nmos w=4u l=0.5u                $ gm/ID 20 at 5 uA
xm2   dn INN sn VSS sg13_lv_nmos w=4u l=0.5u                $ matched to xm1
xrs   sp sn VSS rsil w=0.5u l=2850u b=0                     $ 40k for a Gm of about 17 uS, linear over the 200 mV carrier

* PMOS diodes, 10:1 copies into the outputs
* The INP side is copied into OUTN, so the integrator inverts and the
* offset loop through the VGA closes with negative feedback.
xmdp  dp dp VDD VDD sg13_lv_pmos w=0.75u l=2u m=10          $ 5 uA at gm/ID 10
xmdn  dn dn VDD VDD sg13_lv_pmos w=0.75u l=2u m=10          $ matched to xmdp
xmop  OUTN dp VDD VDD sg13_lv_pmos w=0.75u l=2u             $ 0.5 uA, Gm of about 1.7 uS
xmon  OUTP dn VDD VDD sg13_lv_pmos w=0.75u l=2u             $ matched to xmop

* output sinks
xmsp  OUTP CMG VSS VSS sg13_lv_nmos w=1u l=4u               $ 0.5 uA, L 4u for output resistance
xmsn  OUTN CMG VSS VSS sg13_lv_nmos w=1u l=4u               $ matched to xmsp

* integrating capacitors
xcint OUTP OUTN cap_cmim w=80u l=80u                        $ 9.6 pF sets the loop corner
xcp   OUTP VSS cap_cmim w=20u l=20u                         $ 0.6 pF for the common-mode loop
xcn   OUTN VSS cap_cmim w=20u l=20u                         $ matched to xcp

* common-mode reference
xmrp  pref pref VDD VDD sg13_lv_pmos w=3.6u l=1u            $ 5 uA diode at gm/ID 10
xmrc  cref pref VDD VDD sg13_lv_pmos w=0.72u l=1u           $ 1 uA copy
xmrn  cref cref VSS VSS sg13_lv_nmos w=0.25u l=4u           $ low gm/ID, about 0.56 V for the VGA offset pairs

* common-mode sense and feedback
xmc1  ca OUTP sc VSS sg13_lv_nmos w=0.5u l=2u               $ 1.25 uA, low gm/ID for swing
xmc2  ca OUTN sc VSS sg13_lv_nmos w=0.5u l=2u               $ matched to xmc1
xmc3  VDD cref sc VSS sg13_lv_nmos w=0.5u l=2u              $ reference side
xmc4  VDD cref sc VSS sg13_lv_nmos w=0.5u l=2u              $ reference side
xmca  ca ca VDD VDD sg13_lv_pmos w=1.8u l=1u                $ 2.5 uA diode
xmcm  CMD ca VDD VDD sg13_lv_pmos w=1.8u l=1u               $ 2.5 uA copy
xmcd  CMD CMD VSS VSS sg13_lv_nmos w=1u l=4u m=5            $ 5:1 to the output sinks
* The extra cap on the diode side keeps the driver of the gate line stiff
* above 10 MHz, so the loop-gain reading there stays well below 0 dB.
xccd  CMD VSS cap_cmim w=8u l=8u                            $ 0.1 pF

* wire loads
xwp   OUTP VSS cparasitic c=10f
xwn   OUTN VSS cparasitic c=10f
xwg   CMG VSS cparasitic c=5f
.ends offset_integrator_core
