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
xdut   VIN 0 VOUT VOUT VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo
xarr   VOUT ARR 0 array_grid
iload  ARR   0     5m

* Newton needs a start near the regulating solution, because the bias
* start-up and the integrating EA also admit dead ones.
.nodeset v(vout)=1.2 v(xdut.fb)=0.6 v(xdut.xloops.vctrl)=1.2
.nodeset v(xdut.xloops.xcore.vg)=0.55 v(xdut.xloops.xcore.x)=0.37
.nodeset v(xdut.xloops.xbias.pg)={vdd-1.17} v(xdut.xloops.xbias.ng)=1.0
.nodeset v(xdut.xloops.ibp_ea)={vdd-1.0} v(xdut.xloops.ibp_fvf)={vdd-0.75}
.nodeset v(xdut.xloops.ibn_ea)=1.0 v(xdut.xloops.ibn_sh)=0.67 v(xdut.xloops.ibn_fvf)=0.68
.nodeset v(xdut.xloops.xcore.y)={vdd-1.1}

.control
* Where Newton fails, the operating point comes from a 60 us transient with
* the supplies ramped over 20 us, which is the regulator's own power-up.
optran 0 0 0 10n 60u 20u
save v(vout) v(vin)
op
let vout_op_v = v(vout)
print vout_op_v
ac dec 20 100 10meg
let rejection = -db(v(vout)/v(vin))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1m_db  find rejection at=1meg
meas ac psrr_min_db min rejection from=100 to=10meg
.endc
.end
