* Oscillator tail with graded cells

.subckt qvco_tail tail tail_en code0 code1 code2 vbt vdd vcc vss

* decode to a thermometer
xd_any any code0 code1 code2 vdd vss sg13g2_or3_1
xd_two two code1 code2 vdd vss sg13g2_or2_1
xd_three three code0 code1 code2 vdd vss sg13g2_a21o_1
xd_odd odd code0 code1 vdd vss sg13g2_or2_1

* gate each group with the enable, low turns a group on
xg0 on0_b tail_en vdd vss sg13g2_inv_1
xg1 on1_b tail_en any vdd vss sg13g2_nand2_1
xg2 on2_b tail_en two vdd vss sg13g2_nand2_1
xg3 on3_b tail_en three vdd vss sg13g2_nand2_1
xg4 on4_b tail_en code2 vdd vss sg13g2_nand2_1
xg5 on5_b tail_en code2 odd vdd vss sg13g2_nand3_1
xg6 on6_b tail_en code1 code2 vdd vss sg13g2_nand3_1
xg7 on7_b tail_en code0 code1 code2 vdd vss sg13g2_nand4_1

* base switches
* Each group's base line is an inverter supplied from vbt. A pmos passes vbt, which sits near the
* logic high, and the nmos holds an idle group's bases at ground.
xp0 b0 on0_b vbt vdd sg13_lv_pmos w=24u l=0.13u ng=12 ; 2 um a unit keeps the base current drop under 1 mV
xn0 b0 on0_b vss vss sg13_lv_nmos w=1u l=0.13u         ; pull-down, settles the bases in a nanosecond
xp1 b1 on1_b vbt vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; 2 um a unit
xn1 b1 on1_b vss vss sg13_lv_nmos w=1u l=0.13u         ; pull-down
xp2 b2 on2_b vbt vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; 2 um a unit
xn2 b2 on2_b vss vss sg13_lv_nmos w=1u l=0.13u         ; pull-down
xp3 b3 on3_b vbt vdd sg13_lv_pmos w=6u l=0.13u ng=3    ; 2 um a unit
xn3 b3 on3_b vss vss sg13_lv_nmos w=1u l=0.13u         ; pull-down
xp4 b4 on4_b vbt vdd sg13_lv_pmos w=6u l=0.13u ng=3    ; 2 um a unit
xn4 b4 on4_b vss vss sg13_lv_nmos w=1u l=0.13u         ; pull-down
xp5 b5 on5_b vbt vdd sg13_lv_pmos w=8u l=0.13u ng=4    ; 2 um a unit
xn5 b5 on5_b vss vss sg13_lv_nmos w=1u l=0.13u         ; pull-down
xp6 b6 on6_b vbt vdd sg13_lv_pmos w=10u l=0.13u ng=5   ; 2 um a unit
xn6 b6 on6_b vss vss sg13_lv_nmos w=1u l=0.13u         ; pull-down
xp7 b7 on7_b vbt vdd sg13_lv_pmos w=12u l=0.13u ng=6   ; 2 um a unit
xn7 b7 on7_b vss vss sg13_lv_nmos w=1u l=0.13u         ; pull-down

* base group, 12 units of 250 uA, on at every code
* One npn13G2 larger than Nx=4 runs away thermally in transient, so groups are split into cells.
xq0a tail b0 e0a vss npn13G2 Nx=4 ; 4 units
xr0a e0a vss vss rppd w=4u l=3.5u ; unit emitter resistor scaled by 4
xq0b tail b0 e0b vss npn13G2 Nx=4 ; 4 units
xr0b e0b vss vss rppd w=4u l=3.5u ; scaled by 4
xq0c tail b0 e0c vss npn13G2 Nx=4 ; 4 units
xr0c e0c vss vss rppd w=4u l=3.5u ; scaled by 4

* thermometer groups of 2, 2, 3, 3, 4, 5 and 6 units
* Totals of 12, 14, 16, 19, 22, 26, 31 and 37 units give steps of 1.14 to 1.19 times. Code 0 is
* sized for band 7 at ff_cold and code 7 for band 0 at ss_hot.
xq1 tail b1 e1 vss npn13G2 Nx=2 ; 2 units, code 1
xr1 e1 vss vss rppd w=2u l=3.5u ; scaled by 2
xq2 tail b2 e2 vss npn13G2 Nx=2 ; 2 units, code 2
xr2 e2 vss vss rppd w=2u l=3.5u ; scaled by 2
xq3 tail b3 e3 vss npn13G2 Nx=3 ; 3 units, code 3
xr3 e3 vss vss rppd w=3u l=3.5u ; scaled by 3
xq4 tail b4 e4 vss npn13G2 Nx=3 ; 3 units, code 4
xr4 e4 vss vss rppd w=3u l=3.5u ; scaled by 3
xq5 tail b5 e5 vss npn13G2 Nx=4 ; 4 units, code 5
xr5 e5 vss vss rppd w=4u l=3.5u ; scaled by 4
xq6a tail b6 e6a vss npn13G2 Nx=4 ; 4 of the 5 units of code 6
xr6a e6a vss vss rppd w=4u l=3.5u ; scaled by 4
xq6b tail b6 e6b vss npn13G2 Nx=1 ; last unit of code 6
xr6b e6b vss vss rppd w=1u l=3.5u ; unit emitter resistor
xq7a tail b7 e7a vss npn13G2 Nx=4 ; 4 of the 6 units of code 7
xr7a e7a vss vss rppd w=4u l=3.5u ; scaled by 4
xq7b tail b7 e7b vss npn13G2 Nx=2 ; last 2 units of code 7
xr7b e7b vss vss rppd w=2u l=3.5u ; scaled by 2

.ends qvco_tail
