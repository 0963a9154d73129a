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

* Wire loads between blocks, from the flat extraction of the drawn top cell
* (layout/dinlo.py): each net's capacitance in the flat netlist less what the
* leaves' own extractions hold on its ports, as scripts/top_wire_loads.py
* gives them (make wire-loads, run on the layout of the commit that brought
* these values, capacitance only). FB is one wire of 64.2 fF, split between
* its two halves here.
xwctrl VCTRL  VSS  cparasitic c=51.3f
xwfbd  FB_DIV VSS  cparasitic c=32.1f
xwfbe  FB_EA  VSS  cparasitic c=32.1f
xwref  VREF   VSS  cparasitic c=61.1f
xwenb  ENB    VSS  cparasitic c=11.3f
xwbea  IBN_EA VSS  cparasitic c=9.5f
xwbpa  IBP_EA VSS  cparasitic c=13.2f
xwbsh  IBN_SH VSS  cparasitic c=47.7f
xwbnf  IBN_FVF VSS cparasitic c=40.1f
xwbpf  IBP_FVF VSS cparasitic c=53.9f
xwout  VOUT   VSS  cparasitic c=41.2f
.ends dinlo_loops

* -----------------------------------------------------------------------------
* Regulator
* -----------------------------------------------------------------------------

.subckt dinlo VIN VSS VOUT VSENSE VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xloops VIN VSS VOUT VSENSE FB FB VREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 dinlo_loops
.ends dinlo
