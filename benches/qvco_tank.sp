QVCO tank bench: parallel resistance and loader shares at bands 0, 4 and 7

.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/qvco.spice
.include $ROOT/blocks/qvco_tail.spice
.include $ROOT/blocks/amp_det.spice
.include $ROOT/blocks/qvco_bank.spice
.include $ROOT/blocks/xfmr.spice
.include $ROOT/blocks/prebuf.spice
.include $ROOT/blocks/cml_div2.spice
.include $ROOT/blocks/cml_div2_dummy.spice
.include $ROOT/blocks/seq_flop.spice
.include $ROOT/blocks/out_gate.spice

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* bias block, with a diode in place of the pump's reference input
xbias iref vbt vdd vcc 0 bias
xm_iref iref iref vdd vdd sg13_lv_pmos w=4u l=1u
cw_vbt vbt 0 50f

* tail on at code 4
vtail_en tail_en 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
xtail tail tail_en code0 code1 code2 vbt vdd vcc 0 qvco_tail

* band bits and vtune, altered between runs
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vtune vtune 0 0.55

* Pairs with their collectors on vcc, so the tanks see the pairs' loading without their gain. The
* Q pair's base couplings float, and the collector sources carry the current that the coupling
* phase is read from.
vcip vcc cip 0
vcin vcc cin 0
vcqp vcc cqp 0
vcqn vcc cqn 0
xpi cip cin bti_p bti_n ei_p ei_n vbb 0 qvco_pair
xpq cqp cqn fq_p fq_n eq_p eq_n vbb 0 qvco_pair
rfq_p fq_p vcc 1g
rfq_n fq_n vcc 1g
xbb vbb vcc 0 qvco_base

* I tank, each loader on its own link of 1 fH, which a run opens by raising it to 1 mH (over 40 MOhm
* at 7 GHz). The links stay shorts at DC, so every loader keeps its operating point while it is open.
xti ti_p ti_n vcc sti_p sti_n tail xfmr
xtq tq_p tq_n vcc ei_n ei_p tail xfmr
ll_base_p ti_p bti_p 1f
ll_base_n ti_n bti_n 1f
ll_sec_p sti_p eq_p 1f
ll_sec_n sti_n eq_n 1f
xsti vsi_p vsi_n b0 b1 b2 vdd 0 qvco_steps
ll_steps_p ti_p vsi_p 1f
ll_steps_n ti_n vsi_n 1f
xvai vvi_p vvi_n vtune vdd 0 qvco_varactors
ll_var_p ti_p vvi_p 1f
ll_var_n ti_n vvi_n 1f
xpbi pbi_p pbi_n cki_p cki_n vbt vcc 0 prebuf
ll_buf_p ti_p pbi_p 1f
ll_buf_n ti_n pbi_n 1f
xdet dti_p dti_n tq_p tq_n amp_low amp_high vbt vdd vcc 0 amp_det
ll_det_p ti_p dti_p 1f
ll_det_n ti_n dti_n 1f
cw_ti_p ti_p 0 10f
cw_ti_n ti_n 0 10f

* Q tank, whole
xbq tq_p tq_n vtune b0 b1 b2 vdd 0 qvco_bank
xpbq tq_p tq_n ckq_p ckq_n vbt vcc 0 prebuf
cw_tq_p tq_p 0 10f
cw_tq_n tq_n 0 10f

* pre-buffer loads
xdiv cki_p cki_n div_ip div_in div_qp div_qn vbt vcc 0 cml_div2
xflop cki_p cki_n ckq_p ckq_n flop_out vbt vdd vcc 0 seq_flop
xgate_i cki_p cki_n vdd gi_p gi_n vbt vdd vcc 0 out_gate
xdummy ckq_p ckq_n vbt vcc 0 cml_div2_dummy
xgate_q ckq_p ckq_n vdd gq_p gq_n vbt vdd vcc 0 out_gate
cw_cki_p cki_p 0 15f
cw_cki_n cki_n 0 15f
cw_ckq_p ckq_p 0 15f
cw_ckq_n ckq_n 0 15f

* differential test current into the I tank
itest ti_n ti_p dc 0 ac 1

* The operating point fails at ff_cold at the default gmin of 1e-12 S, so gmin is 1e-10 S (10 GOhm
* across each junction). Newton reaches the running bandgap from zero at tt but only from the levels
* of a supply ramp at ss_hot and ff_cold, and from those levels it fails at tt, so the bandgap's
* nodes start at zero at the typical supply. The bench stops if the bandgap is off.
.options klu gmin=1e-10
.nodeset v(vbt)={vdd-0.14} v(xbias.cas_b)={0.6*vcc} v(xbias.tr_pd)={vcc-0.9} v(xbias.c_ref)={vcc-0.62}
.param bandgap_start={abs(vdd - 1.2) > 0.01 ? 1 : 0}
.nodeset v(xbias.bg)={1.07*bandgap_start} v(xbias.bge)={0.38*bandgap_start} v(xbias.bgc)={0.32*bandgap_start}
.nodeset v(xbias.bg_tap)={0.3*bandgap_start} v(xbias.bga)={(vcc-0.87)*bandgap_start}
.nodeset v(xbias.bgb)={(vcc-0.67)*bandgap_start} v(xbias.et_out)={0.69*bandgap_start}
.nodeset v(xbias.tr_s)={0.3*bandgap_start} v(xbias.tr_d)={0.67*bandgap_start}
.control
set num_threads=1
echo qvco_tank: operating point
op
let tail_ma = (i(vcip) + i(vcin) + i(vcqp) + i(vcqn)) * 1000
echo qvco_tank: tail node at $&v(tail) V, base bias at $&v(vbb) V
echo tank_tail_ma = $&tail_ma
echo qvco_tank: bandgap at $&v(xbias.bg) V
if v(xbias.bg) < 1
  echo qvco_tank_failed: the bandgap is off in the operating point
  quit 1
