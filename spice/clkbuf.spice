* Output clock buffer

.subckt clkbuf in out vdd vss
* taper of about 3.5 into 50 fF
XMn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u   ; light input load on the VCO output stage
XMp1 n1 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMn2 n2 n1 vss vss sg13_lv_nmos w=1.8u l=0.13u
XMp2 n2 n1 vdd vdd sg13_lv_pmos w=4.2u l=0.13u
XMn3 out n2 vss vss sg13_lv_nmos w=6u l=0.13u    ; 50 fF edge near 40 ps
XMp3 out n2 vdd vdd sg13_lv_pmos w=14u l=0.13u
Cw1 n1 vss 2f
Cw2 n2 vss 2f
.ends clkbuf
