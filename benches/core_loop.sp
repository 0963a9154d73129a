dinlo_core fast-loop testbench
* =============================================================================
* core_loop.sp              Fast-loop margin of the core alone
* =============================================================================

.include fixture.spice
.include ../spice/dinlo_core.spice
.param vdd=3.3 iload=5m

* -----------------------------------------------------------------------------
* Supply and enable
* -----------------------------------------------------------------------------

vsup   SUP   0     {vdd}
rsup   SUP   VIN   0.2
ven    ENS   0     {vdd}
ren    ENS   EN    1k

* -----------------------------------------------------------------------------
* Bias pins
* -----------------------------------------------------------------------------

* The bias block's output currents, from its own cascoded mirrors with the
* pins held at their levels in the core, averaged over 2.7 V and 3.6 V
* (VIN moves them by under 0.8 %). They move by 40 % over process and
* temperature, which sets the FVF's gm, so the bench picks the row of the
* table from the kit's corner parameters and interpolates in temperature. A
* model set that matches none of the three corners gets no bias, so the core
* stays dead and no margin is printed.
.param typical = {abs(rsh_rppd - 260) < 0.5 && abs(sg13g2_hv_nmos_mueo - 1.0780) < 1e-3}
.param slow    = {abs(rsh_rppd - 286) < 0.5 && abs(sg13g2_hv_nmos_mueo - 1.1670) < 1e-3}
.param fast    = {abs(rsh_rppd - 234) < 0.5 && abs(sg13g2_hv_nmos_mueo - 0.9662) < 1e-3}

* sourced pins, IBN_SH and IBN_FVF  tt         ss         ff
.param isrc_cold = {typical ? 0.8384u : slow ? 0.7404u : fast ? 0.9630u : 0}  $ -40 C
.param isrc_room = {typical ? 0.9965u : slow ? 0.8764u : fast ? 1.1501u : 0}  $  27 C
.param isrc_hot  = {typical ? 1.2452u : slow ? 1.0902u : fast ? 1.4439u : 0}  $ 105 C
* sunk pin, IBP_FVF                 tt         ss         ff
.param isnk_cold = {typical ? 0.8421u : slow ? 0.7437u : fast ? 0.9673u : 0}  $ -40 C
.param isnk_room = {typical ? 1.0006u : slow ? 0.8800u : fast ? 1.1547u : 0}  $  27 C
.param isnk_hot  = {typical ? 1.2494u : slow ? 1.0939u : fast ? 1.4487u : 0}  $ 105 C

* Sourced pins return to VIN and the sunk pin to VSS, as the mirrors do.
* Each current rises with VIN near 1.5 V, as the bias block's does at
* power-up, because a full current forced into an unpowered core stopped
* the power-up with a time step too small.
bibsh  VIN     IBN_SH  i = pwl(temper, -40, {isrc_cold}, 27, {isrc_room}, 105, {isrc_hot})
+      * (1 + tanh(10*(v(vin) - 1.5)))/2
bibnf  VIN     IBN_FVF i = pwl(temper, -40, {isrc_cold}, 27, {isrc_room}, 105, {isrc_hot})
+      * (1 + tanh(10*(v(vin) - 1.5)))/2
bibpf  IBP_FVF 0       i = pwl(temper, -40, {isnk_cold}, 27, {isnk_room}, 105, {isnk_hot})
+      * (1 + tanh(10*(v(vin) - 1.5)))/2

* -----------------------------------------------------------------------------
* Core, fast-loop probe and array
* -----------------------------------------------------------------------------

xdut   VIN 0 VOUT VSENSE VCTRL EN IBN_SH IBN_FVF IBP_FVF dinlo_core

* Series voltage source from the driving side to the sensing side, and a
* current source into the sensing side.
vpf    VSENSE VOUT   dc 0 ac 0
ipf    0      VSENSE dc 0 ac 0