end
let supply = v(vdd)
set supply = "$&supply"

foreach band 0 4 7
  let band = $band
  let level0 = (band - 2*floor(band/2)) * $supply
  let level1 = (floor(band/2) - 2*floor(band/4)) * $supply
  let level2 = floor(band/4) * $supply
  alter @vb0[dc] = $&level0
  alter @vb1[dc] = $&level1
  alter @vb2[dc] = $&level2

  * Find the zero of the susceptance with every loader on.
  echo qvco_tank: band $band, every loader on
  destroy all
  let points = 0
  ac lin 801 7g 15g
  let points = length(frequency)
  if points < 1
    echo qvco_tank_failed band $band: the ac run found no operating point
    quit 1
  end
  let zdiff = v(ti_p) - v(ti_n)
  let yreal = real(1/zdiff)
  let yimag = imag(1/zdiff)
  let phase_own = ph((i(vcip) - i(vcin)) / zdiff)
  let phase_couple = ph((i(vcqp) - i(vcqn)) / zdiff)
  let freq = real(frequency)
  let count = length(freq)
  let point = 1
  let found = -1
  while point < count
    if found < 0
      if yimag[point - 1] < 0
        if yimag[point] >= 0
          let found = point
        end
      end
    end
    let point = point + 1
  end
  if found < 0
    echo qvco_tank_failed band $band: the susceptance does not cross zero
    quit 1
  end
  let share = yimag[found - 1] / (yimag[found - 1] - yimag[found])
  let f0 = freq[found - 1] + share*(freq[found] - freq[found - 1])
  let gtotal = yreal[found - 1] + share*(yreal[found] - yreal[found - 1])
  let rtank = 1 / gtotal
  let f0_ghz = f0 / 1e9
  echo tank_f0_b{$band}_ghz = $&f0_ghz
  echo tank_r_b{$band}_ohm = $&rtank

  * Fold the coupling's phase against the pair's own drive into plus or minus 90 degrees.
  let phase = (phase_couple[found] - phase_own[found]) * 180 / pi
  let phase = phase - 180*floor(phase/180 + 0.5)
  echo coupling_phase_b{$band}_deg = $&phase
  let fstop = f0 * 1.0001
  set fstart = "$&f0"
  set fstop = "$&fstop"
  set gtotal = "$&gtotal"
  set gsum = 0

  * Open one loader at a time and read what it took at the same frequency.
  foreach loader var steps sec base buf det
    alter ll_{$loader}_p = 1m
    alter ll_{$loader}_n = 1m
    destroy all
    let points = 0
    ac lin 2 $fstart $fstop
    let points = length(frequency)
    if points < 1
      echo qvco_tank_failed band $band: the ac run found no operating point
      quit 1
    end
    let zrest = v(ti_p) - v(ti_n)
    let grest = real(1/zrest)
    let part = ($gtotal - mean(grest)) / $gtotal * 100
    let gsum = $gsum + $gtotal - mean(grest)
    set gsum = "$&gsum"
    echo tank_share_{$loader}_b{$band}_pct = $&part
    alter ll_{$loader}_p = 1f
    alter ll_{$loader}_n = 1f
  end

  * Read the coil and wires with every loader open.
  foreach loader var steps sec base buf det
    alter ll_{$loader}_p = 1m
    alter ll_{$loader}_n = 1m
  end
  destroy all
  let points = 0
  ac lin 2 $fstart $fstop
  let points = length(frequency)
  if points < 1
    echo qvco_tank_failed band $band: the ac run found no operating point
    quit 1
  end
  let zrest = v(ti_p) - v(ti_n)
  let grest = real(1/zrest)
  let part = mean(grest) / $gtotal * 100
  let rcoil = 1 / mean(grest)
  let closure = (mean(grest) + $gsum) / $gtotal * 100
  echo tank_share_coil_b{$band}_pct = $&part
  echo tank_r_coil_b{$band}_ohm = $&rcoil
  echo tank_share_sum_b{$band}_pct = $&closure
  foreach loader var steps sec base buf det
    alter ll_{$loader}_p = 1f
    alter ll_{$loader}_n = 1f
  end
end
rusage time
.endc
.end
