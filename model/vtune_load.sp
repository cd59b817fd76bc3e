vtune load of both tank banks

* Both banks with their tank nodes held at the collector bias and the band near 10 GHz. The control
* node is driven by a 1 V AC source, so its current is the load's admittance.
.param vtune_dc=0.55

.include header.spice
.include netlist.spice

vvdd vdd 0 {vdd}
vtank tank 0 {vcc}
vb2 b2 0 {vdd}
vtune vtune 0 dc {vtune_dc} ac 1
xbi tank tank vtune 0 0 b2 vdd 0 qvco_bank
xbq tank tank vtune 0 0 b2 vdd 0 qvco_bank

.control
set num_threads=1
ac dec 20 1e5 1e9
let y = -i(vtune)
let c = imag(y) / (2 * pi * real(frequency))
let g = real(y)
print g c
quit
.endc
.end
