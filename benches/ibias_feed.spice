* Bias current feed

* 20 uA at 1.2 V and typical into the pump's bias diode; the current then follows the corner's supply and resistor
.subckt ibias_feed ibias vdd vss
XR1 vdd ibias vss rppd w=1u l=148u sw_et=1   ; about 38 kOhm
.ends ibias_feed
