dinlo load-step pattern testbench
* =============================================================================
* pattern.sp                Repeated load steps after short gaps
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

* 10 uA to 5 mA steps, 10 ns edges
* held 1 us with gaps of 1, 2, 4 and 8 us, then held 3 us and stepped
* again after 1 us
vload  ARR   LOAD  0
iload  LOAD  0     pwl(0 0 5u 0 5.1u 10u
+                      40u 10u 40.01u 5m 41u 5m 41.01u 10u
+                      42u 10u 42.01u 5m 43u 5m 43.01u 10u
+                      45u 10u 45.01u 5m 46u 5m 46.01u 10u
+                      50u 10u 50.01u 5m 51u 5m 51.01u 10u
+                      59u 10u 59.01u 5m 62u 5m 62.01u 10u
+                      63u 10u 63.01u 5m 64u 5m 64.01u 10u)

.control
set num_threads=1
save v(vout) i(vload) v(xdut.xloops.xcore.xfvf_pd)
tran 5n 70u 0 5n

* record for the pattern figures, read by dinlo.pattern
wrdata pattern_vout.txt v(vout) i(vload) v(xdut.xloops.xcore.xfvf_pd)
.endc
.end
