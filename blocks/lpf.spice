* Third-order loop filter

* Resistors are rppd strips sized from their target value at typical sheet (260 ohm/sq, 35 um*ohm
* a contact). Capacitors are equal cap_cmim squares whose side follows the target value.
.subckt lpf vcp vtune vss c1=31p c2=0.8p r3=80.4k c3=95f

* size the units
.param r3_len={1u*(r3/4-70)/260}
.param c1_side={1u*sqrt(c1/25/1.5e-15)}
.param c2_side={1u*sqrt(c2/4/1.5e-15)}
.param c3_side={1u*sqrt(c3/1.5e-15)}

* zero resistor
xr1_1 vcp r1_1 vss rppd w=2u l=10.115u                ; six pump reference strips make R1, 8.1 kohm
xr1_2 r1_1 r1_2 vss rppd w=2u l=10.115u               ; R1 strip
xr1_3 r1_2 r1_3 vss rppd w=2u l=10.115u               ; R1 strip
xr1_4 r1_3 r1_4 vss rppd w=2u l=10.115u               ; R1 strip
xr1_5 r1_4 r1_5 vss rppd w=2u l=10.115u               ; R1 strip
xr1_6 r1_5 zero vss rppd w=2u l=10.115u               ; R1 strip

* integrating capacitor
xc1_01 zero vss cap_cmim w={c1_side} l={c1_side}   ; 25 squares near 29 um for 31 pF
xc1_02 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_03 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_04 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_05 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_06 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_07 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_08 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_09 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_10 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_11 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_12 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_13 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_14 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_15 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_16 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_17 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_18 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_19 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_20 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_21 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_22 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_23 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_24 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square
xc1_25 zero vss cap_cmim w={c1_side} l={c1_side}   ; c1 square

* ripple capacitor
xc2_1 vcp vss cap_cmim w={c2_side} l={c2_side}     ; four squares near 11.5 um for 0.8 pF
xc2_2 vcp vss cap_cmim w={c2_side} l={c2_side}     ; c2 square
xc2_3 vcp vss cap_cmim w={c2_side} l={c2_side}     ; c2 square
xc2_4 vcp vss cap_cmim w={c2_side} l={c2_side}     ; c2 square

* third pole
xr3_1 vcp pole_1 vss rppd w=1u l={r3_len}          ; four 20 kohm segments for 80.4 kohm
xr3_2 pole_1 pole_2 vss rppd w=1u l={r3_len}       ; r3 segment
xr3_3 pole_2 pole_3 vss rppd w=1u l={r3_len}       ; r3 segment
xr3_4 pole_3 vtune vss rppd w=1u l={r3_len}        ; r3 segment
xc3 vtune vss cap_cmim w={c3_side} l={c3_side}     ; one 8 um square, the varactor bias network adds to it

.ends lpf
