* Ring VCO

.subckt vco vctrl band0 band1 band2 band3 range hold nbias out vdd vss

* invert the control bits
* minimum size, static logic
XMi0n band0b band0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi0p band0b band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMi1n band1b band1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi1p band1b band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMi2n band2b band2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi2p band2b band2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMi3n band3b band3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi3p band3b band3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMihn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u
XMihp holdb hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* hold divider
* Each switch is a stacked pair to keep its off-state leakage into vctrl near 2 nA at ff and 105 C.
XMhp1 hp holdb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMhp2 htop holdb hp vdd sg13_lv_pmos w=1.5u l=0.13u
XMhn1 hn hold vss vss sg13_lv_nmos w=0.6u l=0.13u
XMhn2 hbot hold hn vss sg13_lv_nmos w=0.6u l=0.13u
XRh1 htop vctrl vss rppd w=1u l=44u sw_et=1         ; 11.4 kohm, Thevenin 7.2 kohm with the switches
XRh2 vctrl hbot vss rppd w=1u l=44u sw_et=1

* tuning current
XMfix pd nbias vss vss sg13_lv_nmos w=6.8u l=1u     ; 3.4 times the pump bias diode, 16 uA fixed part
XMtune pd vctrl tune vss sg13_lv_nmos w=2u l=1u     ; narrow, so the slope rises with vctrl and Kvco/f stays flat
XRtune tune vss vss rppd w=1u l=125u sw_et=1                ; 32 kohm, about 19 uA/V at 0.6 V

* reference diode, range drops six of sixteen units
* A current gain of 1.6 gives the 1.37 frequency step of the range pin.
XMref0 pd pd vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=10
XMref1 dr pd vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=6
XMrange pd range dr vdd sg13_lv_pmos w=2u l=0.13u       ; carries about 10 uA

* band gate switches
* pd sits near mid-supply, where both pass devices are weak at ss and -40 C, so they are sized to settle the bank gates by 16 ns.
XMg0n pd band0 g0 vss sg13_lv_nmos w=2u l=0.25u
XMg0p pd band0b g0 vdd sg13_lv_pmos w=4u l=0.13u
XMg0u g0 band0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMg1n pd band1 g1 vss sg13_lv_nmos w=2u l=0.25u
XMg1p pd band1b g1 vdd sg13_lv_pmos w=4u l=0.13u
XMg1u g1 band1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMg2n pd band2 g2 vss sg13_lv_nmos w=2u l=0.25u
XMg2p pd band2b g2 vdd sg13_lv_pmos w=4u l=0.13u
XMg2u g2 band2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMg3n pd band3 g3 vss sg13_lv_nmos w=2u l=0.25u
XMg3p pd band3b g3 vdd sg13_lv_pmos w=4u l=0.13u
XMg3u g3 band3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* band current bank
* The base is 9.6 codes, not 16, because the ring runs at f ~ I^0.65 and 16 would span only 1.5 times.
XMbase vr pd vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=67
XMbit0 vr g0 vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=7
XMbit1 vr g1 vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=14
XMbit2 vr g2 vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=28
XMbit3 vr g3 vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=56

* ring stage 1, crossed
* Ring PMOS bulks sit on vr in their own n-well, so vdd does not reach the ring through body effect.
XMdrv1an a1 b4 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdrv1ap a1 b4 vr vr sg13_lv_pmos w=3u l=0.13u
XMdrv1bn b1 a4 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdrv1bp b1 a4 vr vr sg13_lv_pmos w=3u l=0.13u
XMkeep1an a1 b1 vss vss sg13_lv_nmos w=0.9u l=0.13u     ; 0.6 of the driver, 0.3 stays latched
XMkeep1ap a1 b1 vr vr sg13_lv_pmos w=1.8u l=0.13u
XMkeep1bn b1 a1 vss vss sg13_lv_nmos w=0.9u l=0.13u
XMkeep1bp b1 a1 vr vr sg13_lv_pmos w=1.8u l=0.13u

