dinlo droop-loop testbench
* =============================================================================
* droop_loop.sp             Fast loop with the droop path held engaged
* =============================================================================

.include fixture.spice
.include ../spice/dinlo.spice
.param vdd=3.3 code=16 iload=5m iengage=0 cservo=1p

* supplies and pins
vsup   SUP   0     {vdd}
rsup   SUP   VIN   0.2
vref   REFS  0     0.6
rref   REFS  VREF  10k
ven    ENS   0     {vdd}
ren    ENS   EN    1k
xtrim  VIN 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_pins code={code}

* regulator with the fast loop opened by a probe
xdut   VIN 0 VOUT VSENSE FB FB VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo_loops
xarr   VOUT ARR 0 array_grid
iload  ARR   0     {iload}

vpf    VSENSE VOUT  dc 0 ac 0
ipf    0      VSENSE dc 0 ac 0

* -----------------------------------------------------------------------------
* Droop path held engaged
* -----------------------------------------------------------------------------

* The path is held on by DC currents set from replicas of MD and MPD1. Each
* passes a low-pass of cservo. On the damped core Newton finds no engaged
* point, and 1 pF lets the servo settle within the 25 us transient fallback
* (design notes 3.17). Its poles, 1.6 kHz behind 100 MOhm and 160 kHz behind
* 1 MOhm, lie 40 times or more below the lowest crossing of the sweep.

* MCG current from a replica of MD
erpd   RPD   0     xdut.xcore.xfvf_pd 0 1
ersd   RSD   0     xdut.xcore.xfvf_sd 0 1
vmcg   RPD   RPDS  dc 0
xmdr   RPDS  RPD   RSD   0     sg13_hv_nmos w=2u l=0.45u

* QH fed until MCG carries iengage
* Newton failed at tt, 1 uA with a servo gain of 300, so the gain is 100 and
* MCG falls short of iengage by a hundredth of the QH feed.
iset   0     PQH   dc {iengage}
fqh    PQH   0     vmcg 1
rqh    PQH   0     100meg
cqh    PQH   0     {cservo}
gqh    VIN   xdut.xcore.xfvf_qh  PQH 0 {iengage > 0 ? 1u : 0}

* Y fed the pull-down current
* C_Z supplies this current in the droop tail. Here it keeps M2 at its
* current and X within 2 mV of its idle level.
ery    RY    0     xdut.xcore.y 0 1
vpd    RY    RYS   dc 0
xmpdr  RYS   RPD   0     0     sg13_hv_nmos w=10.6u l=0.6u ng=2
fy     0     PY    vpd {iengage > 0 ? 1 : 0}
ry     PY    0     1meg
cy     PY    0     {cservo}
gy     VIN   xdut.xcore.y  PY 0 1u

.include ac_start.spice

* -----------------------------------------------------------------------------
* Levels of the engaged path
* -----------------------------------------------------------------------------

.control
save v(vout) v(vsense) i(vpf)
let pd_v      = v(xdut.xcore.xfvf_pd)
let vsg_qh_v  = v(vin) - v(xdut.xcore.xfvf_qh)
let y_v       = v(xdut.xcore.y)
let iqh_ua    = 1e6*@gqh[gain]*v(pqh)
let imcg_ua   = 1e6*i(vmcg)
let ipd_ua    = 1e6*i(vpd)
print pd_v vsg_qh_v y_v iqh_ua imcg_ua ipd_ua

* A fallback point whose servo has not settled leaves MCG short of iengage,
* and below half of it the deck prints no figure.
let engaged = imcg_ua gt 0.5e6*@iset[dc]
let regulating = regulating and (engaged or @iset[dc] eq 0)
if not regulating
  echo "The droop path is not held engaged, so no figure is printed."
end
.endc

.include fast_margin.spice
.end
