* VCO unit testbench
.include build/unit/header_typical.spice
.include spice/vco.spice

.param vc=0.6 rg=0 code=0 hold=0 hi=0 rctl=1k itest=0

* power the VCO and the bias reference separately
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}

* feed the pump bias diode 20 uA
XRbias vbias nbias 0 rppd w=1u l=167u
XMbias nbias nbias 0 0 sg13_lv_nmos w=8u l=1u

* drive vctrl, or float it for the hold checks
Vctl ctl 0 {vc}
Rctl ctl vctrl {rctl}
Itest 0 vctrl {itest}

* drive band, range and hold from logic outputs
Vb0 b0s 0 {vdd*(code-2*floor(code/2))}
Vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3s 0 {vdd*floor(code/8)}
Vrg rgs 0 {vdd*rg}
Vhd hds 0 {vdd*hold}
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Rb3 b3s band3 1k
Rrg rgs range 1k
Rhd hds hold 1k

Xvco vctrl band0 band1 band2 band3 range hold nbias out vdd 0 vco

* load out like the divider and buffer inputs
Cload out 0 10f

* start the ring at rest, or latched in common mode when hi is set
.ic v(xvco.a1)=0 v(xvco.b1)=0 v(xvco.a2)={hi} v(xvco.b2)={hi}
+ v(xvco.a3)=0 v(xvco.b3)=0 v(xvco.a4)={hi} v(xvco.b4)={hi} v(xvco.vr)={hi}

.option method=gear reltol=1e-4

.control
set num_threads=1
save out vdd vctrl xvco.vr vdd#branch vbias#branch vctl#branch
* Periods are counted from 16 ns on, because the bank gates settle to 0.05 percent only by then.
set tstop = 36n
set tfrom = 16n
set tlatch = 26n

* check the bias and the hold divider
* A 1 Tohm source leaves vctrl to the divider, and 1 uA pushed into it gives the Thevenin resistance.
echo "bias and hold"
alterparam hold=1
alterparam rctl=1e12
reset
op
let ibias = -i(Vbias)*1e6
let vhold = v(vctrl)
set ibias = "$&ibias"
set vhold = "$&vhold"
alterparam itest=1u
reset
op
let rth = (v(vctrl) - $vhold)/1u/1e3
echo "ibias_ua = $ibias"
echo "hold_v = $vhold"
echo "hold_rth_kohm = $&rth"
alterparam hold=0
alterparam rctl=1k
alterparam itest=0
reset
op
let leak = i(Vctl)*1e9
echo "vctrl_leak_na = $&leak"

* run every band from rest
echo "bands at 0.6 V"
foreach rg 0 1
  foreach cd 0 4 8 15
    alterparam rg=$rg
    alterparam code=$cd
    reset
    tran 2p $tstop 0 2p uic
    let half = v(vdd)[0]/2
    let t1 = -1
    let t2 = -1
    let tn = -1
    let vring = 0
    meas tran t1 when v(out)=$&half td=$tfrom rise=1
    meas tran t2 when v(out)=$&half td=$tfrom rise=2
    meas tran tn when v(out)=$&half rise=last
    let f = 0
    let cycles = 0
    if (t1 gt 0) and (t2 gt t1) and (tn gt t2)
      let cycles = floor((tn - t1)/(t2 - t1) + 0.5)
    end
    if cycles ge 6
      let f = cycles/(tn - t1)/1e6
      meas tran vring avg v(xvco.vr) from=$&t1 to=$&tn
    end
    echo "f_r{$rg}_c{$cd} = $&f"
  end
end
echo "vring_r1_c15_v = $&vring"

* sweep vctrl on the N = 48 band
echo "tuning at range 1, code 4"
alterparam rg=1
alterparam code=4
set flist = ( )
set ilist = ( )
foreach vc 0.4 0.5 0.6 0.7 0.8
  alterparam vc=$vc
  reset
  tran 2p $tstop 0 2p uic
  let half = v(vdd)[0]/2
  let t1 = -1
  let t2 = -1
  let tn = -1
  meas tran t1 when v(out)=$&half td=$tfrom rise=1
  meas tran t2 when v(out)=$&half td=$tfrom rise=2
  meas tran tn when v(out)=$&half rise=last
  let f = 0
  let idd = 0
  let cycles = 0
  if (t1 gt 0) and (t2 gt t1) and (tn gt t2)
    let cycles = floor((tn - t1)/(t2 - t1) + 0.5)
  end
  if cycles ge 6
    let f = cycles/(tn - t1)/1e6
    meas tran iavg avg i(Vdd) from=$&t1 to=$&tn
    let idd = -iavg*1e6
  end
  echo "f_r1_c4_v$vc = $&f"
  set flist = ( $flist $&f )
  set ilist = ( $ilist $&idd )
end
alterparam vc=0.6

* derive Kvco/f and the current at 960 MHz
let kvco = ($flist[4] - $flist[2])/0.2/$flist[3]
let kmin = 1e3
let kmax = 0
let i960 = 0
let f960 = 960
foreach k 1 2 3 4
  let next = $k + 1
  set n = "$&next"
  let fa = $flist[$k]
  let fb = $flist[$n]
  let ia = $ilist[$k]
  let ib = $ilist[$n]
  let seg = (fb - fa)/0.1/((fa + fb)/2)
  if seg lt kmin
    let kmin = seg
  end
  if seg gt kmax
    let kmax = seg
  end
  if (fa le f960) and (fb gt f960)
    let i960 = ia + (ib - ia)*(f960 - fa)/(fb - fa)
  end
end
let p960 = i960*v(vdd)[0]/1e3
echo "kvco_per_f_0v6 = $&kvco"
echo "kvco_per_f_min = $&kmin"
echo "kvco_per_f_max = $&kmax"
echo "idd_960_ua = $&i960"
echo "power_960_mw = $&p960"

* start from the common-mode latch
echo "start-up from the latched state"
alterparam hi=0.8
set failures = 0
foreach rg 0 1
  foreach cd 0 15
    alterparam rg=$rg
    alterparam code=$cd
    reset
    tran 2p $tlatch 0 2p uic
    let half = v(vdd)[0]/2
    let t3 = -1
    let t1 = -1
    let t2 = -1
    let tn = -1
    meas tran t3 when v(out)=$&half rise=3
    meas tran t1 when v(out)=$&half td=$tfrom rise=1
    meas tran t2 when v(out)=$&half td=$tfrom rise=2
    meas tran tn when v(out)=$&half rise=last
    let start = -1
    let f = 0
    let cycles = 0
    if (t3 gt 0) and (t1 gt 0) and (t2 gt t1) and (tn gt t2)
      let cycles = floor((tn - t1)/(t2 - t1) + 0.5)
    end
    if cycles ge 3
      let start = t3*1e9
      let f = cycles/(tn - t1)/1e6
    else
      let failures = $failures + 1
      set failures = "$&failures"
    end
    echo "latch_r{$rg}_c{$cd}_start_ns = $&start"
    echo "latch_r{$rg}_c{$cd}_f = $&f"
  end
end
echo "latch_failures = $failures"
.endc
.end
