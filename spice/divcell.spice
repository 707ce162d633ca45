* Divider 2/3 cell

.subckt divcell fin modin p align fout modout vdd vss

* invert align
XMar alignb align vss vss sg13_lv_nmos w=0.3u l=0.13u   ; static line, minimum drive
XMap alignb align vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* gate the clock: ck = nand(fin, alignb)
* The flip-flops clock on rising ck, which is the falling fin edge. Holding ck
* high during align turns stage 3 into a plain inverter of stage 2, so the
* reset devices below set every state without a fight, with fin running or not.
XMga ck fin vdd vdd sg13_lv_pmos w=1.6u l=0.13u         ; eight clock gates and wire, about 18 fF
XMgb ck alignb vdd vdd sg13_lv_pmos w=0.4u l=0.13u      ; only holds ck high
XMgc ck fin ga vss sg13_lv_nmos w=1.2u l=0.13u          ; falling ck only starts the precharge
XMgd ga alignb vss vss sg13_lv_nmos w=1.2u l=0.13u

* buffer the toggle state, with a local copy kept off the loaded output
* The next cell clocks when fout falls, the same edge at which this cell samples
* modin, so modin has a whole output period to settle.
XMqn q1 qb1 vss vss sg13_lv_nmos w=0.9u l=0.13u         ; skewed, xm must rise early in the low phase
XMqp q1 qb1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMon fout qb1 vss vss sg13_lv_nmos w=0.6u l=0.13u       ; next cell clock gate and 5 fF wire
XMop fout qb1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* toggle flip-flop, stage 1: x1 = not(qb1 and (qbm or not p)) while ck is low
* The swallow is taken from qbm directly, not through modout, because the path
* from one clock edge through stage 3 to x1 must settle within a period.
XM1a a1 qb1 vdd vdd sg13_lv_pmos w=1.4u l=0.13u        ; x1 must rise within half a period
XM1b a1 qbm h1 vdd sg13_lv_pmos w=1.2u l=0.13u         ; three-high when swallowing
XM1w h1 pb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XM1c x1 ck a1 vdd sg13_lv_pmos w=1.6u l=0.13u
XM1d x1 qb1 e1 vss sg13_lv_nmos w=0.6u l=0.13u
XM1e e1 qbm vss vss sg13_lv_nmos w=0.6u l=0.13u
XM1x e1 pb vss vss sg13_lv_nmos w=0.6u l=0.13u

* toggle flip-flop, stage 2: y1 precharged while ck is low
XM1f y1 ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u         ; full precharge within half a period
XM1g y1 x1 b1 vss sg13_lv_nmos w=0.8u l=0.13u          ; y1 must fall early in the high phase
XM1h b1 ck vss vss sg13_lv_nmos w=0.8u l=0.13u

* reset the toggle to y1 = fout = not p
* The chain passes through fout = not p and modout = 0 in every cell one clock
* edge after each fb edge, so the first fb edge comes N - 1 edges after release.
XM1r x1 align vss vss sg13_lv_nmos w=0.3u l=0.13u      ; cuts the stage-2 pull-down, minimum size
XM1s y1 alignb r1 vdd sg13_lv_pmos w=0.4u l=0.13u
XM1t r1 p vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XM1u y1 align r2 vss sg13_lv_nmos w=0.3u l=0.13u
XM1v r2 p vss vss sg13_lv_nmos w=0.3u l=0.13u

* toggle flip-flop, stage 3: qb1 = not y1 while ck is high
XM1i qb1 y1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u        ; stage 1 and both output inverters
XM1j qb1 y1 c1 vss sg13_lv_nmos w=1.2u l=0.13u         ; qb1 must fall early in the high phase
XM1k c1 ck vss vss sg13_lv_nmos w=1.2u l=0.13u

* end-of-cycle flip-flop, stage 1: xm = nand(q1, modin) while ck is low
XM2a am q1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u         ; xm may have to recover within half a period
XM2b am modin vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; modin settles a period early
XM2c xm ck am vdd sg13_lv_pmos w=1.6u l=0.13u
XM2d xm modin em vss sg13_lv_nmos w=0.6u l=0.13u
XM2e em q1 vss vss sg13_lv_nmos w=0.6u l=0.13u

* end-of-cycle flip-flop, stage 2
XM2f ym ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM2g ym xm bm vss sg13_lv_nmos w=0.6u l=0.13u         ; light load on xm
XM2h bm ck vss vss sg13_lv_nmos w=0.8u l=0.13u

* reset the end-of-cycle state to modout low
XM2r ym align vss vss sg13_lv_nmos w=0.3u l=0.13u      ; no opposing device while ck is high

* end-of-cycle flip-flop, stage 3: qbm = not ym while ck is high
XM2i qbm ym vdd vdd sg13_lv_pmos w=1.2u l=0.13u        ; x1 pair, output inverter and wire, about 7 fF
XM2j qbm ym cm vss sg13_lv_nmos w=1u l=0.13u
XM2k cm ck vss vss sg13_lv_nmos w=1u l=0.13u

* drive modout to the previous cell
XMmn modout qbm vss vss sg13_lv_nmos w=0.6u l=0.13u    ; previous cell stage 1, fb buffer and 5 fF wire
XMmp modout qbm vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* invert p
XMpn pb p vss vss sg13_lv_nmos w=0.3u l=0.13u          ; static line, minimum drive
XMpp pb p vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* estimated wire loads
Cw1 alignb vss 2f
Cw2 ck vss 2f
Cw3 ga vss 2f
Cw4 q1 vss 2f
Cw5 qb1 vss 2f
Cw6 a1 vss 2f
Cw7 x1 vss 2f
Cw8 e1 vss 2f
Cw9 y1 vss 2f
Cw10 b1 vss 2f
Cw11 c1 vss 2f
Cw12 r1 vss 2f
Cw13 r2 vss 2f
Cw14 am vss 2f
Cw15 xm vss 2f
Cw16 em vss 2f
Cw17 ym vss 2f
Cw18 bm vss 2f
Cw19 cm vss 2f
Cw20 qbm vss 2f
Cw21 h1 vss 2f
Cw22 pb vss 2f
.ends divcell
