Feedback divider chain from 10 GHz to fb

.param fin=10g amp=0.125
.include $ROOT/blocks/cml_div2.spice
.include $ROOT/blocks/cml_div2_5g.spice
.include $ROOT/blocks/cml_div2_dummy.spice
.include $ROOT/blocks/cml2cmos.spice
.include $ROOT/blocks/tspc_div8.spice

* supplies, measured apart from the bench reference
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvref vccref 0 {vcc}

* bench tail bias: 250 uA into a diode-connected unit cell, with a follower to carry the base currents
iref vccref ref_c 250u
xq_ref ref_c vbt ref_e 0 npn13G2 Nx=1
xr_ref ref_e 0 0 rppd w=1u l=3.5u
xq_helper vccref ref_c vbt 0 npn13G2 Nx=1
xr_helper vbt 0 0 rppd w=0.5u l=20u
cw_vbt vbt 0 50f

* I and Q pre-buffer stand-ins at their smallest swing, 50 ohm a side at 1.6 V common mode
vsrc_ip src_ip 0 sin(1.6 {amp} {fin} 0 0 0)
vsrc_in src_in 0 sin(1.6 {amp} {fin} 0 0 180)
vsrc_qp src_qp 0 sin(1.6 {amp} {fin} 0 0 -90)
vsrc_qn src_qn 0 sin(1.6 {amp} {fin} 0 0 90)
rsrc_ip src_ip cki_p 50
rsrc_in src_in cki_n 50
rsrc_qp src_qp ckq_p 50
rsrc_qn src_qn ckq_n 50

* divider chain as placed in the PLL
xdiv1 cki_p cki_n d1i_p d1i_n d1q_p d1q_n vbt vcc 0 cml_div2
xdummy ckq_p ckq_n vbt vcc 0 cml_div2_dummy
xdiv2 d1i_p d1i_n d2i_p d2i_n d2q_p d2q_n vbt vcc 0 cml_div2_5g
xc2c d2i_p d2i_n ck25 vbt vdd vcc 0 cml2cmos
xtspc ck25 fb vdd 0 tspc_div8

* PFD inputs on fb: two flop clocks and the lock-sampler delay cell
xpfd_ref pfd_q1 pfd_qn1 fb vdd vdd vdd 0 sg13g2_dfrbp_1
xpfd_fb pfd_q2 pfd_qn2 fb vdd vdd vdd 0 sg13g2_dfrbp_1
xlock_delay fb_delayed fb vdd 0 sg13g2_dlygate4sd3_1

* wire estimates between blocks
cw_cki_p cki_p 0 15f
cw_cki_n cki_n 0 15f
cw_ckq_p ckq_p 0 15f
cw_ckq_n ckq_n 0 15f
cw_d1_p d1i_p 0 8f
cw_d1_n d1i_n 0 8f
cw_d2_p d2i_p 0 8f
cw_d2_n d2i_n 0 8f
cw_ck25 ck25 0 5f
cw_fb fb 0 10f

.options method=trap
.control
set num_threads=1
set all_ok = 1

* run the chain at the centre and both band edges
foreach freq 10e9 8.5e9 11.5e9
  alterparam fin = $freq
  reset
  let fin = $freq
  let tstep = 1/(50*fin)
  let tstop = 2e-9 + 4.6*32/fin
  echo "divider: $freq Hz input, stop at $&tstop s"
  tran $&tstep $&tstop 0 $&tstep

  * zero the edge times first, so that a missed edge fails the count
  let tfb2 = 0
  let tfb4 = 0
  let td1a = 0
  let td1b = 0
  let td2a = 0
  let td2b = 0

  * count input periods between fb edges two and four
  meas tran tfb2 when v(fb)=0.6 rise=2
  meas tran tfb4 when v(fb)=0.6 rise=4
  let fb_count = (tfb4-tfb2)*fin/2
  let fb_ok = abs(fb_count-32) < 0.1

  * check each CML stage on its own
  meas tran td1a when v(d1i_p)=v(d1i_n) rise=10
  meas tran td1b when v(d1i_p)=v(d1i_n) rise=20
  meas tran td2a when v(d2i_p)=v(d2i_n) rise=5
  meas tran td2b when v(d2i_p)=v(d2i_n) rise=10
  let stage1_ratio = (td1b-td1a)*fin/10
  let stage2_ratio = (td2b-td2a)*fin/5
  echo "divider: fb/32 count $&fb_count, stage 1 ratio $&stage1_ratio, stage 2 ratio $&stage2_ratio"
  if fb_ok = 0
    set all_ok = 0
  end
  if abs(stage1_ratio-2) > 0.05
    set all_ok = 0
  end
  if abs(stage2_ratio-4) > 0.1
    set all_ok = 0
  end

  * keep the centre run's figures
  if fin = 10e9
    meas tran tfb_first when v(fb)=0.6 rise=1
    meas tran vdd_level avg v(vdd) from=tfb2 to=tfb4
    let fb_low = 0.1*vdd_level
    let fb_high = 0.9*vdd_level
    meas tran fb_rise trig v(fb) val=$&fb_low rise=2 targ v(fb) val=$&fb_high rise=2
    meas tran ivcc avg i(vvcc) from=tfb2 to=tfb4
    meas tran ivdd avg i(vvdd) from=tfb2 to=tfb4
    meas tran d1_min min v(d1i_p) from=tfb2 to=tfb4
    meas tran d1_max max v(d1i_p) from=tfb2 to=tfb4
    meas tran d2_min min v(d2i_p) from=tfb2 to=tfb4
    meas tran d2_max max v(d2i_p) from=tfb2 to=tfb4
    let div_supply_ma_vcc = -ivcc*1e3
    set div_supply_ma_vcc = $&div_supply_ma_vcc
    let div_supply_ma_vdd = -ivdd*1e3
    set div_supply_ma_vdd = $&div_supply_ma_vdd
    let fb_rise_ps = fb_rise*1e12
    set fb_rise_ps = $&fb_rise_ps
    let first_fb_edge_ns = tfb_first*1e9
    set first_fb_edge_ns = $&first_fb_edge_ns
    let d1_swing_mv = (d1_max-d1_min)*1e3
    set d1_swing_mv = $&d1_swing_mv
    let d1_cm_v = (d1_max+d1_min)/2
    set d1_cm_v = $&d1_cm_v
    let d2_swing_mv = (d2_max-d2_min)*1e3
    set d2_swing_mv = $&d2_swing_mv
    let d2_cm_v = (d2_max+d2_min)/2
    set d2_cm_v = $&d2_cm_v
  end
end

* report
echo "div_ok = $all_ok"
echo "div_supply_ma_vcc = $div_supply_ma_vcc"
echo "div_supply_ma_vdd = $div_supply_ma_vdd"
echo "fb_rise_ps = $fb_rise_ps"
echo "first_fb_edge_ns = $first_fb_edge_ns"
echo "d1_swing_mv = $d1_swing_mv"
echo "d1_cm_v = $d1_cm_v"
echo "d2_swing_mv = $d2_swing_mv"
echo "d2_cm_v = $d2_cm_v"
rusage time
.endc
.end
