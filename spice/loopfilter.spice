* Loop filter

.subckt loopfilter vctrl vss
* zero near 0.15 MHz
XR1 vctrl nz vss rsil w=0.5u l=2230u sw_et=1    ; 30 kOhm, about 4460 squares
XC1 nz vss cap_cmim w=155u l=155u       ; 36 pF
* pole near 12 MHz with about 0.2 pF of pump, VCO and wire
XC2 vctrl vss cap_cmim w=13u l=13u      ; 0.25 pF
Cw1 nz vss 5f
.ends loopfilter
