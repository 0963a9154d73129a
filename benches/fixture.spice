* =============================================================================
* fixture.spice             Array load and static trim pins
* =============================================================================

* -----------------------------------------------------------------------------
* Memory array
* -----------------------------------------------------------------------------

* Lumped array capacitance behind the grid resistance. The bench draws its
* load current at ARR. The capacitance sweep sets cload from the command line.
.param cload=1n

.subckt array_grid VOUT ARR VSS
rgrid  VOUT ARR  1
carray ARR  VSS  {cload}
.ends array_grid

* -----------------------------------------------------------------------------
* Trim pins
* -----------------------------------------------------------------------------

* Offset-binary code on TRIM4..TRIM0, each pin at 0 or VIN through 10 kOhm
.subckt trim_pins VIN VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 code=16
e4 D4 VSS VIN VSS {floor(code/16)}
e3 D3 VSS VIN VSS {floor(code/8) - 2*floor(code/16)}
e2 D2 VSS VIN VSS {floor(code/4) - 2*floor(code/8)}
e1 D1 VSS VIN VSS {floor(code/2) - 2*floor(code/4)}
e0 D0 VSS VIN VSS {code - 2*floor(code/2)}
r4 D4 TRIM4 10k
r3 D3 TRIM3 10k
r2 D2 TRIM2 10k
r1 D1 TRIM1 10k
r0 D0 TRIM0 10k
.ends trim_pins
