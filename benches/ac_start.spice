* =============================================================================
* ac_start.spice            Operating point and regulation gate, AC benches
* =============================================================================

* The deck instantiates dinlo_loops as xdut with VIN, VOUT and VSENSE at its
* top level, and includes this file after the instance.

* -----------------------------------------------------------------------------
* Start near the regulating solution
* -----------------------------------------------------------------------------

* The bias start-up and the integrating EA also admit dead DC solutions.
.nodeset v(vout)=1.2
.nodeset v(xdut.vctrl)=1.2 v(xdut.xcore.vg)=0.55 v(xdut.xcore.x)=0.37
.nodeset v(xdut.xcore.y)={vdd-1.0}
.nodeset v(xdut.xbias.pg)={vdd-1.17} v(xdut.xbias.ng)=1.0
.nodeset v(xdut.ibp_ea)={vdd-1.0} v(xdut.ibp_fvf)={vdd-0.75}
.nodeset v(xdut.ibn_ea)=1.0 v(xdut.ibn_sh)=0.67 v(xdut.ibn_fvf)=0.68

.control
set num_threads=1

* Where Newton fails, the operating point comes from a 60 us transient with
* the supplies ramped over 20 us, which is the regulator's own power-up.
optran 0 0 0 10n 60u 20u
op

* -----------------------------------------------------------------------------
* Regulation gate
* -----------------------------------------------------------------------------

let vout_op_v  = v(vout)
let vctrl_op_v = v(xdut.vctrl)
let vg_op_v    = v(xdut.xcore.vg)
let x_op_v     = v(xdut.xcore.x)
let vsg_pass_v = v(vin) - v(xdut.xcore.y)
let ibn_op_v   = v(xdut.ibn_fvf)
print vout_op_v vctrl_op_v vg_op_v x_op_v vsg_pass_v ibn_op_v
.endc
