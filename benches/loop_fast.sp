dinlo fast-loop testbench
* =============================================================================
* loop_fast.sp              Tian probe in the fast loop alone
* =============================================================================

.include fixture.spice
.include ../spice/dinlo.spice
.param vdd=3.3 code=16 iload=5m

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

* The probe is a series voltage source from the driving side to the sensing
* side and a current source into the sensing side, as in loop.sp.
vpf    VSENSE VOUT  dc 0 ac 0
ipf    0      VSENSE dc 0 ac 0

.include ac_start.spice

.control
save v(vout) v(vsense) i(vpf)
.endc

.include fast_margin.spice
.end
