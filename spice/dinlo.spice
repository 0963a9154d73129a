* =============================================================================
* dinlo.spice               Dinlo regulator top level
* =============================================================================

* The leaf cells (dinlo_bias, dinlo_ea, dinlo_core, dinlo_divider) are
* supplied by the netlister from their own files, so none is included here.

* -----------------------------------------------------------------------------
* Both loops brought out
* -----------------------------------------------------------------------------

* VSENSE is apart from VOUT and the divider tap FB_DIV apart from the EA
* input FB_EA, so a probe can be put into either loop.
.subckt dinlo_loops VIN VSS VOUT VSENSE FB_DIV FB_EA VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias  VIN VSS EN ENB IBN_EA IBP_EA IBN_SH IBN_FVF IBP_FVF        dinlo_bias
xea    VIN VSS ENB VREF FB_EA VCTRL IBN_EA IBP_EA                 dinlo_ea
xcore  VIN VSS VOUT VSENSE VCTRL EN IBN_SH IBN_FVF IBP_FVF         dinlo_core
xdiv   VIN VSS VOUT FB_DIV TRIM4 TRIM3 TRIM2 TRIM1 TRIM0          dinlo_divider

* estimated wire loads between blocks
xwctrl VCTRL  VSS  cparasitic c=40f
xwfbd  FB_DIV VSS  cparasitic c=15f
xwfbe  FB_EA  VSS  cparasitic c=15f
xwref  VREF   VSS  cparasitic c=20f
xwenb  ENB    VSS  cparasitic c=20f
xwbea  IBN_EA VSS  cparasitic c=15f
xwbpa  IBP_EA VSS  cparasitic c=15f
xwbsh  IBN_SH VSS  cparasitic c=15f
xwbnf  IBN_FVF VSS cparasitic c=15f
xwbpf  IBP_FVF VSS cparasitic c=15f
xwout  VOUT   VSS  cparasitic c=200f
.ends dinlo_loops

* -----------------------------------------------------------------------------
* Regulator
* -----------------------------------------------------------------------------

.subckt dinlo VIN VSS VOUT VSENSE VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xloops VIN VSS VOUT VSENSE FB FB VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo_loops
.ends dinlo
