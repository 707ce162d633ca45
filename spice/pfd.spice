* Phase-frequency detector

.subckt pfd ref fb hold upb dn vdd vss

* ref buffer, light load on the 50 ohm source
XMref_in_n ref_b ref vss vss sg13_lv_nmos w=0.5u l=0.13u
XMref_in_p ref_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XMref_out_n ref_clk ref_b vss vss sg13_lv_nmos w=1u l=0.13u
XMref_out_p ref_clk ref_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* fb buffer, a copy of the ref buffer
XMfb_in_n fb_b fb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMfb_in_p fb_b fb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMfb_out_n fb_clk fb_b vss vss sg13_lv_nmos w=1u l=0.13u
XMfb_out_p fb_clk fb_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* UP flip-flop, D tied high, 2u gates for about 100 ps from clock to output
* An arm latch is set while the clock is low and the output latch on its rising edge.
* up_arm = nand(ref_clk, up_arm_b)
XMua_n1 up_arm ref_clk ua_x vss sg13_lv_nmos w=2u l=0.13u
XMua_n2 ua_x up_arm_b vss vss sg13_lv_nmos w=2u l=0.13u
XMua_p1 up_arm ref_clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMua_p2 up_arm up_arm_b vdd vdd sg13_lv_pmos w=2u l=0.13u
* up_arm_b = nand(reset_b, up_arm)
XMub_n1 up_arm_b reset_b ub_x vss sg13_lv_nmos w=2u l=0.13u
XMub_n2 ub_x up_arm vss vss sg13_lv_nmos w=2u l=0.13u
XMub_p1 up_arm_b reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMub_p2 up_arm_b up_arm vdd vdd sg13_lv_pmos w=2u l=0.13u
* up_set_b = nand(ref_clk, up_arm, reset_b)
XMus_n1 up_set_b ref_clk us_x vss sg13_lv_nmos w=3u l=0.13u
XMus_n2 us_x up_arm us_y vss sg13_lv_nmos w=3u l=0.13u
XMus_n3 us_y reset_b vss vss sg13_lv_nmos w=3u l=0.13u
XMus_p1 up_set_b ref_clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMus_p2 up_set_b up_arm vdd vdd sg13_lv_pmos w=2u l=0.13u
XMus_p3 up_set_b reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u
* up_q = nand(up_set_b, up_q_b)
XMuq_n1 up_q up_set_b uq_x vss sg13_lv_nmos w=2u l=0.13u
XMuq_n2 uq_x up_q_b vss vss sg13_lv_nmos w=2u l=0.13u
XMuq_p1 up_q up_set_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMuq_p2 up_q up_q_b vdd vdd sg13_lv_pmos w=2u l=0.13u
* up_q_b = nand(reset_b, up_q)
XMuqb_n1 up_q_b reset_b uqb_x vss sg13_lv_nmos w=2u l=0.13u
XMuqb_n2 uqb_x up_q vss vss sg13_lv_nmos w=2u l=0.13u
XMuqb_p1 up_q_b reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMuqb_p2 up_q_b up_q vdd vdd sg13_lv_pmos w=2u l=0.13u

* DN flip-flop, a copy of the UP flip-flop
XMda_n1 dn_arm fb_clk da_x vss sg13_lv_nmos w=2u l=0.13u
XMda_n2 da_x dn_arm_b vss vss sg13_lv_nmos w=2u l=0.13u
XMda_p1 dn_arm fb_clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMda_p2 dn_arm dn_arm_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdb_n1 dn_arm_b reset_b db_x vss sg13_lv_nmos w=2u l=0.13u
XMdb_n2 db_x dn_arm vss vss sg13_lv_nmos w=2u l=0.13u
XMdb_p1 dn_arm_b reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdb_p2 dn_arm_b dn_arm vdd vdd sg13_lv_pmos w=2u l=0.13u
XMds_n1 dn_set_b fb_clk ds_x vss sg13_lv_nmos w=3u l=0.13u
XMds_n2 ds_x dn_arm ds_y vss sg13_lv_nmos w=3u l=0.13u
XMds_n3 ds_y reset_b vss vss sg13_lv_nmos w=3u l=0.13u
XMds_p1 dn_set_b fb_clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMds_p2 dn_set_b dn_arm vdd vdd sg13_lv_pmos w=2u l=0.13u
XMds_p3 dn_set_b reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdq_n1 dn_q dn_set_b dq_x vss sg13_lv_nmos w=2u l=0.13u
XMdq_n2 dq_x dn_q_b vss vss sg13_lv_nmos w=2u l=0.13u
XMdq_p1 dn_q dn_set_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdq_p2 dn_q dn_q_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdqb_n1 dn_q_b reset_b dqb_x vss sg13_lv_nmos w=2u l=0.13u
XMdqb_n2 dqb_x dn_q vss vss sg13_lv_nmos w=2u l=0.13u
XMdqb_p1 dn_q_b reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdqb_p2 dn_q_b dn_q vdd vdd sg13_lv_pmos w=2u l=0.13u

