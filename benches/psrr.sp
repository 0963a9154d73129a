dinlo supply rejection testbench
* =============================================================================
* psrr.sp                   Supply rejection at 5 mA
* =============================================================================

.include fixture.spice
.include ../spice/dinlo.spice
.param vdd=3.3 code=16

* supplies and pins
vsup   SUP   0     dc {vdd} ac 1
rsup   SUP   VIN   0.2
vref   REFS  0     0.6
rref   REFS  VREF  10k
ven    ENS   0     {vdd}
ren    ENS   EN    1k
xtrim  VIN 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_pins code={code}

* regulator and array at full load
xdut   VIN 0 VOUT VOUT FB FB VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo_loops
xarr   VOUT ARR 0 array_grid
iload  ARR   0     5m

.include ac_start.spice

.control
save v(vout) v(vin)
if regulating
  ac dec 20 100 10meg
  let rejection = -db(v(vout)/v(vin))
  meas ac psrr_10k_db find rejection at=10k
  meas ac psrr_1m_db  find rejection at=1meg
  meas ac psrr_min_db min rejection from=100 to=10meg
end
.endc
.end
