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
xmz    Z     Y     VIN   VIN   sg13_hv_pmos w=2.5u l=0.45u   ; trades cold 5 mA margin against hot
xmen   Y     EN    VIN   VIN   sg13_hv_pmos w=2u   l=0.45u   ; pass off while EN low

* -----------------------------------------------------------------------------
* Droop pull-down of Y
* -----------------------------------------------------------------------------

* An M1 copy of six fingers against about 75 % of its current. Once a
* droop cuts the copy below 9 uA, the shortfall flows in the MQ diode and is
* multiplied by 32 into Y, so the pull-down is proportional and idles at zero.
* The copy is close to saturation at rest, so Q has a high gain. Its gate is
* taken from VG through an RC to keep the Miller current off VG, which
* otherwise costs 15 deg of fast-loop margin at 10 uA and -40 C.
xm1b   Q     GB    VSENSE VSENSE sg13_hv_pmos w=48u  l=0.45u ng=6
xrgb   VG    GB    VSS         rhigh        w=0.5u l=360u    ; 1 MOhm
xcgb   GB    VSS               cap_cmim     w=26u  l=26u     ; 1 pF holds GB through a droop
xmq0   Q     IBN   VSS   VSS   sg13_hv_nmos w=36u  l=1u    ng=9   ; 9 uA, more idles on under mismatch
xmqd   Q     Q     VOUT  VOUT  sg13_hv_pmos w=2u   l=0.45u
xmq    PD    Q     VOUT  VOUT  sg13_hv_pmos w=8u   l=0.45u        ; 4x, 6x rang on the extracted core
xmd    PD    PD    VSS   VSS   sg13_hv_nmos w=2u   l=0.45u
xmdr   PD    IBN   VSS   VSS   sg13_hv_nmos w=2u   l=1u           ; 0.5 uA reset of PD
xmpd1  Y     PD    VSS   VSS   sg13_hv_nmos w=16u  l=0.45u ng=2   ; 8x, 12x rings in the tail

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
