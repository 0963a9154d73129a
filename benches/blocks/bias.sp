dinlo_bias block testbench
* =============================================================================
* bias.sp                   Bias block start-up and output currents
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and enable
* -----------------------------------------------------------------------------

vvin   vin      0        {vdd}
ven    ensrc    0        pulse(0 {vdd} 1u 10n 10n 1 2)
ren    ensrc    en       10k

xdut   vin 0 en enb ibn_ea ibp_ea ibn_sh ibn_fvf ibp_fvf dinlo_bias
cenb   enb      0        100f

* -----------------------------------------------------------------------------
* User diodes
* -----------------------------------------------------------------------------

vmea   ibn_ea   dea      0
xlea   dea      dea      0     0     sg13_hv_nmos w=2u l=2u
vmsh   ibn_sh   dsh      0
xlsh   dsh      dsh      0     0     sg13_hv_nmos w=2u l=2u
vmfvf  ibn_fvf  dfvf     0
xlfvf  dfvf     dfvf     0     0     sg13_hv_nmos w=2u l=2u

vmpea  pea      ibp_ea   0
xlpea  pea      pea      vin   vin   sg13_hv_pmos w=4u l=2u
vmpfvf pfvf     ibp_fvf  0
xlpfvf pfvf     pfvf     vin   vin   sg13_hv_pmos w=4u l=2u

.control
set num_threads=1
tran 5n 10u

* -----------------------------------------------------------------------------
* Currents at 8 us
* -----------------------------------------------------------------------------

meas tran ibn_ea_a   find i(vmea)   at=8u
meas tran ibn_sh_a   find i(vmsh)   at=8u
meas tran ibn_fvf_a  find i(vmfvf)  at=8u
meas tran ibp_ea_a   find i(vmpea)  at=8u
meas tran ibp_fvf_a  find i(vmpfvf) at=8u
meas tran ivin_a     find i(vvin)   at=8u
let ibn_ea_ua  = ibn_ea_a*1e6
let ibn_sh_ua  = ibn_sh_a*1e6
let ibn_fvf_ua = ibn_fvf_a*1e6
let ibp_ea_ua  = ibp_ea_a*1e6
let ibp_fvf_ua = ibp_fvf_a*1e6
let ivin_ua    = -ivin_a*1e6

* -----------------------------------------------------------------------------
* Leakage before enable
* -----------------------------------------------------------------------------

meas tran off_ea   find i(vmea)   at=0.8u
meas tran off_sh   find i(vmsh)   at=0.8u
meas tran off_fvf  find i(vmfvf)  at=0.8u
meas tran off_pea  find i(vmpea)  at=0.8u
meas tran off_pfvf find i(vmpfvf) at=0.8u
meas tran off_vin  find i(vvin)   at=0.8u
let ioff_na = 1e9*max(max(max(abs(off_ea), abs(off_sh)), max(abs(off_fvf), abs(off_pea))), max(abs(off_pfvf), abs(off_vin)))

* -----------------------------------------------------------------------------
* Enable to 90 % current
* -----------------------------------------------------------------------------

let above = i(vmfvf) - 0.9*ibn_fvf_a
meas tran t90 when above=0 rise=1
let t_up_us = (t90 - 1u)*1e6

print ibn_ea_ua ibp_ea_ua ibn_sh_ua ibn_fvf_ua ibp_fvf_ua ivin_ua ioff_na t_up_us
.endc

.end
