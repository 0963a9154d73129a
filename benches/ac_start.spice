* =============================================================================
* ac_start.spice            Operating point and regulation gate, AC benches
* =============================================================================

* The deck instantiates dinlo_loops as xdut, with VIN and VOUT at its top
* level, and includes this file after the instance.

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

* Each operating point is found by Newton with gmin and source stepping from
* the node sets, which converged at every point of the rows and in every
* mismatch sample run. Only where it fails does a 25 us transient follow. That transient steps the
* voltage sources but scales the DC current sources by (1 - cos(pi t/ramp))/2
* with no stop, so the load is whole only at an odd multiple of the ramp, and
* the run ends as the ramp does.
optran 0 1 1 10n 25u 25u
op

* -----------------------------------------------------------------------------
* Regulation gate
* -----------------------------------------------------------------------------

* A transient fallback can also end at a dead point, so the deck runs its AC
* analyses only if every level lies where the regulator sits when it
* regulates. The windows hold the tt, slow and fast loop runs at 2.7 V and
* 3.6 V, -40 C and 105 C, 10 uA and 5 mA, with 45 mV or more to spare.
let vout_op_v  = v(vout)
let vctrl_op_v = v(xdut.vctrl)
let x_op_v     = v(xdut.xcore.x)
let vsg_pass_v = v(vin) - v(xdut.xcore.y)
let ibn_op_v   = v(xdut.ibn_fvf)
print vout_op_v vctrl_op_v x_op_v vsg_pass_v ibn_op_v

* Untrimmed parts sit up to 21 mV off at code 16; 45 mV is the trim reach.
let regulating = abs(vout_op_v - 1.2) lt 0.045
let regulating = regulating and vctrl_op_v gt 1.15 and vctrl_op_v lt 1.27
let regulating = regulating and x_op_v     gt 0.24 and x_op_v     lt 0.48
let regulating = regulating and vsg_pass_v gt 0.35 and vsg_pass_v lt 1.30
let regulating = regulating and ibn_op_v   gt 0.45 and ibn_op_v   lt 0.85
if not regulating
  echo "Operating point does not regulate, so no figure is printed."
end
.endc
