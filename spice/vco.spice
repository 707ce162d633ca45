* Ring VCO

* one pseudo-differential delay stage
* Its PMOS bulks sit on vr in their own n-well, so vdd does not reach the ring through body effect.
* Each skew input is the opposite output of the stage two back, which falls one stage delay ahead of the main
* input. The skew PMOS therefore starts every rising edge early, and the ring reaches 1.26 GHz at ss and -40 C
* with vr near 0.95 V, which leaves the bank out of deep triode.
.subckt vco_stage ina inb skewa skewb outa outb vr vss
XMdrvan outa ina vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdrvap outa ina vr vr sg13_lv_pmos w=3u l=0.13u
XMdrvbn outb inb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdrvbp outb inb vr vr sg13_lv_pmos w=3u l=0.13u
XMskewap outa skewa vr vr sg13_lv_pmos w=1.5u l=0.13u     ; half the driver PMOS
XMskewbp outb skewb vr vr sg13_lv_pmos w=1.5u l=0.13u
XMkeepan outa outb vss vss sg13_lv_nmos w=0.6u l=0.13u     ; 0.4 of the driver, latched without the skew devices
XMkeepap outa outb vr vr sg13_lv_pmos w=1.2u l=0.13u
XMkeepbn outb outa vss vss sg13_lv_nmos w=0.6u l=0.13u
XMkeepbp outb outa vr vr sg13_lv_pmos w=1.2u l=0.13u
.ends vco_stage

.subckt vco vctrl band0 band1 band2 band3 range hold out vdd vss

* invert the control bits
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

* threshold reference, Iref = Vgs(XMsense)/Rref
* XMsense compares its own current at Vgs = Iref*Rref with the mirrored Iref, and XMloop closes the loop
* through the PMOS mirror. Both gain nodes sit about one Vgs above vss, so the stack fits 1.08 V.
XMsense ra rb vss vss sg13_lv_nmos w=2u l=1u              ; Vgs near 0.36 V at 5 uA, tracks the ring's threshold
XMpa ra rd vdd vdd sg13_lv_pmos w=2u l=1u                 ; L of 1 um keeps the mirror pole above the loop crossover
XMloop rd ra vss vss sg13_lv_nmos w=2u l=1u
XMpd rd rd vdd vdd sg13_lv_pmos w=2u l=1u
XMpr rb rd vdd vdd sg13_lv_pmos w=2u l=1u
XRref rb vss vss rppd w=0.5u l=140u sw_et=1                         ; 73 kohm, Iref about 5 uA at typical
XCcomp ra vss cap_cmim w=32u l=32u                          ; 1.5 pF, dominant pole well below the mirror and rb poles

* start the reference
* XMkick pulls the mirror gate down only while rb sits near vss, and is cut off once the loop runs.
* XMsensor needs only a few hundred nA from the long pull-up to hold the kick off.
XMweak kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u
XMsensor kick rb vss vss sg13_lv_nmos w=1u l=0.5u
XMkick rd kick vss vss sg13_lv_nmos w=0.3u l=0.5u
Cwkick kick vss 2f

* tuning current
XMfix pd ra vss vss sg13_lv_nmos w=2u l=1u m=3              ; three copies of XMloop, about 15 uA fixed part
XMtune pd vctrl tune vss sg13_lv_nmos w=2u l=1u             ; narrow, so the slope rises with vctrl and Kvco/f stays flat
XRtune tune vss vss rppd w=1u l=180u sw_et=1                        ; 47 kohm, sets Kvco/f near 0.5 /V at typical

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
* The base is 11.3 codes, which keeps the bottom step near 6.5 % on the real load while the bank spans 2.3 times.
XMbase vr pd vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=79       ; 90 put code 0 of the high range at 994 MHz at fast_hot
XMbit0 vr g0 vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=7
XMbit1 vr g1 vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=14
XMbit2 vr g2 vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=28
XMbit3 vr g3 vdd vdd sg13_lv_pmos w=0.5u l=0.3u m=56

* four stages, the first crossed, each skewed from the stage two back
Xstage1 b4 a4 a3 b3 a1 b1 vr vss vco_stage
Xstage2 a1 b1 a4 b4 a2 b2 vr vss vco_stage
Xstage3 a2 b2 b1 a1 a3 b3 vr vss vco_stage
Xstage4 a3 b3 b2 a2 a4 b4 vr vss vco_stage

* level shifter
* The series input PMOS weakens the pull-up while the ring node is high. The wide NMOS keeps it switching at a ring
* swing of 0.55 V at ff, 1.32 V and 105 C, where the low range's code 0 runs.
XMlsan x a4 vss vss sg13_lv_nmos w=3u l=0.13u              ; 1.5 um lost the output at a vr of 0.55 V at fast_hot
XMlsap x a4 sx vdd sg13_lv_pmos w=1.5u l=0.13u
XMlsax sx y vdd vdd sg13_lv_pmos w=2u l=0.13u
XMlsbn y b4 vss vss sg13_lv_nmos w=3u l=0.13u
XMlsbp y b4 sy vdd sg13_lv_pmos w=1.5u l=0.13u
XMlsbx sy x vdd vdd sg13_lv_pmos w=2u l=0.13u

* output inverter and its dummy
* The low threshold trims the slow rising edge of y. Without it the first divider cell gets too short a low phase
* at the top speed of ss and -40 C.
XMoutn out y vss vss sg13_lv_nmos w=2u l=0.13u
XMoutp out y vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMdumn xd x vss vss sg13_lv_nmos w=2u l=0.13u
XMdump xd x vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* hold level source
* An NMOS diode carries a mirror of Iref and the divider current, so its voltage rises at ss and cold while vdd falls.
* The feed is switched by a stacked pair as well, because with hold low its leakage would reach vctrl through XRh2.
XMhfeed1 hf1 holdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhfeed2 hf holdb hf1 vdd sg13_lv_pmos w=1u l=0.13u
XMhmirror hth rd hf vdd sg13_lv_pmos w=2u l=1u m=4          ; 4 Iref keeps the diode on at the divider's lowest current
XMhdiode hth hth hs vss sg13_lv_nmos w=12u l=2u             ; size that flattens the hold over the three corners

* hold divider
* Each switch is a stacked pair, which keeps the leakage into vctrl with hold low near 4.5 nA at ff and 105 C.
XMhp1 hp holdb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMhp2 htop holdb hp vdd sg13_lv_pmos w=1.5u l=0.13u
XMhn1 hs hold hn vss sg13_lv_nmos w=1u l=0.13u
XMhn2 hn hold vss vss sg13_lv_nmos w=1u l=0.13u
XRh1 htop vctrl vss rppd w=1u l=100u sw_et=1                        ; 26 kohm, weights vdd by about 0.23
XRh2 vctrl hth vss rppd w=1u l=30u sw_et=1                          ; 7.8 kohm, Thevenin below 9.4 kohm with the diode and switches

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
Cwhs hs vss 2f
Cwhf hf vss 2f
Cwhf1 hf1 vss 2f
Cwhth hth vss 2f
Cwra ra vss 2f
Cwrb rb vss 2f
Cwrd rd vss 2f
Cwx x vss 2f
Cwy y vss 2f
Cwsx sx vss 2f
Cwsy sy vss 2f
Cwxd xd vss 2f

.ends vco
