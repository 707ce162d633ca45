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

* sweep with UP on
echo "sweeping out with UP on"
dc vout 0.4 0.8 0.01
let const.iup = i(vout)

* sweep with DN on
echo "sweeping out with DN on"
alterparam mode = 1
reset
dc vout 0.4 0.8 0.01
let const.idn = -i(vout)

* figures
setplot const
let mismatch = 100*abs(iup - idn)/((iup + idn)/2)
let mismatch_pct = vecmax(mismatch)
let icp_ua = (iup[20] + idn[20])/2*1e6
echo "mismatch_pct = $&mismatch_pct"
echo "icp_ua = $&icp_ua"
.endc
.end
