* Source-switched charge pump

.subckt chargepump upb dn out ibias nbias vdd vss

* NMOS bias diode, unit 4u/2u at 10 uA
XMbias1 ibias ibias bias_src vss sg13_lv_nmos w=4u l=2u
XMbias2 ibias ibias bias_src vss sg13_lv_nmos w=4u l=2u
XMbias_sw bias_src vdd vss vss sg13_lv_nmos w=1u l=0.13u   ; replica of the DN switch at half current

* reference leg, 40 uA
XMref1 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref2 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref3 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref4 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref_sw ref_src vdd vss vss sg13_lv_nmos w=2u l=0.13u     ; replica of the DN switch
XMref_casc pgate vcasc ref_casc vss sg13_lv_nmos w=8u l=1u ; copy of the DN cascode

* PMOS mirror, unit 6u/1.5u at 10 uA
XMpdiode1 pgate pgate pref_src vdd sg13_lv_pmos w=6u l=1.5u
XMpdiode2 pgate pgate pref_src vdd sg13_lv_pmos w=6u l=1.5u
XMpdiode3 pgate pgate pref_src vdd sg13_lv_pmos w=6u l=1.5u
XMpdiode4 pgate pgate pref_src vdd sg13_lv_pmos w=6u l=1.5u
XMpnbias1 nbias pgate pref_src vdd sg13_lv_pmos w=6u l=1.5u
XMpnbias2 nbias pgate pref_src vdd sg13_lv_pmos w=6u l=1.5u
XMpcasc vcasc pgate pref_src vdd sg13_lv_pmos w=6u l=1.5u
XMpref_sw pref_src vss vdd vdd sg13_lv_pmos w=17.5u l=0.13u ; always-on replica of the UP switch for seven units

* VCO bias diode, 20 uA
XMnbias1 nbias nbias vss vss sg13_lv_nmos w=2u l=1u
XMnbias2 nbias nbias vss vss sg13_lv_nmos w=2u l=1u
XMnbias3 nbias nbias vss vss sg13_lv_nmos w=2u l=1u
XMnbias4 nbias nbias vss vss sg13_lv_nmos w=2u l=1u

* cascode bias, about 0.2 V across the DN mirror
XMvcasc1 vcasc vcasc vcasc_mid vss sg13_lv_nmos w=2u l=1u   ; cascode device at its own current density
XMvcasc2 vcasc_mid vcasc vss vss sg13_lv_nmos w=1.5u l=3u

* bias decoupling
Xcibias ibias vss cap_cmim w=40u l=40u    ; 2.4 pF holds the DN gate while the mirror turns on
Xcpgate vdd pgate cap_cmim w=40u l=40u    ; 2.4 pF holds the UP gate
Xcvcasc vcasc vss cap_cmim w=30u l=30u    ; 1.35 pF takes the parked source charge
Xcnbias nbias vss cap_cmim w=20u l=20u    ; 0.6 pF against VCO kickback

* DN output
XMdn1 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn2 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn3 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn4 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn_casc out vcasc dn_casc vss sg13_lv_nmos w=8u l=1u     ; holds the DN mirror drain near 0.2 V
XMdn_sw dn_src dn vss vss sg13_lv_nmos w=2u l=0.13u        ; about 15 mV at 40 uA
XMdn_park dn_src dn vcasc vdd sg13_lv_pmos w=8u l=0.13u

* UP output
XMup1 out pgate up_src vdd sg13_lv_pmos w=6u l=1.5u
XMup2 out pgate up_src vdd sg13_lv_pmos w=6u l=1.5u
XMup3 out pgate up_src vdd sg13_lv_pmos w=6u l=1.5u
XMup4 out pgate up_src vdd sg13_lv_pmos w=6u l=1.5u
XMup_sw up_src upb vdd vdd sg13_lv_pmos w=10u l=0.13u      ; about 15 mV at 40 uA
XMup_park up_src upb vcasc vss sg13_lv_nmos w=8u l=0.13u

* wire loads
Cwbias_src bias_src vss 2f
Cwref_src ref_src vss 2f
Cwref_casc ref_casc vss 2f
Cwpgate pgate vss 2f
Cwpref_src pref_src vss 2f
Cwvcasc vcasc vss 2f
Cwvcasc_mid vcasc_mid vss 2f
Cwdn_casc dn_casc vss 2f
Cwdn_src dn_src vss 2f
Cwup_src up_src vss 2f
.ends chargepump
