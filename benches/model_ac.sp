vtune load and loop filter admittances for the loop model

.include header.spice
.include netlist.spice

vvdd vdd 0 {vdd}
vb2 b2 0 {vdd}

* Both banks at band 4 with their tank nodes held at the collector bias. vtune is driven by a 1 V
* AC source, so its current is the load's admittance.
vtank tank 0 {vcc}
vtune vtune 0 dc 0.55 ac 1
xbi tank tank vtune 0 0 b2 vdd 0 qvco_bank
xbq tank tank vtune 0 0 b2 vdd 0 qvco_bank

* filter driven at vcp with vtune shorted, for R1, C1, C2 and R3
vfa_cp fa_cp 0 dc 0.55 ac 1
vfa_tune fa_tune 0 dc 0.55 ac 0
xlpf_a fa_cp fa_tune 0 lpf

* filter driven at vtune with vcp shorted, for the capacitance on the vtune side
vfb_cp fb_cp 0 dc 0.55 ac 0
vfb_tune fb_tune 0 dc 0.55 ac 1
xlpf_b fb_cp fb_tune 0 lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* one AC run for each vtune level
alter vtune dc = 0.30
ac dec 20 1e5 1e9
let y_re = real(-i(vtune))
let y_im = imag(-i(vtune))
let ya_re = real(-i(vfa_cp))
let ya_im = imag(-i(vfa_cp))
let yt_re = real(i(vfa_tune))
let yt_im = imag(i(vfa_tune))
let yb_re = real(-i(vfb_tune))
let yb_im = imag(-i(vfb_tune))
wrdata load_0.dat y_re y_im ya_re ya_im yt_re yt_im yb_re yb_im
echo "model_ac: vtune 0.30 V"

alter vtune dc = 0.35
ac dec 20 1e5 1e9
let y_re = real(-i(vtune))
let y_im = imag(-i(vtune))
let ya_re = real(-i(vfa_cp))
let ya_im = imag(-i(vfa_cp))
let yt_re = real(i(vfa_tune))
let yt_im = imag(i(vfa_tune))
let yb_re = real(-i(vfb_tune))
let yb_im = imag(-i(vfb_tune))
wrdata load_1.dat y_re y_im ya_re ya_im yt_re yt_im yb_re yb_im
echo "model_ac: vtune 0.35 V"

alter vtune dc = 0.45
ac dec 20 1e5 1e9
let y_re = real(-i(vtune))
let y_im = imag(-i(vtune))
let ya_re = real(-i(vfa_cp))
let ya_im = imag(-i(vfa_cp))
let yt_re = real(i(vfa_tune))
let yt_im = imag(i(vfa_tune))
let yb_re = real(-i(vfb_tune))
let yb_im = imag(-i(vfb_tune))
wrdata load_2.dat y_re y_im ya_re ya_im yt_re yt_im yb_re yb_im
echo "model_ac: vtune 0.45 V"

alter vtune dc = 0.55
ac dec 20 1e5 1e9
let y_re = real(-i(vtune))
let y_im = imag(-i(vtune))
let ya_re = real(-i(vfa_cp))
let ya_im = imag(-i(vfa_cp))
let yt_re = real(i(vfa_tune))
let yt_im = imag(i(vfa_tune))
let yb_re = real(-i(vfb_tune))
let yb_im = imag(-i(vfb_tune))
wrdata load_3.dat y_re y_im ya_re ya_im yt_re yt_im yb_re yb_im
echo "model_ac: vtune 0.55 V"

alter vtune dc = 0.65
ac dec 20 1e5 1e9
let y_re = real(-i(vtune))
let y_im = imag(-i(vtune))
let ya_re = real(-i(vfa_cp))
let ya_im = imag(-i(vfa_cp))
let yt_re = real(i(vfa_tune))
let yt_im = imag(i(vfa_tune))
let yb_re = real(-i(vfb_tune))
let yb_im = imag(-i(vfb_tune))
wrdata load_4.dat y_re y_im ya_re ya_im yt_re yt_im yb_re yb_im
echo "model_ac: vtune 0.65 V"

alter vtune dc = 0.75
ac dec 20 1e5 1e9
let y_re = real(-i(vtune))
let y_im = imag(-i(vtune))
let ya_re = real(-i(vfa_cp))
let ya_im = imag(-i(vfa_cp))
let yt_re = real(i(vfa_tune))
let yt_im = imag(i(vfa_tune))
let yb_re = real(-i(vfb_tune))
let yb_im = imag(-i(vfb_tune))
wrdata load_5.dat y_re y_im ya_re ya_im yt_re yt_im yb_re yb_im
echo "model_ac: vtune 0.75 V"

alter vtune dc = 0.80
ac dec 20 1e5 1e9
let y_re = real(-i(vtune))
let y_im = imag(-i(vtune))
let ya_re = real(-i(vfa_cp))
let ya_im = imag(-i(vfa_cp))
let yt_re = real(i(vfa_tune))
let yt_im = imag(i(vfa_tune))
let yb_re = real(-i(vfb_tune))
let yb_im = imag(-i(vfb_tune))
wrdata load_6.dat y_re y_im ya_re ya_im yt_re yt_im yb_re yb_im
echo "model_ac: vtune 0.80 V"

quit
.endc
.end
