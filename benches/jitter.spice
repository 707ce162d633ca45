VCO period jitter at 960 MHz

* This is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.
* A transient of the whole VCO gives the operating point at 960 MHz, and .noise on a frozen copy of one ring stage
* and on the bank gate pd gives the noise, which is converted to time with the measured slope and df/dv(pd).
* Included: thermal and flicker channel noise of the ten devices of one ring stage at its output crossing, and
* the noise at pd from the threshold reference, the reference diode, the V-to-I devices and rppd and the band switches.
* Not included: the bank's own drain noise into vr, the level shifter and output inverter, supply noise, the vctrl
* feed (the loop filter's noise is the PLL's), noise below 100 kHz, and flicker correlation between transitions.
.param code=0 vc=0.6
.param vr_cross=0.8 a1_cross=0 b1_cross=0.8 a2_cross=0.4 b2_cross=0.4 a3_cross=0.8 b3_cross=0
.param a4_cross=0 b4_cross=0.8

Vdd vdd 0 {vdd}

* control voltage and pins from logic levels
* The vctrl feed resistor is noiseless, so that the figure belongs to the free-running VCO.
Vctl ctl 0 {vc} ac 1
Rctl ctl vctrl 1k noisy=0
Vb0 b0s 0 {vdd*(code-2*floor(code/2))}
Vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3s 0 {vdd*floor(code/8)}
Vrg rgs 0 {vdd}
Vhd hds 0 0
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Rb3 b3s band3 1k
Rrg rgs range 1k
Rhd hds hold 1k

Xdut vctrl band0 band1 band2 band3 range hold out vdd 0 vco
Cload out 0 10f

* start the ring with one edge in flight
* The ring nodes are held only for the operating point, so the bank gates start settled.
.ic v(xdut.a1)=0 v(xdut.b1)={0.7*vdd} v(xdut.a2)={0.7*vdd} v(xdut.b2)=0
+ v(xdut.a3)=0 v(xdut.b3)={0.7*vdd} v(xdut.a4)={0.7*vdd} v(xdut.b4)=0

* copy of ring stage 2 with stage 3 as its load
* Every node is held at its value at the crossing instant. The H sources turn the current into each output holder
* into a voltage (1 V per A), so .noise gives the short-circuit noise current of the two outputs.
Vsupply rc 0 {vr_cross}
Vinputa a1c 0 {a1_cross}
Vinputb b1c 0 {b1_cross}
Vholda a2c 0 {a2_cross} ac 1
Vholdb b2c 0 {b2_cross} ac 1 180
Vnexta a3c 0 {a3_cross}
Vnextb b3c 0 {b3_cross}
Vskewa a4c 0 {a4_cross}
Vskewb b4c 0 {b4_cross}
Hcurrenta ia 0 Vholda 1
Hcurrentb ib 0 Vholdb 1
Xcopy a1c b1c a4c b4c a2c b2c rc 0 vco_stage
Xnext a2c b2c b1c a1c a3c b3c rc 0 vco_stage
Cwa2 a2c 0 5f
Cwb2 b2c 0 5f

.option noinit

.control
set num_threads=1
save xdut.a1 xdut.b1 xdut.a2 xdut.b2 xdut.a3 xdut.b3 xdut.a4 xdut.b4 xdut.vr xdut.pd
set tstop = 14n
set tfrom = 5n

* create the results in the const plot before the first run
let target = 960e6
let code = 0
let trial = 0
let fband = 0
let vc = 0.6
let vprevious = 0.6
let fprevious = 0
let step = 0
let run = 1
let f = 0
let vpd = 0
let cycles = 0
let vfinal = 0
let ffinal = 0
let pdfinal = 0
let period = 0
let slope = 0
let vr_cross = 0
let a1_cross = 0
let b1_cross = 0
let a2_cross = 0
let b2_cross = 0
let a3_cross = 0
let b3_cross = 0
let a4_cross = 0
let b4_cross = 0
let kpd = 0
let cnode = 0
let inet = 0
let charge_var = 0
let pd_var = 0
let pd_op = 0

