grove-quadra loop starting point, pump side

.param band0=0 band1=0 band2=1 vpre=0.55

.include header.spice
.include netlist.spice
.include blocks/qvco_osc.spice
.include blocks/qpll_top.spice

* supplies at the corner
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* sequencer outputs as in the loop run
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vpreset preset 0 0
vgate_en gate_en 0 {vdd}
vcp_en cp_en 0 0
vref ref_pfd 0 0

* pump side, fb held low and vtune held at the preset
xbias iref vbt vdd vcc 0 bias
xpfd ref_pfd fb_low up upb dn dnb in_window vdd 0 pfd
xcp up upb dn dnb vcp cp_en preset trim0 trim1 iref cp_ready vdd 0 cp
cready cp_ready 0 2f
xlpf vcp vtune 0 lpf
xmon vtune vctrl_low vctrl_high vdd 0 vtune_mon
vfb fb_low 0 0
vhold vtune 0 {vpre}

.control
set num_threads=1
op
print all > start.txt
quit
.endc
.end
