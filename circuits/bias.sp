* bias: IBIAS mirrors for every block
.subckt bias VDD VSS IBIAS IVGA IFG IOFS IDET IREC ICMP

* IBIAS into NMOS diode
xmn0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=3.5u l=2u  ; gm/ID 10 at 10 uA, long L to match the block diodes
xmn1 pgate IBIAS VSS VSS sg13_lv_nmos w=3.5u l=2u  ; 10 uA into the PMOS diode

* PMOS mirror, one 10 uA line a block
xmp0 pgate pgate VDD VDD sg13_lv_pmos w=15u l=2u  ; gm/ID 10 at 10 uA, gm/gds near 175 keeps the lines within 1%
xmp1 IVGA pgate VDD VDD sg13_lv_pmos w=15u l=2u  ; vga
xmp2 IFG pgate VDD VDD sg13_lv_pmos w=15u l=2u  ; fixed_gain
xmp3 IOFS pgate VDD VDD sg13_lv_pmos w=15u l=2u  ; offset_integrator
xmp4 IDET pgate VDD VDD sg13_lv_pmos w=15u l=2u  ; agc_detector
xmp5 IREC pgate VDD VDD sg13_lv_pmos w=15u l=2u  ; rectifier
xmp6 ICMP pgate VDD VDD sg13_lv_pmos w=15u l=2u  ; comparator
xcw pgate VSS cparasitic c=20f
.ends bias
