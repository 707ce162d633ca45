PFD and charge pump

.param skew=0
.option method=gear reltol=1e-4

* supply
Vdd vdd 0 {vdd}

* reference and feedback, 50 ohm and 100 ps edges, fb delayed by skew
Vref ref_src 0 PULSE(0 {vdd} 10n 100p 100p 24.9n 50n)
Rref ref_src ref 50
Vfb fb_src 0 PULSE(0 {vdd} {10n+skew} 100p 100p 24.9n 50n)
Rfb fb_src fb 50

* hold released at 40 ns, after the first edges
Vhold hold_src 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
Rhold hold_src hold 1k

Xpfd ref fb hold upb dn vdd 0 pfd
Xcp upb dn out ibias vdd 0 chargepump

* 20 uA bias
Xrbias vdd ibias 0 rppd w=1u l=148u sw_et=1

* loop filter stand-in, charge counted by the meter
Vmeter out filter 0
Cfilter filter 0 14p
.ic v(filter)=0.6

.control
set num_threads=1
save vdd ref fb xpfd.ref_clk xpfd.fb_clk upb dn i(vmeter) i(vdd)

* figures stay at -999 when their measurement fails
let charges = vector(5)*0 - 999
let run = 0
let hold_upb = -999
let hold_dn = -999
let upb_width = -999
let dn_width = -999
let skew_on = -999
let skew_off = -999
let input_skew = -999
let power = -999

* run each skew, fb lagging ref is positive
foreach s -200p -50p 0 50p 200p
  echo "running skew $s"
  alterparam skew = $s
  reset
  tran 2p 190n 0 5p
  meas tran q integ i(vmeter) from=135n to=185n
  let const.charges[const.run] = q*1e15

  * copy the counter, because if cannot read const.run
  let run = const.run

  * hold during the first edges
  if run = 0
    meas tran hold_upb_min min v(upb) from=5n to=40n
    meas tran hold_dn_max max v(dn) from=5n to=40n
    let const.hold_upb = hold_upb_min
    let const.hold_dn = hold_dn_max
  end

  * edges and power at zero skew
  if run = 2
    let half = v(vdd)[0]/2
    meas tran upb_fall when v(upb)=half fall=1 from=155n
    meas tran upb_rise when v(upb)=half rise=1 from=155n
    meas tran dn_rise when v(dn)=half rise=1 from=155n
    meas tran dn_fall when v(dn)=half fall=1 from=155n
    meas tran ref_in when v(ref)=half rise=1 from=155n
    meas tran ref_clk when v(xpfd.ref_clk)=half rise=1 from=155n
    meas tran fb_in when v(fb)=half rise=1 from=155n
    meas tran fb_clk when v(xpfd.fb_clk)=half rise=1 from=155n
    meas tran supply avg i(vdd) from=135n to=185n
    let const.upb_width = (upb_rise - upb_fall)*1e12
    let const.dn_width = (dn_fall - dn_rise)*1e12
    let const.skew_on = (dn_rise - upb_fall)*1e12
    let const.skew_off = (dn_fall - upb_rise)*1e12
    let const.input_skew = ((fb_clk - fb_in) - (ref_clk - ref_in))*1e12
    let const.power = -supply*v(vdd)[0]*1e6
  end

  let const.run = const.run + 1
end

* figures
setplot const
let charge_m200 = charges[0]
let charge_m50 = charges[1]
let charge_0 = charges[2]
let charge_p50 = charges[3]
let charge_p200 = charges[4]
let icp_wide = (charge_p200 - charge_m200)/400e-3
let icp_narrow = (charge_p50 - charge_m50)/100e-3
let offset = charge_0/icp_wide*1e3
echo "reset_upb_ps = $&upb_width"
echo "reset_dn_ps = $&dn_width"
echo "switch_skew_on_ps = $&skew_on"
echo "switch_skew_off_ps = $&skew_off"
echo "input_skew_ps = $&input_skew"
echo "charge_m200_fc = $&charge_m200"
echo "charge_m50_fc = $&charge_m50"
echo "charge_0_fc = $&charge_0"
echo "charge_p50_fc = $&charge_p50"
echo "charge_p200_fc = $&charge_p200"
echo "icp_200ps_ua = $&icp_wide"
echo "icp_50ps_ua = $&icp_narrow"
echo "static_offset_ps = $&offset"
echo "hold_upb_min_v = $&hold_upb"
echo "hold_dn_max_v = $&hold_dn"
echo "power_uw = $&power"
.endc
.end