* AND reset: both_b = nand(up_q, dn_q)
XMand_n1 both_b up_q and_x vss sg13_lv_nmos w=2u l=0.13u
XMand_n2 and_x dn_q vss vss sg13_lv_nmos w=2u l=0.13u
XMand_p1 both_b up_q vdd vdd sg13_lv_pmos w=2u l=0.13u
XMand_p2 both_b dn_q vdd vdd sg13_lv_pmos w=2u l=0.13u

* reset delay, one stage gives about 350 ps of pulse with the latch and NOR delays
XMdel_n reset both_b vss vss sg13_lv_nmos w=2u l=0.13u
XMdel_p reset both_b vdd vdd sg13_lv_pmos w=2u l=0.13u   ; slow rise keeps the pulse above 250 ps at fast_hot

* reset_b = nor(reset, hold), sized for the twelve latch inputs
XMrb_n1 reset_b reset vss vss sg13_lv_nmos w=4u l=0.13u
XMrb_n2 reset_b hold vss vss sg13_lv_nmos w=4u l=0.13u
XMrb_p1 rb_x hold vdd vdd sg13_lv_pmos w=16u l=0.13u
XMrb_p2 reset_b reset rb_x vdd sg13_lv_pmos w=16u l=0.13u

* output drive, the same circuit on both sides
* Each flip-flop output is buffered, then split into an inverter and an always-on transmission
* gate that meet in a weak cross-coupled pair, so that the true and complement outputs move at one
* instant. UP takes the inverter path's output (upb) and DN the gate path's (dn), and each side's
* spare output carries a copy of the other switch's gate load.
XMubuf_n up_buf up_q vss vss sg13_lv_nmos w=1u l=0.13u   ; keeps the pair off the flip-flop
XMubuf_p up_buf up_q vdd vdd sg13_lv_pmos w=2u l=0.13u
XMuo1_n up_o1 up_buf vss vss sg13_lv_nmos w=1.1u l=0.13u   ; with the gate below, sets the edges' alignment
XMuo1_p up_o1 up_buf vdd vdd sg13_lv_pmos w=2.2u l=0.13u
XMug_n up_buf vdd up_g vss sg13_lv_nmos w=1u l=0.13u     ; set on the extracted layout, 7 ps of skew per 0.1u at slow_cold
XMug_p up_buf vss up_g vdd sg13_lv_pmos w=2u l=0.13u
XMux1_n up_g up_o1 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; weaker than either path, so it aligns and never holds
XMux1_p up_g up_o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMux2_n up_o1 up_g vss vss sg13_lv_nmos w=0.5u l=0.13u
XMux2_p up_o1 up_g vdd vdd sg13_lv_pmos w=1u l=0.13u
XMut_n upb up_o1 vss vss sg13_lv_nmos w=4u l=0.13u   ; drives the 20u UP switch
XMut_p upb up_o1 vdd vdd sg13_lv_pmos w=8u l=0.13u
XMuc_n up_spare up_g vss vss sg13_lv_nmos w=2u l=0.13u
XMuc_p up_spare up_g vdd vdd sg13_lv_pmos w=4u l=0.13u
XMul_n vss up_spare vss vss sg13_lv_nmos w=10u l=0.13u      ; DN switch and park inverter gates
XMul_p vdd up_spare vdd vdd sg13_lv_pmos w=4u l=0.13u

XMdbuf_n dn_buf dn_q vss vss sg13_lv_nmos w=1u l=0.13u
XMdbuf_p dn_buf dn_q vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdo1_n dn_o1 dn_buf vss vss sg13_lv_nmos w=1.1u l=0.13u
XMdo1_p dn_o1 dn_buf vdd vdd sg13_lv_pmos w=2.2u l=0.13u
XMdg_n dn_buf vdd dn_g vss sg13_lv_nmos w=1u l=0.13u
XMdg_p dn_buf vss dn_g vdd sg13_lv_pmos w=2u l=0.13u
XMdx1_n dn_g dn_o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdx1_p dn_g dn_o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMdx2_n dn_o1 dn_g vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdx2_p dn_o1 dn_g vdd vdd sg13_lv_pmos w=1u l=0.13u
XMdt_n dn_spare dn_o1 vss vss sg13_lv_nmos w=4u l=0.13u
XMdt_p dn_spare dn_o1 vdd vdd sg13_lv_pmos w=8u l=0.13u
XMdc_n dn dn_g vss vss sg13_lv_nmos w=2u l=0.13u
XMdc_p dn dn_g vdd vdd sg13_lv_pmos w=4u l=0.13u
XMdl_p vdd dn_spare vdd vdd sg13_lv_pmos w=24u l=0.13u   ; UP switch and park inverter gates
XMdl_n vss dn_spare vss vss sg13_lv_nmos w=2u l=0.13u

.ends pfd
