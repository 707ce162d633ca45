* Source-switched charge pump

.subckt chargepump upb dn out ibias vdd vss

* NMOS bias diode, unit 4u/2u at 10 uA for matching
XMbias1 ibias ibias bias_src vss sg13_lv_nmos w=4u l=2u
XMbias2 ibias ibias bias_src vss sg13_lv_nmos w=4u l=2u
XMbias_sw bias_src vdd vss vss sg13_lv_nmos w=4u l=0.13u   ; DN switch replica at half current

* reference leg, 40 uA, a copy of the DN output
XMref1 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref2 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref3 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref4 ref_casc ibias ref_src vss sg13_lv_nmos w=4u l=2u
XMref_sw ref_src vdd vss vss sg13_lv_nmos w=8u l=0.13u     ; DN switch replica
XMref_casc pgate vcasc ref_casc vss sg13_lv_nmos w=8u l=0.2u ; DN cascode copy

* PMOS reference, a copy of the UP output
XMpdiode1 pref_casc pgate pref_src vdd sg13_lv_pmos w=8u l=1u ng=2
XMpdiode2 pref_casc pgate pref_src vdd sg13_lv_pmos w=8u l=1u ng=2
XMpdiode3 pref_casc pgate pref_src vdd sg13_lv_pmos w=8u l=1u ng=2
XMpdiode4 pref_casc pgate pref_src vdd sg13_lv_pmos w=8u l=1u ng=2
XMpref_sw pref_src vss vdd vdd sg13_lv_pmos w=20u l=0.13u      ; UP switch replica
XMpref_casc pref_casc vpcasc pgate vdd sg13_lv_pmos w=12u l=0.2u ng=2 ; UP cascode copy

* NMOS cascode bias, about 0.2 V across the DN mirror
* The feed is its own resistor from vdd, because a feed from the PMOS mirror would let the
* reference leg and its cascode settle with no current at power-up.
Xrcasc vdd vcasc vss rppd w=0.5u l=110u sw_et=1             ; about 8 uA at 1.2 V
XMvcasc1 vcasc vcasc vcasc_mid vss sg13_lv_nmos w=1.6u l=0.2u ; cascode current density
Xrvcasc vcasc_mid vss vss rppd w=0.5u l=45u sw_et=1          ; sets the mirror drain voltage

* PMOS cascode bias, about 0.2 V across the UP mirror and 0.13 V at slow_cold
XMvpcasc1 vpcasc vpcasc vpcasc_mid vdd sg13_lv_pmos w=3u l=0.2u ; cascode current density
XMvpcasc2 vpcasc_mid vpcasc vdd vdd sg13_lv_pmos w=1u l=0.5u    ; sets the mirror drain voltage
XMvpcasc_sink vpcasc ibias vpcasc_src vss sg13_lv_nmos w=4u l=2u ; one mirror unit, 10 uA
XMvpcasc_sw vpcasc_src vdd vss vss sg13_lv_nmos w=2u l=0.13u     ; DN switch replica at quarter current

* park level at half the supply
* Both sides park on vdd/2, so that their sources swing alike at every supply and their
* channel charges stay balanced.
Xrhalf_top vdd vhalf vss rppd w=0.5u l=100u sw_et=1   ; about 11 uA at 1.2 V
Xrhalf_bot vhalf vss vss rppd w=0.5u l=100u sw_et=1

* bias decoupling
Xcibias ibias vss cap_cmim w=40u l=40u    ; 2.4 pF holds the DN gate while the mirror turns on
Xcpgate vdd pgate cap_cmim w=40u l=40u    ; 2.4 pF holds the UP gate
Xcvcasc vcasc vss cap_cmim w=30u l=30u    ; 1.35 pF holds the cascode gates
Xcvpcasc vdd vpcasc cap_cmim w=30u l=30u
Xcvhalf vhalf vss cap_cmim w=30u l=30u    ; 1.35 pF absorbs the parked source charge

* DN output, four units for 40 uA
XMdn1 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn2 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn3 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn4 dn_casc ibias dn_src vss sg13_lv_nmos w=4u l=2u
XMdn_casc out vcasc dn_casc vss sg13_lv_nmos w=8u l=0.2u  ; short, so that dn_casc carries little charge
XMdn_sw dn_src dn vss vss sg13_lv_nmos w=8u l=0.13u       ; fills the mirror channel within the pulse

* UP output, four units for 40 uA
* The PMOS units are half as long as the NMOS units, so that both sides fill and empty their
* channels alike within the reset pulse. Two fingers halve the drain area on up_casc.
XMup1 up_casc pgate up_src vdd sg13_lv_pmos w=8u l=1u ng=2
XMup2 up_casc pgate up_src vdd sg13_lv_pmos w=8u l=1u ng=2
XMup3 up_casc pgate up_src vdd sg13_lv_pmos w=8u l=1u ng=2
XMup4 up_casc pgate up_src vdd sg13_lv_pmos w=8u l=1u ng=2
XMup_casc up_casc vpcasc out vdd sg13_lv_pmos w=12u l=0.2u ng=2 ; saturated with 0.14 V at 1.08 V and 0.8 V out
XMup_sw up_src upb vdd vdd sg13_lv_pmos w=20u l=0.13u            ; fills the PMOS mirror as fast as the DN switch fills its own

* source parking
* An open switch would leave its mirror source floating on the mirror's own channel charge,
* which then drains into out for several nanoseconds. Each idle source is parked on vhalf
* instead, which holds both mirrors off. The park gates follow the switch by one inverter.
XMup_inv_n up_on upb vss vss sg13_lv_nmos w=2u l=0.13u   ; fast park edges, so that wiring on up_on moves no charge
XMup_inv_p up_on upb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMup_park up_src up_on vhalf vdd sg13_lv_pmos w=16u l=0.13u ; PMOS, to pull down from vdd at slow_cold
XMdn_inv_n dn_off dn vss vss sg13_lv_nmos w=2u l=0.13u   ; fast park edges, so that wiring on dn_off moves no charge
XMdn_inv_p dn_off dn vdd vdd sg13_lv_pmos w=4u l=0.13u
XMdn_park dn_src dn_off vhalf vss sg13_lv_nmos w=4u l=0.13u ; NMOS, to pull up from vss at slow_cold

.ends chargepump
