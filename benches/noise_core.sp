grove-quadra core device noise through the cycle

* thermal rise of the core devices and the base bias (set by noise_budget.py)
.param t_core=10 v_vbb=1.8

.include header.spice
.include netlist.spice

* One core pair as it stands in the oscillator, each device held at one bias point of the cycle,
* the partner half a cycle on. The bases take their DC through 1 H chokes, so at the noise
* frequencies each sees its own network of stopper, coupling capacitor and feed to vbb. The
* positive device's collector current is read.
vcol coll_drive 0 2.5 ac 1
vmeas coll_drive coll_p 0
hout out 0 vmeas 1
vcoln coll_n 0 2.5
vtank_p tank_p 0 2.5
vtank_n tank_n 0 2.5
vemit_p emit_p 0 1.0
vemit_n emit_n 0 1.0
vvbb vbb 0 {v_vbb}
xpair coll_p coll_n tank_p tank_n emit_p emit_n vbb 0 qvco_pair
vbase_p base_p 0 1.8
lchoke_p base_p xpair.b_p 1
vbase_n base_n 0 1.8
lchoke_n base_n xpair.b_n 1

* Hold the devices at the cycle's mean temperature, since a DC point at the peak current would
* heat them far above the running devices.
vtherm_p xpair.xqp.t 0 {t_core}
vtherm_n xpair.xqn.t 0 {t_core}

.control
set num_threads=1
compose vc_phase values 2.5
compose vb_phase values 1.8
compose ve_phase values 1.0
compose vcn_phase values 2.5
compose vbn_phase values 1.8
compose ven_phase values 1.0
set phases = ( 0 )
foreach k $phases
  let vc = const.vc_phase[$k]
  let vb = const.vb_phase[$k]
  let ve = const.ve_phase[$k]
  let vcn = const.vcn_phase[$k]
  let vbn = const.vbn_phase[$k]
  let ven = const.ven_phase[$k]
  alter vcol dc = $&vc
  alter vtank_p dc = $&vc
  alter vbase_p dc = $&vb
  alter vemit_p dc = $&ve
  alter vcoln dc = $&vcn
  alter vtank_n dc = $&vcn
  alter vbase_n dc = $&vbn
  alter vemit_n dc = $&ven
  op
  let ic = i(vmeas)
  echo core_bias phase=$k ic=$&ic
  setplot const
  noise v(out) vcol lin 2 1e10 1.001e10
  setplot previous
  let s = onoise_spectrum[0]
  echo core_noise phase=$k f=1e10 s=$&s
  setplot const
end
quit
.endc
.end
