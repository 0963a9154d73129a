dinlo_ea block testbench
* =============================================================================
* ea.sp                     Error amplifier block testbench
* =============================================================================

* The high-gain loop through lhold1 does not converge at every corner by
* iteration alone. A 1e15 ohm shunt on each node fixes it and moves gout by
* under 0.1 %, and the transient operating point it replaces is wrong here.
.option itl1=1000 rshunt=1e15

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vbb    vbb   0  {vdd}
vin1   vin1  0  {vdd}
vin2   vin2  0  {vdd}
vin3   vin3  0  {vdd}
venb1  enb1  0  0
venb2  enb2  0  0

* -----------------------------------------------------------------------------
* Bench-only bias, replaced by dinlo_bias at top level
* -----------------------------------------------------------------------------

irefp  pd    0    1u
irefn  vbb   nd   1u
xpd    pd    pd   vbb  vbb  sg13_hv_pmos  w=10u l=10u ng=1
xnd    nd    nd   0    0    sg13_hv_nmos  w=10u l=10u ng=1

xpm1   ibnm1 pd   vbb  vbb  sg13_hv_pmos  w=10u l=10u ng=1
xnm1   ibp1  nd   0    0    sg13_hv_nmos  w=10u l=10u ng=1
vibn1  ibnm1 ibn1 0
xpm2   ibn2  pd   vbb  vbb  sg13_hv_pmos  w=10u l=10u ng=1
xnm2   ibp2  nd   0    0    sg13_hv_nmos  w=10u l=10u ng=1
xpm3   ibn3  pd   vbb  vbb  sg13_hv_pmos  w=10u l=10u ng=1
xnm3   ibp3  nd   0    0    sg13_hv_nmos  w=10u l=10u ng=1

* -----------------------------------------------------------------------------
* DUT 1: DC loop through 1 GH, offset, current and slew
* -----------------------------------------------------------------------------

vref1  ref1  0    dc 0.6 pwl(0 0.6 2u 0.6 2.01u 1.0 14u 1.0 14.01u 0.2 26u 0.2)
rinp1  ref1  inp1 10k
rinn1  tap1  inn1 150k
etap1  tap1  0    hold1 0  0.5
lhold1 out1  hold1 1G
chold1 hold1 0    1
cload1 out1  0    3p
xea1   vin1 0 enb1 inp1 inn1 out1 ibn1 ibp1 dinlo_ea

* start Newton at the regulating point, so the loop never settles at a rail
.nodeset v(out1)=1.2 v(hold1)=1.2 v(tap1)=0.6 v(inn1)=0.6

* -----------------------------------------------------------------------------
* DUT 2: OUT forced, gm, output conductance and range
* -----------------------------------------------------------------------------

vref2  ref2  0    dc 0.6 ac 1
vtap2  tap2  0    dc 0.6 ac 0
rinp2  ref2  inp2 10k
rinn2  tap2  inn2 150k
vout2  out2  0    dc 1.2 ac 0
xea2   vin2 0 enb2 inp2 inn2 out2 ibn2 ibp2 dinlo_ea

* -----------------------------------------------------------------------------
* DUT 3: disabled
* -----------------------------------------------------------------------------

rinp3  ref2  inp3 10k
rinn3  tap2  inn3 150k
cload3 out3  0    3p
xea3   vin3 0 vin3 inp3 inn3 out3 ibn3 ibp3 dinlo_ea

.control
set num_threads=1

* operating point
op
let offset_mv = (v(inp1) - v(inn1)) * 1000
let vout_op_v = v(out1)
let ivin_ua = (-i(vin1) + i(vibn1)) * 1e6
let vout_off_mv = v(out3) * 1000
let ivin_off_ua = -i(vin3) * 1e6
let vmax = v(vin2) - 0.05
set vmax = "$&vmax"
print vout_op_v ivin_ua vout_off_mv ivin_off_ua

* Newton can settle the hold loop at a dead point with OUT near 2.6 V under
* some mismatch draws of the drawn EA, so the offset is printed only from a
* point that regulates.
if vout_op_v gt 1.1 and vout_op_v lt 1.3
  print offset_mv
else
  echo "OUT is outside its window, so the hold loop found no regulating point."
end

* gm from INP
ac lin 1 1k 1k
let gm_us = mag(i(vout2)) * 1e6
set gm_us = "$&gm_us"
print gm_us

* excess phase from INN through 150 kOhm
alter @vref2[acmag] = 0
alter @vtap2[acmag] = 1
ac lin 1 1k 1k
let phase = ph(i(vout2)) * 180 / pi
set phase_1k = "$&phase"
ac lin 1 150k 150k
let ea_lag_150k_deg = $phase_1k - ph(i(vout2)) * 180 / pi
print ea_lag_150k_deg

* output conductance at 0.1 Hz
alter @vtap2[acmag] = 0
alter @vout2[acmag] = 1
ac lin 1 0.1 0.1
let gout_ns = real(i(vout2)) * 1e9
let a0_db = 20 * log10($gm_us * 1e3 / abs(gout_ns))
print gout_ns a0_db

* slew into C_CTRL plus 3 pF
tran 10n 26u
meas tran slew_start_v find v(out1) at=1.9u
meas tran tup   trig v(out1) val=1.4 rise=1 targ v(out1) val=2.0 rise=1
meas tran tdown trig v(out1) val=2.0 fall=1 targ v(out1) val=1.4 fall=1
let slew_up_vus = 0.6 / tup / 1e6
let slew_down_vus = 0.6 / tdown / 1e6
print slew_up_vus slew_down_vus

* output range, gm from a 20 mV input difference at each OUT level
* DUT 1 is opened for the sweep, which therefore comes last. Its 1 GH loop
* fails Newton at some sweep steps (tt, 2.7 V, -40 C), and each fallback to
* a transient operating point then crawls through the hold time constant.
alter @etap1[gain] = 0
dc vout2 0.05 $vmax 0.025 vref2 0.59 0.61 0.02
let npts = length(i(vout2)) / 2
let ilo = i(vout2)[0, npts - 1]
let ihi = i(vout2)[npts, 2 * npts - 1]
let vo = v(out2)[0, npts - 1]
let gmo = abs(ihi - ilo) / 0.02
let k = 0
let knom = 0
while k < npts
  if vo[k] < 1.2
    let knom = k
  end
  let k = k + 1
end
let gref = gmo[knom]
let out_min_v = vo[0]
let k = knom
while k > 0
  if gmo[k] < 0.9 * gref
    let out_min_v = vo[k + 1]
    break
  end
  let k = k - 1
end
let out_max_v = vo[npts - 1]
let k = knom
while k < npts
  if gmo[k] < 0.9 * gref
    let out_max_v = vo[k - 1]
    break
  end
  let k = k + 1
end
print out_min_v out_max_v
.endc

.end
