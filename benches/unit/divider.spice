Divider unit bench
.include $ROOT/spice/divider.spice

.param period=1n edge=40p bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

* model the VCO output stage and the reset logic with plain inverters
.subckt benchinv in out vdd vss wn=0.5u wp=1.2u
XMn out in vss vss sg13_lv_nmos w={wn} l=0.13u
XMp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends benchinv

* power the divider from its own source
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* drive the clock through two inverters as from the VCO
Vosc osc 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Xosc1 osc oscb vdd 0 benchinv wn=0.5u wp=1.2u
Xosc2 oscb fin vdd 0 benchinv wn=1.5u wp=3.5u
Cwfin fin 0 5f
Cbuf fin 0 3f

* hold align high for 4 ns, then release it
Valign alsrc 0 pwl(0 {vdd} 3.9n {vdd} 4n 0)
Xal1 alsrc alignb vdd 0 benchinv
Xal2 alignb align vdd 0 benchinv

* set the ratio from static logic outputs
Vr0 r0 0 {vdd*bit0}
Vr1 r1 0 {vdd*bit1}
Vr2 r2 0 {vdd*bit2}
Vr3 r3 0 {vdd*bit3}
Vr4 r4 0 {vdd*bit4}
Rr0 r0 ratio0 2k
Rr1 r1 ratio1 2k
Rr2 r2 ratio2 2k
Rr3 r3 ratio3 2k
Rr4 r4 ratio4 2k

* load fb with the PFD input buffer
Xdut fin ratio0 ratio1 ratio2 ratio3 ratio4 align fb vdiv 0 divider
Cpfd fb 0 5f

.control
set num_threads=1
save v(fb) v(align) v(vdiv) i(Vdiv)

* sweep ratios at two clock frequencies
foreach fmhz 1260 2000
  let per = 1e-6 / $fmhz
  alterparam period=$&per
  foreach n 32 33 34 36 40 47 48 63
    echo "running N = $n at $fmhz MHz"

    * set the ratio bits
    let r = $n - 32
    let b0 = r - 2*floor(r/2)
    let b1 = floor(r/2) - 2*floor(r/4)
    let b2 = floor(r/4) - 2*floor(r/8)
    let b3 = floor(r/8) - 2*floor(r/16)
    let b4 = floor(r/16)
    alterparam bit0=$&b0
    alterparam bit1=$&b1
    alterparam bit2=$&b2
    alterparam bit3=$&b3
    alterparam bit4=$&b4
    reset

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
      let count = floor((t2 - t1) / per + 0.5)
      if count = $n
        let count = floor((t3 - t2) / per + 0.5)
      end
    end
    echo n_{$n}_{$fmhz}mhz = $&count
    echo latency_{$n}_{$fmhz}mhz = $&latency
    destroy all
  end
end

* measure the supply current at 960 MHz, N = 48
echo "running N = 48 at 960 MHz for current"
let per = 1e-6 / 960
alterparam period=$&per
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=0
alterparam bit4=1
reset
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
let power_mw = current_ua * v(vdiv)[0] * 1e-3
echo "supply_current_ua_960mhz = $&current_ua"
echo "power_mw_960mhz = $&power_mw"
.endc
.end
