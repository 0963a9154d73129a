dinlo quiescent current testbench
* =============================================================================
* iq.sp                     Supply current with no load
* =============================================================================

.include fixture.spice
.include ../spice/dinlo.spice
.param vdd=3.3 code=16

* supplies and pins
vsup   SUP   0     {vdd}
rsup   SUP   VIN   0.2
vref   REFS  0     0.6
rref   REFS  VREF  10k
ven    ENS   0     pwl(0 0 1u 0 1.01u {vdd})
ren    ENS   EN    1k
xtrim  VIN 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_pins code={code}

* regulator and array with no load
xdut   VIN 0 VOUT VOUT VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo
xarr   VOUT ARR 0 array_grid
rload  ARR   0     1e9

.control
save v(vout) i(vsup)
tran 20n 50u 0 20n
meas tran isup avg i(vsup) from=40u to=50u
meas tran ioff avg i(vsup) from=0.5u to=0.9u
meas tran vout_v avg v(vout) from=40u to=50u
let iq_ua = -1e6*isup
let ioff_na = -1e9*ioff
print iq_ua ioff_na
.endc
.end
