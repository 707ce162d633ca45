* Loop filter

.subckt loopfilter vctrl vss
* zero near 0.41 MHz
XR1 vctrl nz vss rsil w=0.5u l=2080u    ; 28 kOhm, about 4160 squares
XC1 nz vss cap_cmim w=95u l=95u         ; 14 pF
* pole near 9.9 MHz with 0.2 pF of pump and VCO gate load
XC2 vctrl vss cap_cmim w=16u l=16u      ; 0.4 pF
Cw1 nz vss 5f
.ends loopfilter
