* =============================================================================
* dinlo_bias.spice          Constant-gm bias and enable
* =============================================================================

.subckt dinlo_bias VIN VSS EN ENB IBN_EA IBP_EA IBN_SH IBN_FVF IBP_FVF

* -----------------------------------------------------------------------------
* Enable inverter
* -----------------------------------------------------------------------------
XMPINV  ENB      EN   VIN  VIN  sg13_hv_pmos  w=1u    l=0.45u  ng=1   $ ENB edge under 10 ns into 0.1 pF
XMNINV  ENB      EN   VSS  VSS  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1

* -----------------------------------------------------------------------------
* Beta multiplier core
* -----------------------------------------------------------------------------
* Every mirror device is a self-cascode pair on one gate. The lower device
* sets the current and the wide upper device holds its drain, so the copies
* stay within 1 % over the VIN range without a cascode bias branch.

* diode branch
XMPA    PA       PG   VIN  VIN  sg13_hv_pmos  w=1.5u  l=6u     ng=1   $ strong inversion, 9 um2 for match
XMPAC   NG       PG   PA   VIN  sg13_hv_pmos  w=4u    l=2u     ng=1   $ 8x W/L of lower device, long for ro
XMNAC   NG       NG   NA   VSS  sg13_hv_nmos  w=4u    l=2u     ng=1   $ 16x W/L of lower device, long for ro
XMNA    NA       NG   VSS  VSS  sg13_hv_nmos  w=0.75u l=6u     ng=1   $ strong inversion, 4.5 um2 for match

* degenerated branch
XMPB    PB       PG   VIN  VIN  sg13_hv_pmos  w=1.5u  l=6u     ng=1
XMPBC   PG       PG   PB   VIN  sg13_hv_pmos  w=4u    l=2u     ng=1
XMNBC   PG       NG   NB   VSS  sg13_hv_nmos  w=16u   l=2u     ng=4   $ K = 4
XMNB    NB       NG   RS   VSS  sg13_hv_nmos  w=3u    l=6u     ng=4   $ K = 4
XRS     RS       VSS  VSS  rppd  w=0.5u  l=70u  b=4                  $ 170 kOhm, 1 uA at tt

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------
* The injector passes current from PG straight into the NG diode, so both
* halves of the core start together and neither side overshoots. XMSD is kept
* weak on purpose so that injection lasts well into the core's own rise. A
* stronger XMSD slows the hot 2.7 V start, a weaker one overshoots when cold.
XMSU    ST       ENB  VIN  VIN  sg13_hv_pmos  w=0.3u  l=150u   ng=1   $ 0.2 uA pull-up at tt
XMSC    ST       ENB  VSS  VSS  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1
XMSI    PG       ST   NG   VSS  sg13_hv_nmos  w=1u    l=1u     ng=1
XMSD    ST       NG   VSS  VSS  sg13_hv_nmos  w=0.4u  l=8u     ng=1   $ sets where injection stops

* -----------------------------------------------------------------------------
* Power-down switches
* -----------------------------------------------------------------------------
XMPOFF  PG       EN   VIN  VIN  sg13_hv_pmos  w=0.5u  l=0.45u  ng=1
XMNOFF  NG       ENB  VSS  VSS  sg13_hv_nmos  w=0.5u  l=0.45u  ng=1

* -----------------------------------------------------------------------------
* Sourced outputs
* -----------------------------------------------------------------------------
XMPO1   PO1      PG   VIN  VIN  sg13_hv_pmos  w=1.5u  l=6u     ng=1
XMPO1C  IBN_EA   PG   PO1  VIN  sg13_hv_pmos  w=4u    l=2u     ng=1
XMPO2   PO2      PG   VIN  VIN  sg13_hv_pmos  w=1.5u  l=6u     ng=1
XMPO2C  IBN_SH   PG   PO2  VIN  sg13_hv_pmos  w=4u    l=2u     ng=1
XMPO3   PO3      PG   VIN  VIN  sg13_hv_pmos  w=1.5u  l=6u     ng=1
XMPO3C  IBN_FVF  PG   PO3  VIN  sg13_hv_pmos  w=4u    l=2u     ng=1

* -----------------------------------------------------------------------------
* Sunk outputs
* -----------------------------------------------------------------------------
XMNO1C  IBP_EA   NG   NO1  VSS  sg13_hv_nmos  w=4u    l=2u     ng=1
XMNO1   NO1      NG   VSS  VSS  sg13_hv_nmos  w=0.75u l=6u     ng=1
XMNO2C  IBP_FVF  NG   NO2  VSS  sg13_hv_nmos  w=4u    l=2u     ng=1
XMNO2   NO2      NG   VSS  VSS  sg13_hv_nmos  w=0.75u l=6u     ng=1

.ends dinlo_bias
