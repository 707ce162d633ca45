Charge pump ripple and current pulses behind the PFD

* supply and aligned 20 MHz inputs, 50 ohm and 100 ps edges
.include $ROOT/spice/pfd.spice
.include $ROOT/benches/ibias_feed.spice
Vdd vdd 0 {vdd}
Vref ref_src 0 PULSE(0 {vdd} 10n 100p 100p 24.9n 50n)
Vfb fb_src 0 PULSE(0 {vdd} 10n 100p 100p 24.9n 50n)

* loop filter copy, 36 kOhm, 26 pF, 0.4 pF and 0.2 pF of VCO and wire load
.subckt filter vctrl nz vss
XR1 vctrl nz vss rsil w=0.5u l=2670u sw_et=1
XC1 nz vss cap_cmim w=129.5u l=129.5u
XC2 vctrl vss cap_cmim w=16u l=16u
XCload vctrl vss cap_cmim w=11.4u l=11.4u
.ends filter

* one PFD and pump per precharge level
.subckt ripple vctrl nz vdd ref_src fb_src
Rref ref_src ref 50
Rfb fb_src fb 50
Xpfd ref fb 0 upb dn vdd 0 pfd
Xfeed ibias vdd 0 ibias_feed
Xcp upb dn vctrl ibias vdd 0 chargepump
Xlf vctrl nz 0 filter
.ends ripple
Xr4 v4 n4 vdd ref_src fb_src ripple
Xr6 v6 n6 vdd ref_src fb_src ripple
Xr8 v8 n8 vdd ref_src fb_src ripple
.nodeset v(xr4.ibias)=0.44 v(xr6.ibias)=0.44 v(xr8.ibias)=0.44 v(ibias_up)=0.44 v(ibias_dn)=0.44
.nodeset v(xr4.xcp.pgate)=0.47 v(xr6.xcp.pgate)=0.47 v(xr8.xcp.pgate)=0.47 v(xcp_up.pgate)=0.47 v(xcp_dn.pgate)=0.47
.nodeset v(xr4.xcp.vcasc)=0.6 v(xr6.xcp.vcasc)=0.6 v(xr8.xcp.vcasc)=0.6 v(xcp_up.vcasc)=0.6 v(xcp_dn.vcasc)=0.6
.ic v(v4)=0.4 v(n4)=0.4 v(v6)=0.6 v(n6)=0.6 v(v8)=0.8 v(n8)=0.8

* UP alone and DN alone, each PFD output loaded by one pump input
Rref_up ref_src ref_up 50
Rfb_up fb_src fb_up 50
Xpfd_up ref_up fb_up 0 upb_up dn_up vdd 0 pfd
Xfeed_up ibias_up vdd 0 ibias_feed
Xcp_up upb_up 0 out_up ibias_up vdd 0 chargepump
Vout_up out_up 0 0.6
Rref_dn ref_src ref_dn 50
Rfb_dn fb_src fb_dn 50
Xpfd_dn ref_dn fb_dn 0 upb_dn dn_dn vdd 0 pfd
Xfeed_dn ibias_dn vdd 0 ibias_feed
Xcp_dn vdd dn_dn out_dn ibias_dn vdd 0 chargepump
Vout_dn out_dn 0 0.6

.control
set num_threads=1
save vdd v4 v6 v8 ref_src upb_up dn_dn xcp_up.up_src xcp_dn.dn_src xcp_dn.dn_casc i(vout_up) i(vout_dn)
tran 2p 210n 0 10p

* ripple over the last reference period
echo "measuring ripple over 155 to 205 ns"
meas tran v4_max max v(v4) from=155n to=205n
meas tran v4_min min v(v4) from=155n to=205n
meas tran v6_max max v(v6) from=155n to=205n
meas tran v6_min min v(v6) from=155n to=205n
meas tran v8_max max v(v8) from=155n to=205n
meas tran v8_min min v(v8) from=155n to=205n
let ripple_04 = (v4_max - v4_min)*1e3
let ripple_06 = (v6_max - v6_min)*1e3
let ripple_08 = (v8_max - v8_min)*1e3
let ripple_mv = max(ripple_04, max(ripple_06, ripple_08))
echo "ripple_04_mv = $&ripple_04"
echo "ripple_06_mv = $&ripple_06"
echo "ripple_08_mv = $&ripple_08"
echo "ripple_mv = $&ripple_mv"

* current pulses after the 160 ns reference edge
* Each pulse begins with a spike of channel charge of the opposite sign, so its start is taken at the first
* crossing of half of 40 uA in the pumping direction, and its spread as the charge delivered within 2 ns.
echo "measuring current pulses after the 160 ns edge"
let half = v(vdd)[0]/2
meas tran ref_edge when v(ref_src)=half rise=1 from=155n
meas tran up_on when i(vout_up)=20u rise=1 from=159n
meas tran dn_on when i(vout_dn)=-20u fall=1 from=159n
meas tran q_up integ i(vout_up) from=155n to=205n
meas tran q_dn integ i(vout_dn) from=155n to=205n
meas tran q_up_2ns integ i(vout_up) from=155n to=162n
meas tran q_dn_2ns integ i(vout_dn) from=155n to=162n
let up_start_ps = (up_on - ref_edge)*1e12
let dn_start_ps = (dn_on - ref_edge)*1e12
let start_skew_ps = up_start_ps - dn_start_ps
let charge_up_fc = q_up*1e15
let charge_dn_fc = -q_dn*1e15
let charge_up_2ns_fc = q_up_2ns*1e15
let charge_dn_2ns_fc = -q_dn_2ns*1e15
echo "up_start_ps = $&up_start_ps"
echo "dn_start_ps = $&dn_start_ps"
echo "start_skew_ps = $&start_skew_ps"
echo "charge_up_fc = $&charge_up_fc"
echo "charge_dn_fc = $&charge_dn_fc"
echo "charge_up_2ns_fc = $&charge_up_2ns_fc"
echo "charge_dn_2ns_fc = $&charge_dn_2ns_fc"
wrdata pulses.data i(vout_up) i(vout_dn) v(v6) v(upb_up) v(dn_dn) v(xcp_up.up_src) v(xcp_dn.dn_src) v(xcp_dn.dn_casc)
.endc
.end
