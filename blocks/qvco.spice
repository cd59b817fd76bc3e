* Transformer-coupled quadrature core

* One cross-coupled pair. Collectors, base couplings and emitters have their own pins, so that the
* tank bench can take the pair's loading without its gain.
.subckt qvco_pair c_p c_n t_p t_n e_p e_n vbb vss
xqp c_p b_p x_p vss npn13G2 Nx=2 ; 3 mA peak per side at safe current density
xqn c_n b_n x_n vss npn13G2 Nx=2 ; matches its partner
xcp t_n k_p cap_cmim w=8u l=8u ; 100 fF, most of the swing onto the base
xcn t_p k_n cap_cmim w=8u l=8u ; 100 fF
xrp k_p vbb vss rppd w=0.5u l=32u ; 16 kOhm, light on the tank
xrn k_n vbb vss rppd w=0.5u l=32u ; 16 kOhm
xsp k_p b_p vss rppd w=1u l=0.5u ; 200 Ohm stopper damps the base against the emitter capacitance
xsn k_n b_n vss rppd w=1u l=0.5u ; 200 Ohm stopper

* Pass the coupling through a resistive share of the secondary into a capacitance across the
* emitters. The pair's own drive and the coupling then differ by atan(w*R*2C), 31 degrees at 10 GHz
* from these parts alone, and this phase, not the transistors, picks I leading Q.
xrep x_p e_p vss rppd w=10u l=1u ; 33 Ohm resistive share of the secondary
xren x_n e_n vss rppd w=10u l=1u ; matches its partner
xce x_p x_n cap_cmim w=9.9u l=9.9u ; 150 fF across the emitters at 1.5 fF/um2, more costs tank loss in the share
.ends qvco_pair

* Base bias tracks two junctions so the tail stays out of saturation at -40 C.
.subckt qvco_base vbb vcc vss
xrbb vcc vbb vss rppd w=0.5u l=12u ; about 100 uA into the stack
xqd1 vbb vbb vd1 vss npn13G2 Nx=1 ; upper junction
xrbd vd1 vd2 vss rppd w=0.5u l=3u ; 150 mV lift over two junctions
xqd2 vd2 vd2 vss vss npn13G2 Nx=1 ; lower junction
xcbb vbb vss cap_cmim w=20u l=20u ; 600 fF bias decoupling
.ends qvco_base

.subckt qvco ti_p ti_n tq_p tq_n ei_p ei_n eq_p eq_n tail tail_en vbt vdd vcc vss

* pairs and their base bias
xpi ti_p ti_n ti_p ti_n ei_p ei_n vbb vss qvco_pair
xpq tq_p tq_n tq_p tq_n eq_p eq_n vbb vss qvco_pair
xbb vbb vcc vss qvco_base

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
