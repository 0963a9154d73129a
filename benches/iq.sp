dinlo quiescent current testbench
* =============================================================================
* iq.sp                     Shutdown and quiescent supply current, no load
* =============================================================================

.include fixture.spice
.include ../spice/dinlo.spice
.param vdd=3.3 code=16

* supplies and pins, EN low for the first 30 us
vsup   SUP   0     {vdd}
rsup   SUP   VIN   0.2
vref   REFS  0     0.6
rref   REFS  VREF  10k
ven    ENS   0     pwl(0 0 30u 0 30.01u {vdd})
ren    ENS   EN    1k
xtrim  VIN 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_pins code={code}

* regulator and array with no load
xdut   VIN 0 VOUT VOUT VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo
xarr   VOUT ARR 0 array_grid
rload  ARR   0     1e9

.control
set num_threads=1
save v(vout) i(vsup)
tran 20n 80u 0 20n

* shutdown, EN low for 22 us to 29 us
meas tran ioff   avg i(vsup) from=22u to=29u
meas tran voff   avg v(vout) from=22u to=29u

* enabled, 40 us after the EN edge
meas tran isup   avg i(vsup) from=70u to=80u
meas tran vout_v avg v(vout) from=70u to=80u

let ioff_na = -1e9*ioff
let voff_mv = 1e3*voff
let iq_ua = -1e6*isup
print ioff_na voff_mv iq_ua vout_v
.endc
.end
