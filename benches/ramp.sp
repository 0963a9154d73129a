dinlo supply ramp testbench
* =============================================================================
* ramp.sp                   Start-up on a 100 us supply ramp
* =============================================================================

.include fixture.spice
.include ../spice/dinlo.spice
.param vdd=3.3 code=16

* supply ramps from 0 with EN tied to it
vsup   SUP   0     pwl(0 0 100u {vdd})
rsup   SUP   VIN   0.2
vref   REFS  0     0.6
rref   REFS  VREF  10k
ren    VIN   EN    1k
xtrim  VIN 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_pins code={code}

* regulator and array at light load
xdut   VIN 0 VOUT VOUT VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo
xarr   VOUT ARR 0 array_grid
rload  ARR   0     120k

.control
save v(vout) v(xdut.xloops.vctrl)
tran 10n 200u 0 20n
meas tran vramp  find v(vout) at=120u
meas tran vfinal avg v(vout) from=190u to=200u
meas tran vpeak  max v(vout) from=0 to=200u
meas tran vctrl  avg v(xdut.xloops.vctrl) from=190u to=200u
let ramp_vout_dev_mv = 1000*abs(vramp - vfinal)
let peak_v = vpeak
let vctrl_v = vctrl
print peak_v vctrl_v

* A level shifter left without current on the ramp still lets the outer loop
* hold VOUT, through the leakage of M_LS, with VCTRL far below VOUT. The
* error is printed only if VCTRL sits where a live level shifter puts it.
if vctrl_v gt 1.15 and vctrl_v lt 1.27
  print ramp_vout_dev_mv
else
  echo "VCTRL is outside its window, so the level shifter has not started."
end
.endc
.end
