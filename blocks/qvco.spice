* Transformer-coupled quadrature core
.subckt qvco ti_p ti_n tq_p tq_n ei_p ei_n eq_p eq_n tail tail_en vbt vdd vcc vss

* I pair
xqip ti_p bi_p ei_p vss npn13G2 Nx=2 ; 3 mA peak per side at safe current density
xqin ti_n bi_n ei_n vss npn13G2 Nx=2 ; matches its partner
xcip ti_n ci_p cap_cmim w=8u l=8u ; 100 fF, most of the swing onto the base
xcin ti_p ci_n cap_cmim w=8u l=8u ; 100 fF
xrip ci_p vbb vss rppd w=0.5u l=16u ; 8 kOhm, light on the tank
xsip ci_p bi_p vss rppd w=0.5u l=1.6u ; 1 kOhm base stopper, its lag with the base capacitance starves the Q-leading mode
xrin ci_n vbb vss rppd w=0.5u l=16u ; 8 kOhm
xsin ci_n bi_n vss rppd w=0.5u l=1.6u ; 1 kOhm base stopper

* Q pair
xqqp tq_p bq_p eq_p vss npn13G2 Nx=2 ; same as the I pair
xqqn tq_n bq_n eq_n vss npn13G2 Nx=2 ; same as the I pair
xcqp tq_n cq_p cap_cmim w=8u l=8u ; 100 fF
xcqn tq_p cq_n cap_cmim w=8u l=8u ; 100 fF
xrqp cq_p vbb vss rppd w=0.5u l=16u ; 8 kOhm
xsqp cq_p bq_p vss rppd w=0.5u l=1.6u ; 1 kOhm base stopper
xrqn cq_n vbb vss rppd w=0.5u l=16u ; 8 kOhm
xsqn cq_n bq_n vss rppd w=0.5u l=1.6u ; 1 kOhm base stopper

* Base bias tracks two junctions so the tail stays out of saturation at -40 C.
xrbb vcc vbb vss rppd w=0.5u l=12u ; about 100 uA into the stack
xqd1 vbb vbb vd1 vss npn13G2 Nx=1 ; upper junction
xrbd vd1 vd2 vss rppd w=0.5u l=3u ; 150 mV lift over two junctions
xqd2 vd2 vd2 vss vss npn13G2 Nx=1 ; lower junction
xcbb vbb vss cap_cmim w=20u l=20u ; 600 fF bias decoupling

* shared tail, in Nx=4 cells because one npn13G2 of Nx=24 runs away in transient
xqt0 tail vbt te0 vss npn13G2 Nx=4 ; 4 units of 250 uA
xrt0 te0 ts vss rppd w=4u l=3.5u ; unit emitter resistor scaled by 4
xqt1 tail vbt te1 vss npn13G2 Nx=4 ; 4 units
xrt1 te1 ts vss rppd w=4u l=3.5u ; scaled by 4
xqt2 tail vbt te2 vss npn13G2 Nx=4 ; 4 units
xrt2 te2 ts vss rppd w=4u l=3.5u ; scaled by 4
xqt3 tail vbt te3 vss npn13G2 Nx=4 ; 4 units
xrt3 te3 ts vss rppd w=4u l=3.5u ; scaled by 4
xqt4 tail vbt te4 vss npn13G2 Nx=4 ; 4 units
xrt4 te4 ts vss rppd w=4u l=3.5u ; scaled by 4
xqt5 tail vbt te5 vss npn13G2 Nx=4 ; 4 units
xrt5 te5 ts vss rppd w=4u l=3.5u ; scaled by 4
xst ts en vss vss sg13_lv_nmos w=120u l=0.13u ng=40 ; 6 ohm, its 36 mV drop takes the tail from 6 to about 4.8 mA
xben en tail_en vdd vss sg13g2_buf_4

* Hold a small current in the I positive collector until about 1 ns after the tail turns on, then release it.
xrd tail_en kd vss rppd w=0.5u l=40u ; 20 kOhm of the release delay
xcd kd vss cap_cmim w=6u l=6u ; 55 fF, with 20 kOhm about 1 ns
xik kick kd vdd vss sg13g2_inv_1
xqk ti_p vbt ke vss npn13G2 Nx=1 ; one 250 uA unit
xrk ke ks vss rppd w=1u l=3.5u ; unit emitter resistor
xsk ks kick vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; release switch

* twins of the start-up device on the other three tank nodes, held off
xqk1 ti_n vbt kte1 vss npn13G2 Nx=1 ; same collector load as the start-up device
xrk1 kte1 kts1 vss rppd w=1u l=3.5u ; unit emitter resistor
xsk1 kts1 vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; same switch, never on
xqk2 tq_p vbt kte2 vss npn13G2 Nx=1 ; same collector load
xrk2 kte2 kts2 vss rppd w=1u l=3.5u ; unit emitter resistor
xsk2 kts2 vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; never on
xqk3 tq_n vbt kte3 vss npn13G2 Nx=1 ; same collector load
xrk3 kte3 kts3 vss rppd w=1u l=3.5u ; unit emitter resistor
xsk3 kts3 vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; never on
.ends qvco
