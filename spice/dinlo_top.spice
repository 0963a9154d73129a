* =============================================================================
* dinlo_top.spice           Dinlo hard macro, the drawn top cell's schematic
* =============================================================================

* The four leaves wired directly, as layout/dinlo.py draws them. It holds no
* capacitor: the wire loads between blocks live only in spice/dinlo.spice,
* the wrapper that the regulator's benches use, and here the flat
* extraction of the top cell gives them.

.include dinlo_bias.spice
.include dinlo_ea.spice
.include dinlo_core.spice
.include dinlo_divider.spice

.subckt dinlo VIN VSS VOUT VSENSE VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias  VIN VSS EN ENB IBN_EA IBP_EA IBN_SH IBN_FVF IBP_FVF        dinlo_bias
xea    VIN VSS ENB VREF FB VCTRL IBN_EA IBP_EA                    dinlo_ea
xcore  VIN VSS VOUT VSENSE VCTRL EN IBN_SH IBN_FVF IBP_FVF         dinlo_core
xdiv   VIN VSS VOUT FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0              dinlo_divider
.ends dinlo
