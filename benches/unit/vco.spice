* VCO unit testbench

.param vc=0.6 rg=0 code=0 hold=0 rctl=1k itest=0 latch=0

* power the VCO and its load separately, so that i(Vdd) is the VCO's own
Vdd vdd 0 {vdd}
Vddload vddload 0 {vdd}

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

Xvco vctrl band0 band1 band2 band3 range hold out vdd 0 vco

* load out with the first divider cell, its retiming inverter and the output buffer into 50 fF
Xbuf out clk vddload 0 clkbuf
Cclk clk 0 50f
Cwout out 0 6f
Xc0 out 0 0 aligns f1 mod0 vddload 0 divcell
XMin finb out 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMip finb out vddload vddload sg13_lv_pmos w=0.6u l=0.13u
Cwf1 f1 0 8f
Cwfinb finb 0 2f
Cwmod0 mod0 0 5f
Valign aligns 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)

* hold the ring for the operating point, with one edge in flight or latched in common mode
* The latched state sets every pair equal, pairs alternately low and high, and only the keepers, helped by the skew devices, can break it.
.ic v(xvco.a1)=0 v(xvco.b1)={vdd*(1-latch)} v(xvco.a2)={vdd*latch} v(xvco.b2)={vdd*latch}
+ v(xvco.a3)=0 v(xvco.b3)={vdd*(1-latch)} v(xvco.a4)={vdd*latch} v(xvco.b4)={vdd*latch}
+ v(xvco.vr)={vdd*latch + 0.8*(1-latch)}

.option method=gear reltol=1e-4

.control
set num_threads=1
save out vdd vctrl xvco.rb vdd#branch vctl#branch
set tstop = 36n
set tfrom = 16n
set tlatch = 26n

* check the reference and the hold divider
* A 1 Tohm source leaves vctrl to the divider, and 1 uA pushed into it gives the Thevenin resistance.
echo "reference and hold"
alterparam hold=1
alterparam rctl=1e12
reset
op
let vref = v(xvco.rb)
let vhold = v(vctrl)
let idd = -i(Vdd)*1e6
set vref = "$&vref"
set vhold = "$&vhold"
set idd = "$&idd"
alterparam itest=1u
reset
op
let rth = (v(vctrl) - $vhold)/1u/1e3
echo "reference_v = $vref"
echo "idd_hold_op_ua = $idd"
echo "hold_v = $vhold"
echo "hold_rth_kohm = $&rth"

* measure the leakage into vctrl with hold low at both ends of the control range
alterparam hold=0
alterparam rctl=1k
alterparam itest=0
foreach vc 0.4 0.8
  alterparam vc=$vc
  reset
  op
  let leak = i(Vctl)*1e9
  echo "vctrl_leak_na_v$vc = $&leak"
end
alterparam vc=0.6

* run every code of both ranges at the hold level
echo "codes at the hold level"
alterparam hold=1
alterparam rctl=1e12
foreach rg 0 1
  foreach cd 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam rg=$rg
    alterparam code=$cd
    reset
    tran 10p $tstop 0 10p
    let half = v(vdd)[0]/2
    let t1 = -1
    let t2 = -1
    let tn = -1
    meas tran t1 when v(out)=$&half td=$tfrom rise=1 > /dev/null
    meas tran t2 when v(out)=$&half td=$tfrom rise=2 > /dev/null
    meas tran tn when v(out)=$&half rise=last > /dev/null
    let f = 0
    let cycles = 0
    if (t1 gt 0) and (t2 gt t1) and (tn gt t2)
      let cycles = floor((tn - t1)/(t2 - t1) + 0.5)
    end
    if cycles ge 6
      let f = cycles/(tn - t1)/1e6
    end
    echo "f_r{$rg}_c{$cd} = $&f"
  end
end

* sweep vctrl on range 1, code 4
echo "tuning at range 1, code 4"
alterparam hold=0
alterparam rctl=1k
alterparam rg=1
alterparam code=4
set flist = ( )
set ilist = ( )
foreach vc 0.4 0.5 0.6 0.7 0.8
  alterparam vc=$vc
  reset
  tran 10p $tstop 0 10p
  let half = v(vdd)[0]/2
  let t1 = -1
  let t2 = -1
  let tn = -1
  meas tran t1 when v(out)=$&half td=$tfrom rise=1 > /dev/null
  meas tran t2 when v(out)=$&half td=$tfrom rise=2 > /dev/null
  meas tran tn when v(out)=$&half rise=last > /dev/null
  let f = 0
  let idd = 0
  let cycles = 0
  if (t1 gt 0) and (t2 gt t1) and (tn gt t2)
    let cycles = floor((tn - t1)/(t2 - t1) + 0.5)
  end
  if cycles ge 6
    let f = cycles/(tn - t1)/1e6
    meas tran iavg avg i(Vdd) from=$&t1 to=$&tn > /dev/null
    let idd = -iavg*1e6
  end
  echo "f_r1_c4_v$vc = $&f"
  set flist = ( $flist $&f )
  set ilist = ( $ilist $&idd )
end
alterparam vc=0.6

* derive Kvco/f per segment, at the 960 MHz point and the current there
let kvco = ($flist[4] - $flist[2])/0.2/$flist[3]
let kmin = 1e3
let kmax = 0
let k960 = 0
let i960 = 0
let f960 = 960
foreach k 1 2 3 4
  let next = $k + 1
  set n = "$&next"
  let fa = $flist[$k]
  let fb = $flist[$n]
  let ia = $ilist[$k]
  let ib = $ilist[$n]
  let seg = ln(fb/fa)/0.1
  if seg lt kmin
    let kmin = seg
  end
  if seg gt kmax
    let kmax = seg
  end
  if (fa le f960) and (fb gt f960)
    let i960 = ia + (ib - ia)*(f960 - fa)/(fb - fa)
    let k960 = seg
  end
end
let p960 = i960*v(vdd)[0]/1e3
echo "kvco_per_f_0v6 = $&kvco"
echo "kvco_per_f_960 = $&k960"
echo "kvco_per_f_min = $&kmin"
echo "kvco_per_f_max = $&kmax"
echo "idd_960_ua = $&i960"
echo "power_960_mw = $&p960"

* start from the common-mode latch
echo "start-up from the latched state"
alterparam latch=1
set failures = 0
foreach rg 0 1
  foreach cd 0 15
    alterparam rg=$rg
    alterparam code=$cd
    reset
    tran 10p $tlatch 0 10p
    let half = v(vdd)[0]/2
    let t3 = -1
    let t1 = -1
    let t2 = -1
    let tn = -1
    meas tran t3 when v(out)=$&half rise=3 > /dev/null
    meas tran t1 when v(out)=$&half td=$tfrom rise=1 > /dev/null
    meas tran t2 when v(out)=$&half td=$tfrom rise=2 > /dev/null
    meas tran tn when v(out)=$&half rise=last > /dev/null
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
