* Divider 2/3 cell

.subckt divcell fin modin p align fout modout vdd vss

* invert align
XMar alignb align vss vss sg13_lv_nmos w=0.3u l=0.13u   ; static line, minimum drive
XMap alignb align vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* gate the clock: ck = nand(fin, alignb)
* The flip-flops clock on rising ck, which is the falling fin edge. Holding ck
* high during align turns stage 3 into a plain inverter of stage 2, so the
* reset devices below set every state without a fight, with fin running or not.
XMga ck fin vdd vdd sg13_lv_pmos w=1.6u l=0.13u         ; eight clock gates and wire, about 14 fF
XMgb ck alignb vdd vdd sg13_lv_pmos w=0.4u l=0.13u      ; only holds ck high
XMgc ck fin ga vss sg13_lv_nmos w=1.2u l=0.13u
XMgd ga alignb vss vss sg13_lv_nmos w=1.2u l=0.13u

* toggle output, true phase, local copy apart from the loaded output
XMqn q1 qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u         ; xm must rise early in the low phase
XMqp q1 qb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMon fout qb1 vss vss sg13_lv_nmos w=0.6u l=0.13u       ; next cell clock gate and 5 fF wire
XMop fout qb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* toggle flip-flop, stage 1: x1 = nand(qb1, sb) while ck is low
XM1a a1 qb1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u        ; x1 must rise within half a period
XM1b a1 sb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XM1c x1 ck a1 vdd sg13_lv_pmos w=0.8u l=0.13u
XM1d x1 qb1 e1 vss sg13_lv_nmos w=0.6u l=0.13u
XM1e e1 sb vss vss sg13_lv_nmos w=0.6u l=0.13u

* toggle flip-flop, stage 2: y1 precharged while ck is low
XM1f y1 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM1g y1 x1 b1 vss sg13_lv_nmos w=0.8u l=0.13u
XM1h b1 ck vss vss sg13_lv_nmos w=0.8u l=0.13u
XM1r x1 align vss vss sg13_lv_nmos w=0.3u l=0.13u      ; reset: cut the stage-2 pull-down
XM1s y1 alignb r1 vdd sg13_lv_pmos w=0.4u l=0.13u     ; reset: y1 = not p, so fout = not p
XM1t r1 p vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XM1u y1 align r2 vss sg13_lv_nmos w=0.3u l=0.13u
XM1v r2 p vss vss sg13_lv_nmos w=0.3u l=0.13u

* toggle flip-flop, stage 3: qb1 = not y1 while ck is high
XM1i qb1 y1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u        ; stage 1 and the output inverter
XM1j qb1 y1 c1 vss sg13_lv_nmos w=0.8u l=0.13u
XM1k c1 ck vss vss sg13_lv_nmos w=0.8u l=0.13u

* end-of-cycle flip-flop, stage 1: xm = nand(q1, modin) while ck is low
XM2a am q1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XM2b am modin vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM2c xm ck am vdd sg13_lv_pmos w=1.2u l=0.13u         ; xm may have to recover within half a period
XM2d xm modin em vss sg13_lv_nmos w=0.6u l=0.13u
XM2e em q1 vss vss sg13_lv_nmos w=0.6u l=0.13u

* end-of-cycle flip-flop, stage 2
XM2f ym ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM2g ym xm bm vss sg13_lv_nmos w=0.8u l=0.13u
XM2h bm ck vss vss sg13_lv_nmos w=0.8u l=0.13u
XM2r ym align vss vss sg13_lv_nmos w=0.3u l=0.13u      ; reset: modout low

* end-of-cycle flip-flop, stage 3: qbm = not ym while ck is high
XM2i qbm ym vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2j qbm ym cm vss sg13_lv_nmos w=0.8u l=0.13u
XM2k cm ck vss vss sg13_lv_nmos w=0.8u l=0.13u

* mod output to the previous cell
XMmn modout qbm vss vss sg13_lv_nmos w=0.8u l=0.13u    ; previous cell stage 1 and 5 fF wire
XMmp modout qbm vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* swallow enable: sb = nand(modout, p)
XMsa sb modout vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMsb sb p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMsc sb modout fs vss sg13_lv_nmos w=0.5u l=0.13u
XMsd fs p vss vss sg13_lv_nmos w=0.5u l=0.13u

* estimated wire loads
Cw1 alignb vss 2f
Cw2 ck vss 2f
Cw3 ga vss 2f
Cw4 q1 vss 2f
Cw5 a1 vss 2f
Cw6 x1 vss 2f
Cw7 e1 vss 2f
Cw8 y1 vss 2f
Cw9 b1 vss 2f
Cw10 c1 vss 2f
Cw11 am vss 2f
Cw12 xm vss 2f
Cw13 em vss 2f
Cw14 ym vss 2f
Cw15 bm vss 2f
Cw16 qbm vss 2f
Cw17 cm vss 2f
Cw18 sb vss 2f
Cw19 fs vss 2f
Cw20 qb1 vss 2f
Cw21 r1 vss 2f
Cw22 r2 vss 2f
.ends divcell
