Divider unit bench
.include /work/scratch/header_typical.spice
.include spice/divider.spice

.param period=1n edge=40p

* bench inverter standing in for the VCO output stage and the reset logic
.subckt benchinv in out vdd vss wn=0.5u wp=1.2u
XMn out in vss vss sg13_lv_nmos w={wn} l=0.13u
XMp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends benchinv

* supplies, the divider on its own source
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* clock through two inverters as from the VCO
Vosc osc 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Xosc1 osc oscb vdd 0 benchinv wn=0.5u wp=1.2u
Xosc2 oscb fin vdd 0 benchinv wn=1.5u wp=3.5u
Cwfin fin 0 5f
Cbuf fin 0 3f

* align held high for 4 ns, then released
Valign alsrc 0 pwl(0 {vdd} 3.9n {vdd} 4n 0)
Xal1 alsrc alignb vdd 0 benchinv
Xal2 alignb align vdd 0 benchinv

* ratio bits from static logic outputs
Vr0 r0 0 0
Vr1 r1 0 0
Vr2 r2 0 0
Vr3 r3 0 0
Vr4 r4 0 0
Rr0 r0 ratio0 2k
Rr1 r1 ratio1 2k
Rr2 r2 ratio2 2k
Rr3 r3 ratio3 2k
Rr4 r4 ratio4 2k

* divider with the PFD input buffer as load
Xdut fin ratio0 ratio1 ratio2 ratio3 ratio4 align fb vdiv 0 divider
Cpfd fb 0 5f

.control
set num_threads=1
save v(fb) v(align) i(Vdiv)
let edge = 40e-12
let vsup = 1.2

* sweep ratios at two clock frequencies
foreach fmhz 1260 2000
  let per = 1e-6 / $fmhz
  let high = per/2 - edge
  alter @Vosc[pulse] = [ 0 $&vsup 0 $&edge $&edge $&high $&per ]
  foreach n 32 33 34 36 40 47 48 63
    echo "running N = $n at $fmhz MHz"

    * set the ratio bits
    let r = $n - 32
    let b0 = r - 2*floor(r/2)
    let b1 = floor(r/2) - 2*floor(r/4)
    let b2 = floor(r/4) - 2*floor(r/8)
    let b3 = floor(r/8) - 2*floor(r/16)
    let b4 = floor(r/16)
    alter Vr0 dc = $&b0 * $&vsup
    alter Vr1 dc = $&b1 * $&vsup
    alter Vr2 dc = $&b2 * $&vsup
    alter Vr3 dc = $&b3 * $&vsup
    alter Vr4 dc = $&b4 * $&vsup

    * run past the third fb edge
    * Every state is set by align, so the run starts from zero and skips the operating point.
    let tstop = 4.2e-9 + (3 * $n + 4) * per
    tran 20p $&tstop uic

    * find align release and three fb edges
    let talign = 0
    let t1 = 0
    let t2 = 0
    let t3 = 0
    meas tran talign when v(align)=0.6 fall=1 from=3.5n
    meas tran t1 when v(fb)=0.6 rise=1 from=4.1n
    meas tran t2 when v(fb)=0.6 rise=2 from=4.1n
    meas tran t3 when v(fb)=0.6 rise=3 from=4.1n

    * convert to fin periods, zero if an edge is missing
    let latency = 0
    let count = 0
    if (t3 > t2) & (t2 > t1) & (t1 > talign) & (talign > 0)
      let latency = (t1 - talign) / per
      let n1 = floor((t2 - t1) / per + 0.5)
      let n2 = floor((t3 - t2) / per + 0.5)
      let count = n1
      if n2 <> n1
        let count = n1 + n2 - $n
      end
    end
    echo n_{$n}_{$fmhz}mhz = $&count
    echo latency_{$n}_{$fmhz}mhz = $&latency
    destroy all
  end
end

* supply current at 960 MHz, N = 48
echo "running N = 48 at 960 MHz for current"
let per = 1e-6 / 960
let high = per/2 - edge
alter @Vosc[pulse] = [ 0 $&vsup 0 $&edge $&edge $&high $&per ]
alter Vr0 dc = 0
alter Vr1 dc = 0
alter Vr2 dc = 0
alter Vr3 dc = 0
alter Vr4 dc = $&vsup
let tstop = 4.2e-9 + 152 * per
tran 20p $&tstop uic
let t1 = 0
let t3 = 0
meas tran t1 when v(fb)=0.6 rise=1 from=4.1n
meas tran t3 when v(fb)=0.6 rise=3 from=4.1n
let current_ua = 0
if t3 > t1
  meas tran iavg avg i(Vdiv) from=$&t1 to=$&t3
  let current_ua = -1e6 * iavg
end
let power_mw = current_ua * vsup * 1e-3
echo "supply_current_ua_960mhz = $&current_ua"
echo "power_mw_960mhz = $&power_mw"
.endc
.end
