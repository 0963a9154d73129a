* =============================================================================
* dinlo_ea.spice            Outer-loop error amplifier, recycling folded cascode
* =============================================================================

.subckt dinlo_ea VIN VSS ENB INP INN OUT IBN IBP

* -----------------------------------------------------------------------------
* Cascode and tail bias
* -----------------------------------------------------------------------------

* Both diodes are deliberately weak so that each one sets a cascode gate
* directly, which saves two bias branches from VIN.
xmbp   IBP   IBP   VIN   VIN   sg13_hv_pmos w=2u   l=4u         ; VSG of cascode plus 0.25 V
xmbn   IBN   IBN   VSS   VSS   sg13_hv_nmos w=1u   l=8u         ; VGS of cascode plus 0.3 V
xmt    TAIL  IBP   VIN   VIN   sg13_hv_pmos w=6u   l=4u  ng=3   ; 3 uA tail, 3:1 from IBP

* -----------------------------------------------------------------------------
* Degenerated input pair
* -----------------------------------------------------------------------------

* Each resistor is drawn as ten straight pieces. Every piece brings its own
* two heads, so the pieces are 12.755 um rather than 13 um to keep the
* resistance of one 130 um body (gm 20 uS).
xrp1   TAIL  RP1   VIN         rppd         w=0.5u l=12.755u b=0
xrp2   RP1   RP2   VIN         rppd         w=0.5u l=12.755u b=0
xrp3   RP2   RP3   VIN         rppd         w=0.5u l=12.755u b=0
xrp4   RP3   RP4   VIN         rppd         w=0.5u l=12.755u b=0
xrp5   RP4   RP5   VIN         rppd         w=0.5u l=12.755u b=0
xrp6   RP5   RP6   VIN         rppd         w=0.5u l=12.755u b=0
xrp7   RP6   RP7   VIN         rppd         w=0.5u l=12.755u b=0
xrp8   RP7   RP8   VIN         rppd         w=0.5u l=12.755u b=0
xrp9   RP8   RP9   VIN         rppd         w=0.5u l=12.755u b=0
xrp10  RP9   SP    VIN         rppd         w=0.5u l=12.755u b=0
xrn1   TAIL  RN1   VIN         rppd         w=0.5u l=12.755u b=0
xrn2   RN1   RN2   VIN         rppd         w=0.5u l=12.755u b=0
xrn3   RN2   RN3   VIN         rppd         w=0.5u l=12.755u b=0
xrn4   RN3   RN4   VIN         rppd         w=0.5u l=12.755u b=0
xrn5   RN4   RN5   VIN         rppd         w=0.5u l=12.755u b=0
xrn6   RN5   RN6   VIN         rppd         w=0.5u l=12.755u b=0
xrn7   RN6   RN7   VIN         rppd         w=0.5u l=12.755u b=0
xrn8   RN7   RN8   VIN         rppd         w=0.5u l=12.755u b=0
xrn9   RN8   RN9   VIN         rppd         w=0.5u l=12.755u b=0
xrn10  RN9   SN    VIN         rppd         w=0.5u l=12.755u b=0

xm1a   FA    INP   SP    SP    sg13_hv_pmos w=40u  l=3u  ng=4   ; gm/Id 20, 0.4 mV sigma each
xm1b   DX    INP   SP    SP    sg13_hv_pmos w=40u  l=3u  ng=4
xm2a   FB    INN   SN    SN    sg13_hv_pmos w=40u  l=3u  ng=4
xm2b   DY    INN   SN    SN    sg13_hv_pmos w=40u  l=3u  ng=4

* -----------------------------------------------------------------------------
* Recycling sinks
* -----------------------------------------------------------------------------

xm3b   DX    DX    VSS   VSS   sg13_hv_nmos w=5u   l=14u        ; gm/Id 7, Vdsat 0.22 V, 0.7 % match
xm3a   FB    DX    VSS   VSS   sg13_hv_nmos w=15u  l=14u ng=3   ; 3:1 recycling mirror
xm4b   DY    DY    VSS   VSS   sg13_hv_nmos w=5u   l=14u
xm4a   FA    DY    VSS   VSS   sg13_hv_nmos w=15u  l=14u ng=3

* -----------------------------------------------------------------------------
* Cascodes and output mirror
* -----------------------------------------------------------------------------

xm9    DA    IBN   FA    VSS   sg13_hv_nmos w=10u  l=1u         ; keeps FA up at 6x current in slew
xm10   OUT   IBN   FB    VSS   sg13_hv_nmos w=10u  l=1u
xm7    DA    IBP   PA    VIN   sg13_hv_pmos w=10u  l=1u         ; gm/Id 15 at 1.5 uA
xm8    OUT   IBP   PB    VIN   sg13_hv_pmos w=10u  l=1u
xm5    PA    DA    VIN   VIN   sg13_hv_pmos w=20u  l=6u  ng=2   ; Vdsat 0.2 V, 0.5 % match
xm6    PB    DA    VIN   VIN   sg13_hv_pmos w=20u  l=6u  ng=2

* -----------------------------------------------------------------------------
* Integrating capacitor
* -----------------------------------------------------------------------------

* 20 pF, so a droop winds VCTRL up by half as much as 10 pF did
xcctrl1 OUT  VSS               cap_cmim     w=57.7u l=57.7u     ; 5 pF plate
xcctrl2 OUT  VSS               cap_cmim     w=57.7u l=57.7u
xcctrl3 OUT  VSS               cap_cmim     w=57.7u l=57.7u
xcctrl4 OUT  VSS               cap_cmim     w=57.7u l=57.7u

* -----------------------------------------------------------------------------
* Disable
* -----------------------------------------------------------------------------

xmip   ENL   ENB   VIN   VIN   sg13_hv_pmos w=1u   l=0.5u
xmin   ENL   ENB   VSS   VSS   sg13_hv_nmos w=1u   l=0.5u
xmdp   IBP   ENL   VIN   VIN   sg13_hv_pmos w=1u   l=0.5u
xmdn   IBN   ENB   VSS   VSS   sg13_hv_nmos w=1u   l=0.5u
xmsw   OUT   ENB   VSS   VSS   sg13_hv_nmos w=1u   l=0.5u

.ends dinlo_ea
