* =============================================================================
* dinlo_ea.spice            Outer-loop error amplifier, recycling folded cascode
* =============================================================================

.subckt dinlo_ea VIN VSS ENB INP INN OUT IBN IBP

* -----------------------------------------------------------------------------
* Cascode and tail bias
* -----------------------------------------------------------------------------

* Both diodes are deliberately weak so that each one sets a cascode gate
* directly, which saves two bias branches from VIN.
XMBP   IBP  IBP  VIN  VIN  sg13_hv_pmos  w=2u    l=4u   ng=1   $ VSG of cascode plus 0.25 V
XMBN   IBN  IBN  VSS  VSS  sg13_hv_nmos  w=1u    l=8u   ng=1   $ VGS of cascode plus 0.3 V
XMT    TAIL IBP  VIN  VIN  sg13_hv_pmos  w=6u    l=4u   ng=3   $ 3 uA tail, 3:1 from IBP

* -----------------------------------------------------------------------------
* Degenerated input pair
* -----------------------------------------------------------------------------

XRP    TAIL SP   VIN       rppd  w=0.5u  l=130u  b=0           $ sets gm 20 uS
XRN    TAIL SN   VIN       rppd  w=0.5u  l=130u  b=0
XM1A   FA   INP  SP   SP   sg13_hv_pmos  w=40u   l=3u   ng=4   $ gm/Id 20, 0.4 mV sigma each
XM1B   DX   INP  SP   SP   sg13_hv_pmos  w=40u   l=3u   ng=4
XM2A   FB   INN  SN   SN   sg13_hv_pmos  w=40u   l=3u   ng=4
XM2B   DY   INN  SN   SN   sg13_hv_pmos  w=40u   l=3u   ng=4

* -----------------------------------------------------------------------------
* Recycling sinks
* -----------------------------------------------------------------------------

XM3B   DX   DX   VSS  VSS  sg13_hv_nmos  w=5u    l=14u  ng=1   $ gm/Id 7, Vdsat 0.22 V, 0.7 % match
XM3A   FB   DX   VSS  VSS  sg13_hv_nmos  w=15u   l=14u  ng=3   $ 3:1 recycling mirror
XM4B   DY   DY   VSS  VSS  sg13_hv_nmos  w=5u    l=14u  ng=1
XM4A   FA   DY   VSS  VSS  sg13_hv_nmos  w=15u   l=14u  ng=3

* -----------------------------------------------------------------------------
* Cascodes and output mirror
* -----------------------------------------------------------------------------

XM9    DA   IBN  FA   VSS  sg13_hv_nmos  w=10u   l=1u   ng=1   $ keeps FA up at 6x current in slew
XM10   OUT  IBN  FB   VSS  sg13_hv_nmos  w=10u   l=1u   ng=1
XM7    DA   IBP  PA   VIN  sg13_hv_pmos  w=10u   l=1u   ng=1   $ gm/Id 15 at 1.5 uA
XM8    OUT  IBP  PB   VIN  sg13_hv_pmos  w=10u   l=1u   ng=1
XM5    PA   DA   VIN  VIN  sg13_hv_pmos  w=20u   l=6u   ng=2   $ Vdsat 0.2 V, 0.5 % match
XM6    PB   DA   VIN  VIN  sg13_hv_pmos  w=20u   l=6u   ng=2

* -----------------------------------------------------------------------------
* Integrating capacitor
* -----------------------------------------------------------------------------

XCCTRL1 OUT VSS            cap_cmim      w=57.7u l=57.7u        $ 20 pF as four plates, so a droop
XCCTRL2 OUT VSS            cap_cmim      w=57.7u l=57.7u        $ winds VCTRL up by half as much
XCCTRL3 OUT VSS            cap_cmim      w=57.7u l=57.7u
XCCTRL4 OUT VSS            cap_cmim      w=57.7u l=57.7u

* -----------------------------------------------------------------------------
* Disable
* -----------------------------------------------------------------------------

XMIP   ENL  ENB  VIN  VIN  sg13_hv_pmos  w=1u    l=0.5u ng=1
XMIN   ENL  ENB  VSS  VSS  sg13_hv_nmos  w=1u    l=0.5u ng=1
XMDP   IBP  ENL  VIN  VIN  sg13_hv_pmos  w=1u    l=0.5u ng=1
XMDN   IBN  ENB  VSS  VSS  sg13_hv_nmos  w=1u    l=0.5u ng=1
XMSW   OUT  ENB  VSS  VSS  sg13_hv_nmos  w=1u    l=0.5u ng=1

.ends dinlo_ea
