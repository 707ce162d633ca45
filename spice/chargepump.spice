* Source-switched charge pump

.subckt chargepump upb dn out ibias vdd vss

* NMOS bias diode, unit 4u/2u at 10 uA for matching
XMbias1 ibias ibias bias_src vss sg13_lv_nmos w=4u l=2u
XMbias2 ibias ibias bias_src vss sg13_lv_nmos w=4u l=2u
XMbias_sw bias_src vdd vss vss sg13_lv_nmos w=1u l=0.13u   ; DN switch replica at half current

* reference leg, 40 uA, a copy of the DN output
XMref1 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref2 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref3 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref4 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref_sw ref_src vdd vss vss sg13_lv_nmos w=2u l=0.13u     ; DN switch replica
XMref_casc pgate vcasc ref_casc vss sg13_lv_nmos w=16u l=2u ; DN cascode copy

* PMOS mirror, unit 8u/2u at 10 uA, saturated with 0.28 V across it and its switch
XMpdiode1 pgate pgate pref_src vdd sg13_lv_pmos w=8u l=2u
XMpdiode2 pgate pgate pref_src vdd sg13_lv_pmos w=8u l=2u
XMpdiode3 pgate pgate pref_src vdd sg13_lv_pmos w=8u l=2u
XMpdiode4 pgate pgate pref_src vdd sg13_lv_pmos w=8u l=2u
XMpref_sw pref_src vss vdd vdd sg13_lv_pmos w=10u l=0.13u ; UP switch replica

* cascode bias, about 0.2 V across the DN mirror
* It is fed from vdd by its own resistor, because a feed from the PMOS mirror would let the
* reference leg and its cascode settle with no current at power-up.
Xrcasc vdd vcasc vss rppd w=0.5u l=110u sw_et=1   ; about 10 uA at 1.2 V
XMvcasc1 vcasc vcasc vcasc_mid vss sg13_lv_nmos w=2u l=1u   ; cascode current density
XMvcasc2 vcasc_mid vcasc vss vss sg13_lv_nmos w=1.5u l=3u   ; sets the mirror drain voltage

* bias decoupling
Xcibias ibias vss cap_cmim w=40u l=40u    ; 2.4 pF holds the DN gate while the mirror turns on
Xcpgate vdd pgate cap_cmim w=40u l=40u    ; 2.4 pF holds the UP gate
Xcvcasc vcasc vss cap_cmim w=30u l=30u    ; 1.35 pF absorbs the parked source charge

* DN output, four units for 40 uA
XMdn1 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn2 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn3 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn4 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn_casc out vcasc dn_casc vss sg13_lv_nmos w=16u l=2u   ; flat DN current from 0.4 V
XMdn_sw dn_src dn vss vss sg13_lv_nmos w=2u l=0.13u        ; about 10 mV at 40 uA

* UP output, four units for 40 uA
XMup1 out pgate up_src vdd sg13_lv_pmos w=8u l=2u
XMup2 out pgate up_src vdd sg13_lv_pmos w=8u l=2u
XMup3 out pgate up_src vdd sg13_lv_pmos w=8u l=2u
XMup4 out pgate up_src vdd sg13_lv_pmos w=8u l=2u
XMup_sw up_src upb vdd vdd sg13_lv_pmos w=10u l=0.13u     ; about 8 mV at 40 uA, its edge balances the DN charge

* source parking
* An open switch would leave its mirror source floating on the mirror's own channel charge,
* which then drains into out for several nanoseconds. Each idle source is parked on vcasc
* instead, which holds both mirrors off. The park gates follow the switch by one inverter.
XMup_inv_n up_on upb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; drives one park gate
XMup_inv_p up_on upb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMup_park up_src up_on vcasc vdd sg13_lv_pmos w=8u l=0.13u  ; PMOS, to pull down from vdd at slow_cold
XMdn_inv_n dn_off dn vss vss sg13_lv_nmos w=0.5u l=0.13u   ; drives one park gate
XMdn_inv_p dn_off dn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMdn_park dn_src dn_off vcasc vss sg13_lv_nmos w=4u l=0.13u ; NMOS, to pull up from vss at slow_cold

.ends chargepump
