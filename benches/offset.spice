PFD static phase offset into the charge pump

.param skew=0

* supply and the 20 uA bias feed
.include $ROOT/benches/ibias_feed.spice
Vdd vdd 0 {vdd}
Xfeed ibias vdd 0 ibias_feed

* reference through 50 ohm with 100 ps edges
Vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
Rref ref_src ref 50

* feedback through a copy of the divider's output buffer and the fb route, its source lagging by skew
* The PFD's fb input stage trips on the top of fb's rising edge, whose shape differs from a 50 ohm
* ramp's by some picoseconds there, so fb must have the core's drive.
Vfb fb_src 0 pulse(0 {vdd} {10n+skew} 100p 100p 24.9n 50n)
Rfb fb_src fb_in 50
XMb1n fbb fb_in 0 0 sg13_lv_nmos w=1.2u l=0.13u
XMb1p fbb fb_in vdd vdd sg13_lv_pmos w=2.7u l=0.13u
XMb2n fb fbb 0 0 sg13_lv_nmos w=3u l=0.13u
XMb2p fb fbb vdd vdd sg13_lv_pmos w=6.6u l=0.13u
Cwb fbb 0 2f
Cwfb fb 0 10f

* hold resets both flip-flops for the operating point and releases them before the first edge
Vhold hold_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
Rhold hold_src hold 1k

* PFD into the pump as in the core, with the core's route loads
Xpfd ref fb hold upb dn vdd 0 pfd
Cwupb upb 0 4f
Cwdn dn 0 4f
Xcp upb dn out ibias vdd 0 chargepump


* output held at the lock voltage, its current counted per period
Vout out 0 0.6

.control
set num_threads=1
save vdd ref fb upb dn xpfd.ref_clk xpfd.fb_clk i(vout)

* Each run gives the net charge into out over the third period (positive is UP) and the skew
* at the pins. The first run, with coincident sources, finds the fb buffer's delay, and the
* second puts the pins together. There the drive skew is read from the PFD's buffered clocks to
* the pump's pins, which is what coincident edges of one shape would give, and the input skew
* is what the two edge shapes add in the PFD's input buffers. The slope comes from these two
* runs, which lie far enough apart for the charge to differ by much more than the solver's
* noise. A third run at the estimate refines the balance.
let skews = vector(3)*0
let charges = vector(3)*0
let run = 0
let trial = 0
let slope = 0
let balance = 0
let upb_width = 0
let dn_width = 0
let drive_skew = 0
let drive_now = 0
let release_skew = 0
let release_now = 0
let input_skew = 0
let input_now = 0

while run < 3
  let source_skew = trial
  echo "running source skew $&source_skew s"
  alterparam skew = $&source_skew
  reset
  tran 2p 140n 0 5p

  * charge over the third period, and the pin skew and pulses at its edge
  let half = v(vdd)[0]/2
  meas tran charge integ i(vout) from=85n to=135n
  meas tran ref_edge when v(ref)=$&half rise=3
  meas tran fb_edge when v(fb)=$&half rise=3
  meas tran upb_fall when v(upb)=$&half fall=3
  meas tran upb_rise when v(upb)=$&half rise=3
  meas tran dn_rise when v(dn)=$&half rise=3
  meas tran dn_fall when v(dn)=$&half fall=3
  meas tran ref_clk_edge when v(xpfd.ref_clk)=$&half rise=3
  meas tran fb_clk_edge when v(xpfd.fb_clk)=$&half rise=3
  let const.skews[const.run] = fb_edge - ref_edge
  let const.charges[const.run] = charge
  let const.upb_width = upb_rise - upb_fall
  let const.dn_width = dn_fall - dn_rise
  let const.drive_now = (dn_rise - fb_clk_edge) - (upb_fall - ref_clk_edge)
  let const.input_now = (fb_clk_edge - fb_edge) - (ref_clk_edge - ref_edge)
  let const.release_now = dn_fall - upb_rise
  let pin_skew_ps = (fb_edge - ref_edge)*1e12
  let charge_fc = charge*1e15
  echo "pin skew $&pin_skew_ps ps, charge $&charge_fc fC"

  * next trial
  setplot const
  if run = 0
    let trial = -skews[0]
  end
  if run = 1
    let drive_skew = drive_now
    let release_skew = release_now
    let input_skew = input_now
    let slope = (charges[1] - charges[0])/(skews[1] - skews[0])
  end
  if run > 0
    let balance = skews[run] - charges[run]/slope
    let trial = trial + (balance - skews[run])
  end
  let run = run + 1
end

* figures
setplot const
let static_phase_offset_ps = abs(balance)*1e12
let balance_skew_ps = balance*1e12
let icp_ua = slope*1e6
let reset_upb_ps = upb_width*1e12
let reset_dn_ps = dn_width*1e12
let drive_skew_ps = drive_skew*1e12
let release_skew_ps = release_skew*1e12
let input_skew_ps = input_skew*1e12
let reset_pulse_ps = (upb_width + dn_width)/2*1e12
echo "static_phase_offset_ps = $&static_phase_offset_ps"
echo "balance_skew_ps = $&balance_skew_ps"
echo "icp_ua = $&icp_ua"
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "reset_upb_ps = $&reset_upb_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "drive_skew_ps = $&drive_skew_ps"
echo "release_skew_ps = $&release_skew_ps"
echo "input_skew_ps = $&input_skew_ps"
.endc
.end
