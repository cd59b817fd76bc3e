grove-quadra core device noise through the cycle

* thermal rise of the core devices (set by noise_budget.py)
.param t_core=10

.include header.spice
.include netlist.spice

* One core device held at one bias point of the cycle. The base takes its DC through a 1 H choke,
* so at the noise frequencies it sees only its own base network: the stopper, then the coupling
* capacitor to the opposite tank and the bias feed. The feed's far end sits at the base voltage,
* so no DC current flows in the network.
vcol coll_drive 0 2.5 ac 1
vmeas coll_drive coll 0
hout out 0 vmeas 1
xq coll base emit 0 npn13G2 Nx=2 ; as the core device
vemit emit 0 1.0
vbase base_drive 0 1.8
lchoke base_drive base 1
xrstop base couple 0 rppd w=0.5u l=1.6u ; as the core's base stopper
xccouple couple opposite cap_cmim w=8u l=8u ; as the core's coupling capacitor
vopposite opposite 0 2.5
xrfeed couple feed 0 rppd w=0.5u l=16u ; as the core's bias feed
vfeed feed 0 1.8

* Hold the device at the cycle's mean temperature, since a DC point at the peak current would
* heat it far above the running device.
vtherm xq.t 0 {t_core}

.control
set num_threads=1
compose vc_phase values 2.5
compose vb_phase values 1.8
compose ve_phase values 1.0
set phases = ( 0 )
foreach k $phases
  let vc = const.vc_phase[$k]
  let vb = const.vb_phase[$k]
  let ve = const.ve_phase[$k]
  alter vcol dc = $&vc
  alter vbase dc = $&vb
  alter vfeed dc = $&vb
  alter vemit dc = $&ve
  op
  let ic = i(vmeas)
  echo core_bias phase=$k ic=$&ic
  setplot const
  noise v(out) vcol dec 2 1e4 1e10
  setplot previous
  let points = length(frequency)
  let m = 0
  while m < points
    let f = frequency[m]
    let s = onoise_spectrum[m]
    echo core_noise phase=$k f=$&f s=$&s
    let m = m + 1
  end
  setplot const
end
quit
.endc
.end
