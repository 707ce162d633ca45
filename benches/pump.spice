Charge pump mismatch over the output range

.param mode=0

* supply and the 20 uA bias feed
.include $ROOT/benches/ibias_feed.spice
Vdd vdd 0 {vdd}
Xfeed ibias vdd 0 ibias_feed

* mode 0 holds UP on, mode 1 holds DN on
Vupb upb 0 {vdd*mode}
Vdn dn 0 {vdd*mode}
Vout out 0 0.6
Xcp upb dn out ibias vdd 0 chargepump

.control
set num_threads=1

* results live in the const plot, where they must exist before a sweep writes them
let iup = vector(41)
let idn = vector(41)
let switch_drop = 0
let mirror_vsd = 0
let headroom_1pct_mv = -1

* sweep with UP on
echo "sweeping out with UP on"
dc vout 0.4 0.8 0.01
let const.iup = i(vout)
let const.switch_drop = (v(vdd)[40] - v(xcp.up_src)[40])*1e3
let const.mirror_vsd = (v(xcp.up_src)[40] - v(out)[40])*1e3

* headroom: the UP side needs vdd - out above the point where Iup is 1 % below its 0.6 V value
echo "sweeping out toward vdd with UP on"
dc vout 0.6 1.32 0.002
let iup_limit = 0.99*i(vout)[0]
meas dc out_limit when i(vout)=iup_limit fall=1
let const.headroom_1pct_mv = (v(vdd)[0] - out_limit)*1e3

* sweep with DN on
echo "sweeping out with DN on"
alterparam mode = 1
reset
dc vout 0.4 0.8 0.01
let const.idn = -i(vout)

* keep both sweeps in the run folder for the datasheet plot
let up_current = const.iup
let down_current = const.idn
set wr_singlescale
set wr_vecnames
wrdata pump_sweep.data up_current down_current

* figures
setplot const
let mismatch = 100*abs(iup - idn)/((iup + idn)/2)
let mismatch_pct = vecmax(mismatch)
let icp_ua = (iup[20] + idn[20])/2*1e6
echo "mismatch_pct = $&mismatch_pct"
echo "icp_ua = $&icp_ua"
echo "headroom_1pct_mv = $&headroom_1pct_mv"
echo "switch_drop_mv = $&switch_drop"
echo "mirror_vsd_mv = $&mirror_vsd"
.endc
.end
