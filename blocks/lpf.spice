* Third-order loop filter

* Resistors are rppd strips, capacitors equal cap_cmim squares whose side follows the target value.
* The varactors of both banks are the third pole's capacitor (0.25 to 1.2 pF on vtune), so the filter
* has no C3 of its own.
.subckt lpf vcp vtune vss c1=130p c2=3.75p r3=2k

* size the units
.param r3_len={1u*(r3/2-70)/260}
.param c1_side={1u*sqrt(c1/25/1.5e-15)}
.param c2_side={1u*sqrt(c2/4/1.5e-15)}

* zero resistor, three strings of four pump reference strips
xr1_a1 vcp r1_a1 vss rppd w=2u l=10.115u              ; same strip as the pump reference, so Icp*R1 follows only vdd
xr1_a2 r1_a1 r1_a2 vss rppd w=2u l=10.115u
xr1_a3 r1_a2 r1_a3 vss rppd w=2u l=10.115u
xr1_a4 r1_a3 zero vss rppd w=2u l=10.115u
xr1_b1 vcp r1_b1 vss rppd w=2u l=10.115u              ; three strings give 1.8 kohm, 4.9 MHz crossover at 1.4 GHz/V
xr1_b2 r1_b1 r1_b2 vss rppd w=2u l=10.115u
xr1_b3 r1_b2 r1_b3 vss rppd w=2u l=10.115u
xr1_b4 r1_b3 zero vss rppd w=2u l=10.115u
xr1_c1 vcp r1_c1 vss rppd w=2u l=10.115u              ; third string
xr1_c2 r1_c1 r1_c2 vss rppd w=2u l=10.115u
xr1_c3 r1_c2 r1_c3 vss rppd w=2u l=10.115u
xr1_c4 r1_c3 zero vss rppd w=2u l=10.115u

* integrating capacitor
xc1_01 zero vss cap_cmim w={c1_side} l={c1_side}   ; 25 squares for 130 pF, zero at a seventh of crossover for margin, at the cost of a slow 234 ns tail
xc1_02 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_03 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_04 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_05 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_06 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_07 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_08 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_09 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_10 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_11 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_12 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_13 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_14 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_15 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_16 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_17 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_18 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_19 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_20 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_21 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_22 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_23 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_24 zero vss cap_cmim w={c1_side} l={c1_side}
xc1_25 zero vss cap_cmim w={c1_side} l={c1_side}

* ripple capacitor
xc2_1 vcp vss cap_cmim w={c2_side} l={c2_side}     ; four squares, three times the 1.22 pF varactor load at ff_cold
xc2_2 vcp vss cap_cmim w={c2_side} l={c2_side}
xc2_3 vcp vss cap_cmim w={c2_side} l={c2_side}
xc2_4 vcp vss cap_cmim w={c2_side} l={c2_side}

* third pole against the varactors
xr3_1 vcp pole vss rppd w=1u l={r3_len}            ; two 1 kohm segments, pole at 10x crossover on 0.9 pF
xr3_2 pole vtune vss rppd w=1u l={r3_len}          ; r3 segment

.ends lpf
