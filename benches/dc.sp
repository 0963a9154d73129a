dinlo dc testbench
* =============================================================================
* dc.sp                     Output level and load regulation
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

* regulator and array
xdut   VIN 0 VOUT VOUT VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo
xarr   VOUT ARR 0 array_grid
iload  ARR   0     pwl(0 0 5u 0 5.1u 10u 60u 10u 70u 5m)

.control
save v(vout)
tran 20n 120u 0 50n
meas tran vlight avg v(vout) from=50u to=60u
meas tran vheavy avg v(vout) from=110u to=120u
let vout_10u_v = vlight
let vout_5m_v = vheavy
let vout_dev_mv = 1000*max(abs(vlight - 1.2), abs(vheavy - 1.2))
let load_reg_mv = 1000*abs(vlight - vheavy)
print vout_10u_v vout_5m_v vout_dev_mv load_reg_mv
.endc
.end