* find the band and vctrl for 960 MHz on the high range
* Four successive-approximation runs pick the highest code at or below 980 MHz at 0.6 V, two secant runs then set
* vctrl, and a last run 30 mV higher gives df/dv(pd). The measures print to /dev/null to keep the log to the figures.
while step lt 8
  let trial = code
  let run = 1
  if step lt 4
    let trial = code + 2^(3 - step)
    let vc = 0.6
  end
  if step eq 4
    let run = (fband eq 0)
    let vc = 0.6
  end
  if step eq 5
    let fprevious = fband
    let vprevious = 0.6
    let vc = 0.6 + ln(target/fband)/0.5
  end
  if (step eq 6) and (abs(vc - vprevious) gt 1e-4)
    let vc = vc + (vc - vprevious)*ln(target/f)/ln(f/fprevious)
  end
  if step eq 7
    let vc = vfinal + 0.03
  end
  if run
    alterparam code = $&trial
    alterparam vc = $&vc
    reset
    tran 2p $tstop 0 2p
    let ring = v(xdut.a2) - v(xdut.b2)
    let t1 = -1
    let t2 = -1
    let tn = -1
    meas tran t1 when ring=0 td=$tfrom rise=1 > /dev/null
    meas tran t2 when ring=0 td=$tfrom rise=2 > /dev/null
    meas tran tn when ring=0 rise=last > /dev/null
    let cycles = floor((tn - t1)/(t2 - t1) + 0.5)
    let f = cycles/(tn - t1)
    meas tran pdavg avg v(xdut.pd) from=$&t1 to=$&tn > /dev/null
    let vpd = pdavg
    let fmhz = f/1e6
    echo "run: code $&trial, vctrl $&vc V, $&fmhz MHz"
    if (step lt 4) and (f le target*1.02)
      let code = trial
      let fband = f
    end
    if step eq 4
      let fband = f
    end
    if step eq 6
      let ffinal = f
      let pdfinal = vpd
      let period = 1/f

      * take the state of the ring at a rising crossing of a2 - b2
      let rate = deriv(ring)
      meas tran mslope find rate at=$&t2 > /dev/null
      meas tran mvr find v(xdut.vr) at=$&t2 > /dev/null
      meas tran ma1 find v(xdut.a1) at=$&t2 > /dev/null
      meas tran mb1 find v(xdut.b1) at=$&t2 > /dev/null
      meas tran ma2 find v(xdut.a2) at=$&t2 > /dev/null
      meas tran mb2 find v(xdut.b2) at=$&t2 > /dev/null
      meas tran ma3 find v(xdut.a3) at=$&t2 > /dev/null
      meas tran mb3 find v(xdut.b3) at=$&t2 > /dev/null
      meas tran ma4 find v(xdut.a4) at=$&t2 > /dev/null
      meas tran mb4 find v(xdut.b4) at=$&t2 > /dev/null
      let slope = mslope
      let vr_cross = mvr
      let a1_cross = ma1
      let b1_cross = mb1
      let a2_cross = ma2
      let b2_cross = mb2
      let a3_cross = ma3
      let b3_cross = mb3
      let a4_cross = ma4
      let b4_cross = mb4
    end
    if step eq 7
      let kpd = (f - ffinal)/(vpd - pdfinal)
    end
  end
  if (step eq 5) or (step eq 6)
    let vfinal = vc
  end
  let step = step + 1
end
let fmhz = ffinal/1e6
echo "operating point: code $&code, vctrl $&vfinal V, $&fmhz MHz, df/dv(pd) $&kpd Hz/V"
echo "crossing: slope $&slope V/s, vr $&vr_cross V, a2 $&a2_cross V"

* freeze the stage copy at the crossing
alterparam code = $&code
alterparam vc = $&vfinal
alterparam vr_cross = $&vr_cross
alterparam a1_cross = $&a1_cross
alterparam b1_cross = $&b1_cross
alterparam a2_cross = $&a2_cross
alterparam b2_cross = $&b2_cross
alterparam a3_cross = $&a3_cross
alterparam b3_cross = $&b3_cross
alterparam a4_cross = $&a4_cross
alterparam b4_cross = $&b4_cross
reset

* measure the output node capacitance with the outputs driven apart
ac lin 1 100e6 100e6
let cnode = abs(imag(i(vholda)))/(2*pi*100e6)
op
let inet = abs(i(vholda) - i(vholdb))
let pd_op = v(xdut.pd)

* integrate the stage noise charge over one transition
* A transition collects the noise current for one stage delay (T/8), which weights the spectrum with |sin(pi f T/8)/(pi f)|^2.
noise v(ia,ib) vholda dec 20 1e5 1e11
setplot previous
let fr = frequency
let weight = (sin(pi*fr*period/8)/(pi*fr))^2
let density = onoise_spectrum^2*weight
let n = length(density)
let charge_var = mean(0.5*(density[1,n-1] + density[0,n-2])*(fr[1,n-1] - fr[0,n-2]))*(n-1)

* average the bank gate noise over one period
noise v(xdut.pd) vctl dec 20 1e5 1e11
setplot previous
let fr = frequency
let weight = (sin(pi*fr*period)/(pi*fr*period))^2
let density = onoise_spectrum^2*weight
let n = length(density)
let pd_var = mean(0.5*(density[1,n-1] + density[0,n-2])*(fr[1,n-1] - fr[0,n-2]))*(n-1)
setplot const

* convert to time and sum the eight transitions and the bias in power
let ceff = inet/slope
let sigma_v = sqrt(charge_var)/cnode
let sigma_pd = sqrt(pd_var)
let stage = sqrt(8)*sigma_v/slope*1e12
let bias = abs(kpd)*sigma_pd/ffinal^2*1e12
let total = sqrt(stage^2 + bias^2)
echo "node capacitance: $&cnode F from ac, $&ceff F from the charging current"
echo "noise: $&sigma_v V rms per transition, $&sigma_pd V rms at pd over a period"
echo "pd: $&pdfinal V in the ring, $&pd_op V in the noise operating point"
echo "stage_jitter_ps = $&stage"
echo "bias_jitter_ps = $&bias"
echo "period_jitter_ps = $&total"
.endc
.end
