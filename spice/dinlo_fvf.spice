* =============================================================================
* dinlo_fvf.spice           FVF driver with common-gate stage
* =============================================================================

.subckt dinlo_fvf VIN VSS VOUT VSENSE VG X Y EN IBN IBP

* -----------------------------------------------------------------------------
* Bias mirrors
* -----------------------------------------------------------------------------

* units: nmos 4u/1u, pmos 8u/1u, 1 uA each
xmnd   IBN   IBN   VSS   VSS   sg13_hv_nmos w=4u   l=1u
xmpd   IBP   IBP   VIN   VIN   sg13_hv_pmos w=8u   l=1u

* -----------------------------------------------------------------------------
* Common-gate bias
* -----------------------------------------------------------------------------

* X sits near 1 uA x 300 kOhm (0.37 V at tt), which tracks the V_DS that
* I_B needs and keeps the X-driven clamp and pull-up off at every corner.
xmpb   VB2   IBP   VIN   VIN   sg13_hv_pmos w=8u   l=1u
xm2r   VB2   VB2   XR    VSS   sg13_hv_nmos w=2u   l=0.45u ; M2 at 1/10 size
xrx    XR    VSS   VSS         rhigh        w=0.5u l=108u  ; 300 kOhm

* I_UP cascode bias, 0.1 V for the mirror at light load
xrpc   VIN   PCR   VSS         rhigh        w=0.5u l=36u   ; 100 kOhm
xmpc   VBPC  VBPC  PCR   VIN   sg13_hv_pmos w=8u   l=1u
xmnc   VBPC  IBN   VSS   VSS   sg13_hv_nmos w=4u   l=1u

* -----------------------------------------------------------------------------
* Flipped voltage follower
* -----------------------------------------------------------------------------

xm1    X     VG    VSENSE VSENSE sg13_hv_pmos w=160u l=0.45u ng=20 ; gm/Id 16 at 40 uA
xmb    X     IBN   VSS   VSS   sg13_hv_nmos w=200u l=1u ng=20   ; I_B 50 uA
xm2    Y     VB2   X     VSS   sg13_hv_nmos w=20u  l=0.45u ng=2  ; 10 uA, X at 1/gm2
xmup   UP    IBP   VIN   VIN   sg13_hv_pmos w=80u  l=1u  ng=8    ; I_UP 10 uA
xmupc  Y     VBPC  UP    VIN   sg13_hv_pmos w=80u  l=1u  ng=8

* -----------------------------------------------------------------------------
* Pass device and Y network
* -----------------------------------------------------------------------------

xmp    VOUT  Y     VIN   VIN   sg13_hv_pmos w=600u l=0.4u  ng=60 ; shortest L, least C_Y
* C_Z 30 pF as four plates, each under the kit's largest MIM
xcz1   Y     Z                 cap_cmim     w=70.5u l=70.5u  ; 7.5 pF
xcz2   Y     Z                 cap_cmim     w=70.5u l=70.5u
xcz3   Y     Z                 cap_cmim     w=70.5u l=70.5u
xcz4   Y     Z                 cap_cmim     w=70.5u l=70.5u
xrz    VIN   Z     VSS         rppd         w=2u   l=154u    ; R_Z 20 kOhm
xmz    Z     Y     VIN   VIN   sg13_hv_pmos w=3u   l=0.45u   ; trades 5 mA margin against release
xmen   Y     EN    VIN   VIN   sg13_hv_pmos w=2u   l=0.45u   ; pass off while EN low

* -----------------------------------------------------------------------------
* Droop pull-down of Y
* -----------------------------------------------------------------------------

