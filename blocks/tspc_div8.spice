* TSPC divide-by-8

.subckt tspc_div8 clk out vdd vss

* Each stage is a TSPC flop whose inverted output q feeds its own data input.
* first stage at the full 2.9 GHz
xm1_in_p1 s1a q1 vdd vdd sg13_lv_pmos w=2u l=0.13u        ; sized for 2.9 GHz at ss_hot
xm1_in_p2 x1 clk s1a vdd sg13_lv_pmos w=2u l=0.13u        ; sized for 2.9 GHz at ss_hot
xm1_in_n x1 q1 vss vss sg13_lv_nmos w=1u l=0.13u          ; sized for 2.9 GHz at ss_hot
xm1_pre_p y1 clk vdd vdd sg13_lv_pmos w=2u l=0.13u        ; sized for 2.9 GHz at ss_hot
xm1_eval_n1 y1 x1 s1b vss sg13_lv_nmos w=1u l=0.13u       ; sized for 2.9 GHz at ss_hot
xm1_eval_n2 s1b clk vss vss sg13_lv_nmos w=1u l=0.13u     ; sized for 2.9 GHz at ss_hot
xm1_out_p q1 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u         ; sized for 2.9 GHz at ss_hot
xm1_out_n1 q1 clk s1c vss sg13_lv_nmos w=1u l=0.13u       ; sized for 2.9 GHz at ss_hot
xm1_out_n2 s1c y1 vss vss sg13_lv_nmos w=1u l=0.13u       ; sized for 2.9 GHz at ss_hot

* second stage
xm2_in_p1 s2a q2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u      ; half rate, lighter load on q1
xm2_in_p2 x2 q1 s2a vdd sg13_lv_pmos w=1.2u l=0.13u       ; half rate, lighter load on q1
xm2_in_n x2 q2 vss vss sg13_lv_nmos w=0.6u l=0.13u        ; half rate, lighter load on q1
xm2_pre_p y2 q1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u       ; half rate, lighter load on q1
xm2_eval_n1 y2 x2 s2b vss sg13_lv_nmos w=0.6u l=0.13u     ; half rate, lighter load on q1
xm2_eval_n2 s2b q1 vss vss sg13_lv_nmos w=0.6u l=0.13u    ; half rate, lighter load on q1
xm2_out_p q2 y2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u       ; half rate, lighter load on q1
xm2_out_n1 q2 q1 s2c vss sg13_lv_nmos w=0.6u l=0.13u      ; half rate, lighter load on q1
xm2_out_n2 s2c y2 vss vss sg13_lv_nmos w=0.6u l=0.13u     ; half rate, lighter load on q1

* third stage
xm3_in_p1 s3a q3 vdd vdd sg13_lv_pmos w=1u l=0.13u        ; quarter rate, near minimum
xm3_in_p2 x3 q2 s3a vdd sg13_lv_pmos w=1u l=0.13u         ; quarter rate, near minimum
xm3_in_n x3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; quarter rate, near minimum
xm3_pre_p y3 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u         ; quarter rate, near minimum
xm3_eval_n1 y3 x3 s3b vss sg13_lv_nmos w=0.5u l=0.13u     ; quarter rate, near minimum
xm3_eval_n2 s3b q2 vss vss sg13_lv_nmos w=0.5u l=0.13u    ; quarter rate, near minimum
xm3_out_p q3 y3 vdd vdd sg13_lv_pmos w=1u l=0.13u         ; quarter rate, near minimum
xm3_out_n1 q3 q2 s3c vss sg13_lv_nmos w=0.5u l=0.13u      ; quarter rate, near minimum
xm3_out_n2 s3c y3 vss vss sg13_lv_nmos w=0.5u l=0.13u     ; quarter rate, near minimum

* buffer fb onto the PFD
xm_pre_n pre q3 vss vss sg13_lv_nmos w=1.5u l=0.13u       ; light load on the dynamic node q3
xm_pre_p pre q3 vdd vdd sg13_lv_pmos w=3u l=0.13u         ; light load on the dynamic node q3
xm_out_n out pre vss vss sg13_lv_nmos w=5u l=0.13u        ; under 60 ps edges into 30 fF at ss_hot
xm_out_p out pre vdd vdd sg13_lv_pmos w=10u l=0.13u       ; under 60 ps edges into 30 fF at ss_hot

.ends tspc_div8
