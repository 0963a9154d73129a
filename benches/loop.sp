dinlo loop-gain testbench
* =============================================================================
* loop.sp                   Tian probes in the fast and outer loops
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

* regulator with both loops opened by probes
xdut   VIN 0 VOUT VSENSE FBDIV FBEA VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo_loops
xarr   VOUT ARR 0 array_grid
iload  ARR   0     {iload}

* Each probe is a series voltage source from the driving side to the sensing
* side and a current source into the sensing side.
vpf    VSENSE VOUT  dc 0 ac 0
ipf    0      VSENSE dc 0 ac 0
vpo    FBEA   FBDIV dc 0 ac 0
ipo    0      FBEA  dc 0 ac 0

.include ac_start.spice

.control
save v(vout) v(vsense) v(fbdiv) v(fbea) i(vpf) i(vpo)
.endc

.include fast_margin.spice

.control
if regulating
  * outer loop
  alter vpo acmag=1
  ac dec 40 10 100meg
  let tv = -v(fbdiv)/v(fbea)
  alter vpo acmag=0
  alter ipo acmag=1
  ac dec 40 10 100meg
  let ti = i(vpo)/(1 - i(vpo))
  let touter = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
  let gouter = db(touter)
  let pouter = 180/pi*cph(touter)
  meas ac fc_outer when gouter=0 fall=last
  meas ac ph_outer find pouter at=fc_outer
  let pm_outer_deg = 180 + ph_outer - 360*ceil(ph_outer/360)
  let fc_outer_khz = fc_outer/1e3
  print pm_outer_deg fc_outer_khz
end
.endc
.end