* Droop copy of M1, its gate filtered from VG so that its Miller current
* stays off VG. Its current is mirrored up into QH.
xm1b   ND    GB    VSENSE VSENSE sg13_hv_pmos w=16u  l=0.45u ng=2  ; 2 of M1's 20 fingers, 3.4 uA
xrgb   VG    GB    VSS         rhigh        w=0.5u l=360u    ; 1 MOhm
xcgb   GB    VSS               cap_cmim     w=26u  l=26u     ; 1 pF holds GB through a droop
xmnd2  ND    ND    VSS   VSS   sg13_hv_nmos w=2u   l=0.5u        ; short: less gate load on ND, MNI's length
xmni   QH    ND    VSS   VSS   sg13_hv_nmos w=6u   l=0.5u  ng=3  ; 3x into QH, MND2's length
xcd    ND    VSENSE            cap_cmim     w=16u  l=16u     ; 0.4 pF: the droop's slope cuts QH's sink early

* The sink at QH is split between the diode MCD and MSH, whose gate is QH
* filtered over 2 us. At rest MSH carries 4/5 of it by the width ratio
* alone, whatever the copy's current, so MCD can never idle off. A droop
* that cuts the sink below the held 4/5 turns MCD off and lifts QH.
xmcd   QH    QH    VIN   VIN   sg13_hv_pmos w=8u   l=1u          ; 1/5 share, 8 um^2 for 1.8 mV sigma against MSH
xmsh   QH    QF    VIN   VIN   sg13_hv_pmos w=32u  l=1u    ng=4  ; 4 units of MCD
xrf    QH    QF    VSS         rhigh        w=0.5u l=360u    ; 1 MOhm
xcf    QF    VIN               cap_cmim     w=37u  l=37u     ; 2 pF

* Common-gate output from QH. Its gate sits two replica drops below VIN, so
* MCD, MCG, MR1 and MR2 form a translinear loop and MCG idles at 2.6 % to
* 3.8 % of MCD (58 nA to 101 nA). QH then has to rise only a few nVt to hand
* it the whole shortfall.
xmcg   PD    VBH   QH    VIN   sg13_hv_pmos w=8u   l=0.45u       ; short, so QH stays a fast node when engaged
xmr1   N1    N1    VIN   VIN   sg13_hv_pmos w=8u   l=1u          ; replica of MCD
xmr2   VBH   VBH   N1    VIN   sg13_hv_pmos w=16u  l=0.45u ng=2  ; replica of MCG
xmrs   VBH   IBN   VSS   VSS   sg13_hv_nmos w=5.5u l=2u          ; 0.7 uA, long so VIN moves it little
xcbh   VBH   VIN               cap_cmim     w=18u  l=18u     ; 0.5 pF, holds VBH against the QH swing

* Degenerated mirror into Y, 4x by size. Its gain is 1.1x to 2.7x at
* 0.1 uA, about 9x at 10 uA and 15x at 20 uA (DC sweep of MD, R_D and
* MPD1 alone, Y at 0.8 V, tt, -40 to 105 C), so the pull-down grows faster
* than the shortfall.
xmd    PD    PD    SD    VSS   sg13_hv_nmos w=2u   l=0.45u       ; diode of the 4x mirror
xrd    SD    VSS   VSS         rppd         w=0.5u l=26u     ; 13.5 kOhm at tt, flat over temperature
xmpd1  Y     PD    VSS   VSS   sg13_hv_nmos w=10.6u l=0.6u ng=2 ; at 0.45 um DIBL raised its idle gain with VIN

* -----------------------------------------------------------------------------
* Release clamp and pull-up of Y
* -----------------------------------------------------------------------------

* Current that M1 carries beyond I_B leaves X through the MXD diode and is
* mirrored into a VOUT clamp and a Y pull-up. X rests near 0.37 V, where
* the diode is off.
xmxd   X     X     VSS   VSS   sg13_hv_nmos w=2u   l=0.45u
xmxc   VOUT  X     VSS   VSS   sg13_hv_nmos w=80u  l=0.45u ng=8  ; 40x clamp, returns VOUT within 10 us
xmxu   PU    X     VSS   VSS   sg13_hv_nmos w=4u   l=0.45u
xmud   PU    PU    VIN   VIN   sg13_hv_pmos w=5u   l=0.45u
xmpu   Y     PU    VIN   VIN   sg13_hv_pmos w=20u  l=0.45u ng=2  ; 8x

.ends dinlo_fvf
