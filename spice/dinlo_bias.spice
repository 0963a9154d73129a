* =============================================================================
* dinlo_bias.spice          Constant-gm bias and enable
* =============================================================================

.subckt dinlo_bias VIN VSS EN ENB IBN_EA IBP_EA IBN_SH IBN_FVF IBP_FVF

* -----------------------------------------------------------------------------
* Enable inverter
* -----------------------------------------------------------------------------

xmpinv ENB   EN    VIN   VIN   sg13_hv_pmos w=1u    l=0.45u  ; ENB edge under 10 ns into 0.1 pF
xmninv ENB   EN    VSS   VSS   sg13_hv_nmos w=0.5u  l=0.45u

* -----------------------------------------------------------------------------
* Beta multiplier core
* -----------------------------------------------------------------------------

* Every mirror device is a self-cascode pair on one gate. The lower device
* sets the current and the wide upper device holds its drain, so the copies
* stay within 1 % over the VIN range without a cascode bias branch.

* diode branch
xmpa   PA    PG    VIN   VIN   sg13_hv_pmos w=1.5u  l=6u     ; strong inversion, 9 um2 for match
xmpac  NG    PG    PA    VIN   sg13_hv_pmos w=4u    l=2u     ; 8x W/L of lower device, long for ro
xmnac  NG    NG    NA    VSS   sg13_hv_nmos w=4u    l=2u     ; 16x W/L of lower device, long for ro
xmna   NA    NG    VSS   VSS   sg13_hv_nmos w=0.75u l=6u     ; strong inversion, 4.5 um2 for match

* degenerated branch
xmpb   PB    PG    VIN   VIN   sg13_hv_pmos w=1.5u  l=6u
xmpbc  PG    PG    PB    VIN   sg13_hv_pmos w=4u    l=2u
xmnbc  PG    NG    NB    VSS   sg13_hv_nmos w=16u   l=2u  ng=4  ; K = 4
xmnb   NB    NG    RS    VSS   sg13_hv_nmos w=3u    l=6u  ng=4  ; K = 4
* 170 kOhm, 1 uA at tt. Drawn as ten straight pieces, each with its own two
* heads, so a piece is 34.93 um rather than a tenth of the 352.9 um body that
* one resistor would need.
xrs1   RS    RS1   VSS         rppd         w=0.5u  l=34.93u
xrs2   RS1   RS2   VSS         rppd         w=0.5u  l=34.93u
xrs3   RS2   RS3   VSS         rppd         w=0.5u  l=34.93u
xrs4   RS3   RS4   VSS         rppd         w=0.5u  l=34.93u
xrs5   RS4   RS5   VSS         rppd         w=0.5u  l=34.93u
xrs6   RS5   RS6   VSS         rppd         w=0.5u  l=34.93u
xrs7   RS6   RS7   VSS         rppd         w=0.5u  l=34.93u
xrs8   RS7   RS8   VSS         rppd         w=0.5u  l=34.93u
xrs9   RS8   RS9   VSS         rppd         w=0.5u  l=34.93u
xrs10  RS9   VSS   VSS         rppd         w=0.5u  l=34.93u

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------

* The injector passes current from PG straight into the NG diode, so both
* halves of the core start together and neither side overshoots. xmsd is kept
* weak on purpose so that injection lasts well into the core's own rise. A
* stronger xmsd slows the hot 2.7 V start, a weaker one overshoots when cold.
xmsu   ST    ENB   VIN   VIN   sg13_hv_pmos w=0.3u  l=150u   ; 0.2 uA pull-up at tt
xmsc   ST    ENB   VSS   VSS   sg13_hv_nmos w=0.3u  l=0.45u
xmsi   PG    ST    NG    VSS   sg13_hv_nmos w=1u    l=1u
xmsd   ST    NG    VSS   VSS   sg13_hv_nmos w=0.4u  l=8u     ; sets where injection stops

* -----------------------------------------------------------------------------
* Power-down switches
* -----------------------------------------------------------------------------

xmpoff PG    EN    VIN   VIN   sg13_hv_pmos w=0.5u  l=0.45u
xmnoff NG    ENB   VSS   VSS   sg13_hv_nmos w=0.5u  l=0.45u

* -----------------------------------------------------------------------------
* Sourced outputs
* -----------------------------------------------------------------------------

xmpo1  PO1   PG    VIN   VIN   sg13_hv_pmos w=1.5u  l=6u
xmpo1c IBN_EA PG   PO1   VIN   sg13_hv_pmos w=4u    l=2u
xmpo2  PO2   PG    VIN   VIN   sg13_hv_pmos w=1.5u  l=6u
xmpo2c IBN_SH PG   PO2   VIN   sg13_hv_pmos w=4u    l=2u
xmpo3  PO3   PG    VIN   VIN   sg13_hv_pmos w=1.5u  l=6u
xmpo3c IBN_FVF PG  PO3   VIN   sg13_hv_pmos w=4u    l=2u

* -----------------------------------------------------------------------------
* Sunk outputs
* -----------------------------------------------------------------------------

xmno1c IBP_EA NG   NO1   VSS   sg13_hv_nmos w=4u    l=2u
xmno1  NO1   NG    VSS   VSS   sg13_hv_nmos w=0.75u l=6u
xmno2c IBP_FVF NG  NO2   VSS   sg13_hv_nmos w=4u    l=2u
xmno2  NO2   NG    VSS   VSS   sg13_hv_nmos w=0.75u l=6u

.ends dinlo_bias
