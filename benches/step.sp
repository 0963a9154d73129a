dinlo load step testbench
* =============================================================================
* step.sp                   Load step, undershoot and release
* =============================================================================

.include fixture.spice
.include ../spice/dinlo.spice
.param vdd=3.3 code=16 istep=5m tedge=10n

* supplies and pins
vsup   SUP   0     {vdd}
rsup   SUP   VIN   0.2
vref   REFS  0     0.6
rref   REFS  VREF  10k
ven    ENS   0     pwl(0 0 1u 0 1.01u {vdd})
ren    ENS   EN    1k
xtrim  VIN 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_pins code={code}

* regulator and array
xdut   VIN 0 VOUT VOUT VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo
xarr   VOUT ARR 0 array_grid

* 10 uA to istep at 40 us and back at 50 us, edges of tedge (10 ns)
vload  ARR   LOAD  0
iload  LOAD  0     pwl(0 0 5u 0 5.1u 10u 40u 10u {40u+tedge} {istep} 50u {istep} {50u+tedge} 10u)

.control
set num_threads=1
save v(vout) i(vload)
tran 5n 60u 0 5n
meas tran vpre   avg v(vout) from=39u    to=40u
meas tran vmin   min v(vout) from=40u    to=41u
meas tran vlo    min v(vout) from=41u    to=50u
meas tran vhi    max v(vout) from=41u    to=50u
meas tran vheavy avg v(vout) from=49u    to=50u
meas tran vmax   max v(vout) from=50u    to=52u
meas tran vend   find v(vout) at=60u
meas tran vrlo   min v(vout) from=51u    to=60u
meas tran vrhi   max v(vout) from=51u    to=60u
let undershoot_mv = 1000*(vpre - vmin)
let settle_mv = 1000*max(abs(vlo - vpre), abs(vhi - vpre))
let overshoot_mv = 1000*(vmax - vheavy)
let release_error_mv = 1000*abs(vend - vpre)
let release_settle_mv = 1000*max(abs(vrlo - vpre), abs(vrhi - vpre))
print undershoot_mv settle_mv overshoot_mv release_settle_mv release_error_mv

* record for the ring figures, read by dinlo.ring
wrdata step_vout.txt v(vout) i(vload)
.endc
.end
