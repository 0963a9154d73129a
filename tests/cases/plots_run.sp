* test input for tests/test_datasheet_plots.py, not a result
.include cells.spice
vsup   SUP   0     3.3
iload  ARR   0     pwl(0 0 5u 0 5.1u 10u 40u 10u 40.01u 5m 50u 5m 50.01u 10u)
.control
set num_threads=1
save v(vout)
tran 5n 60u 0 5n
meas tran vpre avg v(vout) from=39u to=40u
.endc
.param vdd=3.3
.end