xarr   VOUT ARR 0 array_grid
iload  ARR   0     {iload}
rdiv   VOUT  0     600k                                 $ divider string, 2 uA
xwout  VOUT  0     cparasitic c=200f
xwctrl VCTRL 0     cparasitic c=40f
xwbsh  IBN_SH  0   cparasitic c=15f
xwbnf  IBN_FVF 0   cparasitic c=15f
xwbpf  IBP_FVF 0   cparasitic c=15f

* -----------------------------------------------------------------------------
* VCTRL hold
* -----------------------------------------------------------------------------

* Alone, the core has no EA to absorb the I_LS imbalance, and a few nA into
* the EA's output resistance would move VCTRL by volts. A servo of 10 uS
* into C_CTRL holds VOUT at 1.200 V in place of the EA. It stays on at AC,
* where its crossover near 80 kHz lies two decades below the fast loop's, as
* the EA's own does. Its current is limited to 0.5 uA, because a larger
* servo stopped the power-up with a time step too small at some corners.
bservo 0     VCTRL i = 0.5u*tanh(20*(1.2 - v(vout)))

* What the EA leaves on VCTRL at AC: C_CTRL and its output resistance, 1/gout
* of ea_block at tt (0.57 nS, and 0.56 nS to 0.60 nS over the corners).
xcctrl1 VCTRL 0    cap_cmim w=57.7u l=57.7u
xcctrl2 VCTRL 0    cap_cmim w=57.7u l=57.7u
xcctrl3 VCTRL 0    cap_cmim w=57.7u l=57.7u
xcctrl4 VCTRL 0    cap_cmim w=57.7u l=57.7u
rout   VCTRL 0     1.76G

.control
set num_threads=1

* Gmin and source stepping come first. The 60 us power-up with the current
* sources ramped over 20 us stopped with a time step too small at slow and
* -40 C, both loads and both supplies, once the droop detector's filter
* nodes were added. Where stepping fails, that power-up still follows.
optran 0 1 1 10n 60u 20u
op

* -----------------------------------------------------------------------------
* Regulation and compliance gate
* -----------------------------------------------------------------------------

* Each bias pin must lie where the bias block's mirror stays within 1 % of
* its current (sourced pins up to VIN - 0.53 V, sunk pin down to 0.53 V at
* the worst corner).
let vout_op_v  = v(vout)
let vctrl_op_v = v(vctrl)
let x_op_v     = v(xdut.x)
let ibn_sh_v   = v(ibn_sh)
let ibn_fvf_v  = v(ibn_fvf)
let ibp_fvf_v  = v(ibp_fvf)
print vout_op_v vctrl_op_v x_op_v ibn_sh_v ibn_fvf_v ibp_fvf_v

let regulating = abs(vout_op_v - 1.2) lt 0.02
let regulating = regulating and vctrl_op_v gt 1.15 and vctrl_op_v lt 1.27
let regulating = regulating and ibn_sh_v  gt 0.3 and ibn_sh_v  lt (v(vin) - 0.6)
let regulating = regulating and ibn_fvf_v gt 0.3 and ibn_fvf_v lt (v(vin) - 0.6)
let regulating = regulating and ibp_fvf_v gt 0.6 and ibp_fvf_v lt (v(vin) - 0.3)
if not regulating
  echo "Operating point does not regulate, so no figure is printed."
end

* -----------------------------------------------------------------------------
* Fast loop, voltage then current injection
* -----------------------------------------------------------------------------

* The continuous phase may start a turn away, so it is folded into
* (-360, 0] before the margin is taken.
if regulating
  save v(vout) v(vsense) i(vpf)
  alter vpf acmag=1
  ac dec 40 10k 1g
  let tv = -v(vout)/v(vsense)
  alter vpf acmag=0
  alter ipf acmag=1
  ac dec 40 10k 1g
  let ti = i(vpf)/(1 - i(vpf))
  let tfast = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let gfast = db(tfast)
  let pfast = 180/pi*cph(tfast)
  meas ac fc_fast when gfast=0 fall=last
  meas ac ph_fast find pfast at=fc_fast
  let pm_fast_deg = 180 + ph_fast - 360*ceil(ph_fast/360)
  let fc_fast_mhz = fc_fast/1e6
  print pm_fast_deg fc_fast_mhz
end
.endc
.end
