* TSPC Johnson divide-by-8

.subckt tspc_div8 clk out j0 j1 j2 j3 vdd vss

* Each TSPC flop stores the inverse of its data input at the rising clock edge (s = !d), and an
* inverter after it restores the state bit (Q = t). The chain is Q0 -> Q1 -> Q2 -> Q3 with !Q3 back
* into Q0, except that Q2 takes the majority of Q0, Q1 and Q2. That leaves the legal cycle alone and
* pulls any of the eight illegal states into it within three clocks (worst start Q0..Q3 = 0010 or 1101).

* flop 0, data s3 = !Q3
* All four flops run at the full clock, sized for 2.9 GHz at ss_hot with fanout under three.
xm0_in_p1 s0a s3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm0_in_p2 x0 clk s0a vdd sg13_lv_pmos w=1.5u l=0.13u
xm0_in_n x0 s3 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm0_pre_p y0 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm0_eval_n1 y0 x0 s0b vss sg13_lv_nmos w=0.75u l=0.13u
xm0_eval_n2 s0b clk vss vss sg13_lv_nmos w=0.75u l=0.13u
xm0_out_p s0 y0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm0_out_n1 s0 clk s0c vss sg13_lv_nmos w=0.75u l=0.13u
xm0_out_n2 s0c y0 vss vss sg13_lv_nmos w=0.75u l=0.13u

* flop 1, data Q0
xm1_in_p1 s1a t0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm1_in_p2 x1 clk s1a vdd sg13_lv_pmos w=1.5u l=0.13u
xm1_in_n x1 t0 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm1_pre_p y1 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm1_eval_n1 y1 x1 s1b vss sg13_lv_nmos w=0.75u l=0.13u
xm1_eval_n2 s1b clk vss vss sg13_lv_nmos w=0.75u l=0.13u
xm1_out_p s1 y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm1_out_n1 s1 clk s1c vss sg13_lv_nmos w=0.75u l=0.13u
xm1_out_n2 s1c y1 vss vss sg13_lv_nmos w=0.75u l=0.13u

* flop 2, data maj(Q0, Q1, Q2)
xm2_in_p1 s2a d2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm2_in_p2 x2 clk s2a vdd sg13_lv_pmos w=1.5u l=0.13u
xm2_in_n x2 d2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm2_pre_p y2 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm2_eval_n1 y2 x2 s2b vss sg13_lv_nmos w=0.75u l=0.13u
xm2_eval_n2 s2b clk vss vss sg13_lv_nmos w=0.75u l=0.13u
xm2_out_p s2 y2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm2_out_n1 s2 clk s2c vss sg13_lv_nmos w=0.75u l=0.13u
xm2_out_n2 s2c y2 vss vss sg13_lv_nmos w=0.75u l=0.13u

* flop 3, data Q2
xm3_in_p1 s3a t2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm3_in_p2 x3 clk s3a vdd sg13_lv_pmos w=1.5u l=0.13u
xm3_in_n x3 t2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm3_pre_p y3 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm3_eval_n1 y3 x3 s3b vss sg13_lv_nmos w=0.75u l=0.13u
xm3_eval_n2 s3b clk vss vss sg13_lv_nmos w=0.75u l=0.13u
xm3_out_p s3 y3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm3_out_n1 s3 clk s3c vss sg13_lv_nmos w=0.75u l=0.13u
xm3_out_n2 s3c y3 vss vss sg13_lv_nmos w=0.75u l=0.13u

* restore the state bits
* Small inverters keep the load on the dynamic flop outputs light.
xm_t0_n t0 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_t0_p t0 s0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_t1_n t1 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_t1_p t1 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_t2_n t2 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_t2_p t2 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_t3_n t3 s3 vss vss sg13_lv_nmos w=1u l=0.13u           ; also drives the fb buffer
xm_t3_p t3 s3 vdd vdd sg13_lv_pmos w=2u l=0.13u

* correct illegal states: d2 = !maj(s0, s1, s2) = maj(Q0, Q1, Q2)
* Mirror gate, two devices in series on every path, so twice the inverter width.
xm_mj_na1 mj_n2 s0 vss vss sg13_lv_nmos w=1u l=0.13u
xm_mj_nb1 mj_n2 s1 vss vss sg13_lv_nmos w=1u l=0.13u
xm_mj_nc d2 s2 mj_n2 vss sg13_lv_nmos w=1u l=0.13u
xm_mj_na2 mj_n1 s0 vss vss sg13_lv_nmos w=1u l=0.13u
xm_mj_nb2 d2 s1 mj_n1 vss sg13_lv_nmos w=1u l=0.13u
xm_mj_pa1 mj_p2 s0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_mj_pb1 mj_p2 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_mj_pc d2 s2 mj_p2 vdd sg13_lv_pmos w=2u l=0.13u
xm_mj_pa2 mj_p1 s0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_mj_pb2 d2 s1 mj_p1 vdd sg13_lv_pmos w=2u l=0.13u

* buffer the state for the band counter
* Two small inverters a bit, so a logic flop input and its wire load only the second one.
xm_j0a_n j0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_j0a_p j0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_j0_n j0 j0b vss vss sg13_lv_nmos w=1u l=0.13u
xm_j0_p j0 j0b vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_j1a_n j1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_j1a_p j1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_j1_n j1 j1b vss vss sg13_lv_nmos w=1u l=0.13u
xm_j1_p j1 j1b vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_j2a_n j2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_j2a_p j2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_j2_n j2 j2b vss vss sg13_lv_nmos w=1u l=0.13u
xm_j2_p j2 j2b vdd vdd sg13_lv_pmos w=2u l=0.13u
xm_j3a_n j3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_j3a_p j3b t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_j3_n j3 j3b vss vss sg13_lv_nmos w=1u l=0.13u
xm_j3_p j3 j3b vdd vdd sg13_lv_pmos w=2u l=0.13u

* buffer fb onto the PFD
xm_pre_n pre t3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xm_pre_p pre t3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xm_out_n out pre vss vss sg13_lv_nmos w=5u l=0.13u        ; under 60 ps edges into 30 fF at ss_hot
xm_out_p out pre vdd vdd sg13_lv_pmos w=10u l=0.13u

* wire estimates
cw_clk clk vss 4f
cw_s3 s3 vss 1f
cw_t3 t3 vss 1f

.ends tspc_div8
