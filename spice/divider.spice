* Programmable feedback divider

.subckt divider fin ratio0 ratio1 ratio2 ratio3 ratio4 align fb vdd vss

* retime align to a falling fin edge
* The cells clock on falling fin and their clock gate follows align only while
* fin is low or rising, so a release never leaves the first cell a runt pulse.
XMin finb fin vss vss sg13_lv_nmos w=0.3u l=0.13u      ; light extra load on the VCO
XMip finb fin vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMs1a sa align vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; align is slow, minimum-size flip-flop
XMs1b sx finb sa vdd sg13_lv_pmos w=0.5u l=0.13u
XMs1c sx align vss vss sg13_lv_nmos w=0.3u l=0.13u
XMs2a sy finb vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMs2b sy sx sn vss sg13_lv_nmos w=0.6u l=0.13u
XMs2c sn finb vss vss sg13_lv_nmos w=0.6u l=0.13u
XMs3a alignb sy vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMs3b alignb sy sc vss sg13_lv_nmos w=0.6u l=0.13u
XMs3c sc finb vss vss sg13_lv_nmos w=0.6u l=0.13u

* drive the cell reset line
XMrn aligns alignb vss vss sg13_lv_nmos w=0.6u l=0.13u   ; five cells and wire, about 20 fF
XMrp aligns alignb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* chain the 2/3 cells, fastest first
Xc0 fin mod1 ratio0 aligns f1 mod0 vdd vss divcell
Xc1 f1 mod2 ratio1 aligns f2 mod1 vdd vss divcell
Xc2 f2 mod3 ratio2 aligns f3 mod2 vdd vss divcell
Xc3 f3 mod4 ratio3 aligns f4 mod3 vdd vss divcell
Xc4 f4 vdd ratio4 aligns f5 mod4 vdd vss divcell

* buffer the first mod output onto fb
* fb must reach the rail as fast as the reference's 100 ps ramp does. With a 0.4u/0.9u and 1u/2.2u
* buffer its rounded top held the PFD's fb input stage back by about 10 ps at slow_cold. The offset
* bench carries a copy of this buffer.
XMb1n fbb mod0 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMb1p fbb mod0 vdd vdd sg13_lv_pmos w=2.7u l=0.13u
XMb2n fb fbb vss vss sg13_lv_nmos w=3u l=0.13u         ; PFD input buffer and route, about 10 fF
XMb2p fb fbb vdd vdd sg13_lv_pmos w=6.6u l=0.13u

* estimated wire loads
Cws1 finb vss 2f
Cws2 sa vss 2f
Cws3 sx vss 2f
Cws4 sy vss 2f
Cws5 sn vss 2f
Cws6 sc vss 2f
Cws7 alignb vss 2f
Cwr aligns vss 5f
Cw0 mod0 vss 5f
Cw1 f1 vss 5f
Cw2 f2 vss 5f
Cw3 f3 vss 5f
Cw4 f4 vss 5f
Cwm1 mod1 vss 5f
Cwm2 mod2 vss 5f
Cwm3 mod3 vss 5f
Cwm4 mod4 vss 5f
Cwb fbb vss 2f
.ends divider