* ring stage 2
XMdrv2an a2 a1 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdrv2ap a2 a1 vr vr sg13_lv_pmos w=3u l=0.13u
XMdrv2bn b2 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdrv2bp b2 b1 vr vr sg13_lv_pmos w=3u l=0.13u
XMkeep2an a2 b2 vss vss sg13_lv_nmos w=0.9u l=0.13u
XMkeep2ap a2 b2 vr vr sg13_lv_pmos w=1.8u l=0.13u
XMkeep2bn b2 a2 vss vss sg13_lv_nmos w=0.9u l=0.13u
XMkeep2bp b2 a2 vr vr sg13_lv_pmos w=1.8u l=0.13u

* ring stage 3
XMdrv3an a3 a2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdrv3ap a3 a2 vr vr sg13_lv_pmos w=3u l=0.13u
XMdrv3bn b3 b2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdrv3bp b3 b2 vr vr sg13_lv_pmos w=3u l=0.13u
XMkeep3an a3 b3 vss vss sg13_lv_nmos w=0.9u l=0.13u
XMkeep3ap a3 b3 vr vr sg13_lv_pmos w=1.8u l=0.13u
XMkeep3bn b3 a3 vss vss sg13_lv_nmos w=0.9u l=0.13u
XMkeep3bp b3 a3 vr vr sg13_lv_pmos w=1.8u l=0.13u

* ring stage 4
XMdrv4an a4 a3 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdrv4ap a4 a3 vr vr sg13_lv_pmos w=3u l=0.13u
XMdrv4bn b4 b3 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdrv4bp b4 b3 vr vr sg13_lv_pmos w=3u l=0.13u
XMkeep4an a4 b4 vss vss sg13_lv_nmos w=0.9u l=0.13u
XMkeep4ap a4 b4 vr vr sg13_lv_pmos w=1.8u l=0.13u
XMkeep4bn b4 a4 vss vss sg13_lv_nmos w=0.9u l=0.13u
XMkeep4bp b4 a4 vr vr sg13_lv_pmos w=1.8u l=0.13u

* level shifter
* series input PMOS weakens the pull-up while the ring node is high
XMlsan x a4 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMlsap x a4 sx vdd sg13_lv_pmos w=2u l=0.13u
XMlsax sx y vdd vdd sg13_lv_pmos w=2u l=0.13u
XMlsbn y b4 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMlsbp y b4 sy vdd sg13_lv_pmos w=2u l=0.13u
XMlsbx sy x vdd vdd sg13_lv_pmos w=2u l=0.13u

* output inverter and its dummy
* low threshold trims the slow rising edge of y, duty cycle 54 to 60 percent
XMoutn out y vss vss sg13_lv_nmos w=1.4u l=0.13u
XMoutp out y vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMdumn xd x vss vss sg13_lv_nmos w=1.4u l=0.13u
XMdump xd x vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* wire loads
Cwa1 a1 vss 5f
Cwb1 b1 vss 5f
Cwa2 a2 vss 5f
Cwb2 b2 vss 5f
Cwa3 a3 vss 5f
Cwb3 b3 vss 5f
Cwa4 a4 vss 5f
Cwb4 b4 vss 5f
Cwvr vr vss 2f
Cwpd pd vss 2f
Cwdr dr vss 2f
Cwtune tune vss 2f
Cwg0 g0 vss 2f
Cwg1 g1 vss 2f
Cwg2 g2 vss 2f
Cwg3 g3 vss 2f
Cwb0b band0b vss 2f
Cwb1b band1b vss 2f
Cwb2b band2b vss 2f
Cwb3b band3b vss 2f
Cwhb holdb vss 2f
Cwhp hp vss 2f
Cwht htop vss 2f
Cwhn hn vss 2f
Cwhl hbot vss 2f
Cwx x vss 2f
Cwy y vss 2f
Cwsx sx vss 2f
Cwsy sy vss 2f
Cwxd xd vss 2f

.ends vco
