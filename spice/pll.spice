* Merpace PLL core

.subckt pll ref ibias range band0 band1 band2 band3 hold align ratio0 ratio1 ratio2 ratio3 ratio4
+ fb clk vctrl vdd vss
Xpfd ref fb hold upb dn vdd vss pfd
Xcp upb dn vctrl ibias vdd vss chargepump
Xlf vctrl vss loopfilter
Xvco vctrl band0 band1 band2 band3 range hold out vdd vss vco
Xdiv out ratio0 ratio1 ratio2 ratio3 ratio4 align fb vdd vss divider
Xbuf out clk vdd vss clkbuf

* routes between blocks at 0.2 fF/um
Cwupb upb vss 4f      ; 20 um
Cwdn dn vss 4f        ; 20 um
Cwvctrl vctrl vss 20f ; 100 um across the filter
Cwout out vss 6f      ; 30 um to divider and buffer
Cwfb fb vss 10f       ; 50 um back to the PFD
.ends pll
