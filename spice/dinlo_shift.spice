* =============================================================================
* dinlo_shift.spice         V_SG-cancelling level shifter
* =============================================================================

.subckt dinlo_shift VIN VSS VCTRL VG EN IBN

* -----------------------------------------------------------------------------
* Reference and PMOS side
* -----------------------------------------------------------------------------

* units: nmos 8u/2u, pmos 8u/1u, 1 uA each; the I_LS mirrors (reference,
* source and sink) are two such units at twice the length, four times the
* area, because their mismatch set 89 % of the untrimmed spread.
* Both references are low-voltage cascode mirrors, so every unit copy sees
* the same V_DS as its diode and I_LS source and sink match to 1 %.
xmnd   ND    IBN   VSS   VSS   sg13_hv_nmos w=16u  l=4u  ng=2    ; Vov 0.1 V at 1 uA
xmndc  IBN   VBNC  ND    VSS   sg13_hv_nmos w=8u   l=1u
xmnp   NP    IBN   VSS   VSS   sg13_hv_nmos w=16u  l=4u  ng=2
xmnpc  VBP   VBNC  NP    VSS   sg13_hv_nmos w=8u   l=1u
xmpd   PD    VBP   VIN   VIN   sg13_hv_pmos w=16u  l=2u  ng=2
xmpdc  VBP   VBPC  PD    VIN   sg13_hv_pmos w=8u   l=1u

* -----------------------------------------------------------------------------
* Cascode gate biases
* -----------------------------------------------------------------------------

* Each cascode gate sits one resistor drop (about 0.15 V) beyond its replica
* diode, so the mirror below it keeps just enough V_DS in weak inversion.
xmpn   VBNC  VBP   VIN   VIN   sg13_hv_pmos w=8u   l=1u
xmnc   VBNC  VBNC  NCR   VSS   sg13_hv_nmos w=8u   l=1u
xrnc   NCR   NCS   VSS         rhigh        w=0.5u l=54u  ; 150 kOhm
* Opened while EN is low, because VBP floats then and this branch drew 12 uA.
xmnen  NCS   EN    VSS   VSS   sg13_hv_nmos w=4u   l=0.45u

* VBNC and VBP hold each other up, so on a slow supply ramp the branch can
* rest with no current and IBN at VIN. This device then lifts VBNC. In
* operation IBN sits about 0.25 V below VBNC and it is off.
xmst   VIN   IBN   VBNC  VSS   sg13_hv_nmos w=2u   l=4u

xrpc   VIN   PCR   VSS         rhigh        w=0.5u l=54u  ; 150 kOhm
xmpc   VBPC  VBPC  PCR   VIN   sg13_hv_pmos w=8u   l=1u
xmnb   VBPC  IBN   VSS   VSS   sg13_hv_nmos w=8u   l=2u

* -----------------------------------------------------------------------------
* I_LS source into VCTRL
* -----------------------------------------------------------------------------

* Matched to the sink below, so the EA supplies no DC current at VCTRL.
xmps1  PS    VBP   VIN   VIN   sg13_hv_pmos w=16u  l=2u  ng=2
xmps2  PS    VBP   VIN   VIN   sg13_hv_pmos w=16u  l=2u  ng=2
xmpsc  VCTRL VBPC  PS    VIN   sg13_hv_pmos w=16u  l=1u   ; cascode, so VIN does not move I_LS

* -----------------------------------------------------------------------------
* Level-shift diode
* -----------------------------------------------------------------------------

* One finger of M1, at the same current density (I_LS = I1 / 20).
xmls   VG    VG    VCTRL VCTRL sg13_hv_pmos w=8u   l=0.45u
xcvg   VG    VCTRL             cap_cmim     w=45u  l=45u   ; C_VG 3 pF, VG pole below 2 MHz

* -----------------------------------------------------------------------------
* I_LS sink from VG
* -----------------------------------------------------------------------------

xmns1  NS    IBN   VSS   VSS   sg13_hv_nmos w=16u  l=4u  ng=2
xmns2  NS    IBN   VSS   VSS   sg13_hv_nmos w=16u  l=4u  ng=2
xmnsc  VG    VBNC  NS    VSS   sg13_hv_nmos w=16u  l=1u   ; cascode at the I_LS density

.ends dinlo_shift
