dinlo_divider block testbench
* =============================================================================
* divider.sp                Divider taps, steps and leakage
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and trim pins
* -----------------------------------------------------------------------------
vin     vin    0      {vdd}
vout    vout   0      dc 1.2 ac 1
vt4     s4     0      0
vt3     s3     0      0
vt2     s2     0      0
vt1     s1     0      0
vt0     s0     0      0
rt4     s4     trim4  10k
rt3     s3     trim3  10k
rt2     s2     trim2  10k
rt1     s1     trim1  10k
rt0     s0     trim0  10k

xdut    vin 0 vout tap trim4 trim3 trim2 trim1 trim0 dinlo_divider

.control
set num_threads=1
* Results live in the const plot, because every op opens a new plot.
setplot const
let codes  = 32
let vtap   = vector(codes)
let vcold  = vector(codes)
let code   = 0
let rest   = 0
let b4     = 0
let b3     = 0
let b2     = 0
let b1     = 0
let b0     = 0
let vdrive  = 0
let istring = 0
let fpole   = 0

* -----------------------------------------------------------------------------
* Code sweep at the corner temperature
* -----------------------------------------------------------------------------
op
let const.vdrive = v(vin)
while const.code < const.codes
  let const.rest = const.code
  let const.b4   = floor(const.rest / 16)
  let const.rest = const.rest - 16 * const.b4
  let const.b3   = floor(const.rest / 8)
  let const.rest = const.rest - 8 * const.b3
  let const.b2   = floor(const.rest / 4)
  let const.rest = const.rest - 4 * const.b2
  let const.b1   = floor(const.rest / 2)
  let const.b0   = const.rest - 2 * const.b1
  alter vt4 dc = const.vdrive * const.b4
  alter vt3 dc = const.vdrive * const.b3
  alter vt2 dc = const.vdrive * const.b2
  alter vt1 dc = const.vdrive * const.b1
  alter vt0 dc = const.vdrive * const.b0
  op
  let const.vtap[const.code] = v(tap)
  if const.code = 16
    let const.istring = -i(vout)
  end
  let const.code = const.code + 1
end

* -----------------------------------------------------------------------------
* Tap pole at code 16
* -----------------------------------------------------------------------------
alter vt4 dc = const.vdrive
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
ac dec 40 10k 100g
let gain = mag(v(tap)) / mag(v(tap)[0])
meas ac fpole when gain = 0.7071 fall = 1
let const.fpole = fpole

* -----------------------------------------------------------------------------
* Same sweep at -40 C as the leakage-free reference
* -----------------------------------------------------------------------------
* The string ratio does not move with temperature, because body, segments
* and heads share one TC, so any change against -40 C is switch leakage.
option temp = -40
let const.code = 0
while const.code < const.codes
  let const.rest = const.code
  let const.b4   = floor(const.rest / 16)
  let const.rest = const.rest - 16 * const.b4
  let const.b3   = floor(const.rest / 8)
  let const.rest = const.rest - 8 * const.b3
  let const.b2   = floor(const.rest / 4)
  let const.rest = const.rest - 4 * const.b2
  let const.b1   = floor(const.rest / 2)
  let const.b0   = const.rest - 2 * const.b1
  alter vt4 dc = const.vdrive * const.b4
  alter vt3 dc = const.vdrive * const.b3
  alter vt2 dc = const.vdrive * const.b2
  alter vt1 dc = const.vdrive * const.b1
  alter vt0 dc = const.vdrive * const.b0
  op
  let const.vcold[const.code] = v(tap)
  let const.code = const.code + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
setplot const
let level = 0.6 * 1.2 / vtap
let step  = 1000 * (level[1, 31] - level[0, 30])
let beta  = vtap[16] / 1.2
let rth   = 1.2 / istring * beta * (1 - beta)
let leak  = 1000 * abs(vtap - vcold) / vtap * level

let vtap_c16_v   = vtap[16]
let step_min_mv  = vecmin(step)
let step_max_mv  = vecmax(step)
let span_lo_mv   = 1000 * (level[0] - 1.2)
let span_hi_mv   = 1000 * (level[31] - 1.2)
let istring_ua   = 1e6 * istring
let leak_err_mv  = vecmax(leak)
let tap_pole_mhz = fpole / 1e6
let tap_cap_ff   = 1e15 / (2 * pi * rth * fpole)
print vtap_c16_v step_min_mv step_max_mv span_lo_mv span_hi_mv
print istring_ua leak_err_mv tap_pole_mhz tap_cap_ff
.endc

.end
