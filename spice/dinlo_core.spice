* =============================================================================
* dinlo_core.spice          FVF driver and level shifter
* =============================================================================

.include dinlo_shift.spice
.include dinlo_fvf.spice

.subckt dinlo_core VIN VSS VOUT VSENSE VCTRL EN IBN_SH IBN_FVF IBP_FVF
xshift VIN VSS VCTRL VG EN IBN_SH                    dinlo_shift
xfvf   VIN VSS VOUT VSENSE VG X Y EN IBN_FVF IBP_FVF dinlo_fvf
.ends dinlo_core
