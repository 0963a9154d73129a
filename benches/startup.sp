dinlo start-up testbench
* =============================================================================
* startup.sp                Enable to regulation, no load and full load
* =============================================================================

.include fixture.spice
.include ../spice/dinlo.spice
.param vdd=3.3 code=16 rload=1e9

* supplies and pins
vsup   SUP   0     {vdd}
rsup   SUP   VIN   0.2
vref   REFS  0     0.6
rref   REFS  VREF  10k
ven    ENS   0     pwl(0 0 2u 0 2.01u {vdd})
ren    ENS   EN    1k
xtrim  VIN 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_pins code={code}

* regulator and array, full load as 240 Ohm so VOUT never goes below ground
xdut   VIN 0 VOUT VOUT VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo
xarr   VOUT ARR 0 array_grid
rload  ARR   0     {rload}

.control
save v(vout)
tran 5n 50u 0 10n
meas tran vfinal avg v(vout) from=45u to=50u
meas tran vpeak  max v(vout) from=2u  to=50u

* Last instant outside 2 % of the final level, counted from the EN edge
let outside = abs(v(vout) - vfinal) gt 0.02*vfinal
let tout = vecmax(time*outside)
let startup_us = (tout - 2.01e-6)*1e6
let peak_v = vpeak
print startup_us peak_v
.endc
.end
