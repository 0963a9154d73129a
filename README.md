# Dinlo

Dinlo is a trimmed, capacitor-stable low-dropout regulator hard macro on IHP
SG13G2. It supplies the 1.200 V rail of a microcontroller's embedded memory
array from a 2.7 V to 3.6 V input over -40 C to 105 C, for loads of 10 uA to
5 mA into a 1 nF array capacitance behind its grid resistance. Every device is
an sg13_hv transistor or a kit passive (rhigh, rppd, MIM).

Two loops share the output. The fast loop is a flipped voltage follower (FVF)
whose input device M1 senses VOUT at its source. An NMOS common-gate device M2
carries the error current from node X to the pass-device gate Y, so X stays at
a fixed level and its current sink never starves at heavy load. A PMOS level
shifter at the current density of M1 drives the gate of M1 from VCTRL, so
V_SG cancels and VOUT follows VCTRL. The slow outer loop is a folded-cascode
error amplifier that compares the divided output with the 0.600 V reference and
integrates on C_CTRL. A 5-bit trim moves the divider tap in 3 mV steps.

```
 VREF --Rsrc--+                      VIN
              |                       |
          +---v----+  VCTRL  +--------+--------------------------+
 FB ----->|  EA    |-------->| SHIFT: M_LS diode, cascoded I_LS  |
   ^      | C_CTRL |         |        C_VG from VG to VCTRL  ->VG|
   |      +--------+         | FVF:  M1 (src VSENSE, gate VG)    |
   |                         |       X -> M2 (CG) -> Y           |
   |      +--------+         |       Y -> pass MP -> VOUT        |
   +------|DIVIDER |<--VOUT--|       Y -- C_Z -- (R_Z||M_Z) -- VIN
          |rhigh,  |         |       droop pull-down of Y,       |
 TRIM --->|32 taps |         |       X-driven pull-up and clamp  |
          +--------+         +-----------------------------------+
 EN ----> BIAS (beta multiplier, start-up)   dinlo_core
```

## 1. Ports

The top cell `dinlo` has the following ports, drawn as 4 um TopMetal2 pads
along its bottom edge (doc/datasheet.rst, section 3, gives their places).
The digital pins are static CMOS inputs referred to VIN.

| Port         | Direction | Range                         | Function                                   |
|--------------|-----------|-------------------------------|--------------------------------------------|
| VIN          | supply    | 2.7 V to 3.6 V                | input supply, pass-device source           |
| VSS          | ground    | 0 V                           | ground and substrate                       |
| VOUT         | output    | 1.200 V, 10 uA to 5 mA        | regulated rail                             |
| VSENSE       | input     | tied to VOUT                  | FVF sense, the source of M1                |
| VREF         | input     | 0.600 V through its source    | outer-loop reference, a MOS gate           |
| EN           | input     | 0 or VIN                      | high enables, low turns the pass device off |
| TRIM4..TRIM0 | input     | 0 or VIN                      | offset-binary trim code, 16 is nominal     |

The blocks are one file each in spice/. The leaf cells that sign-off lists are
`dinlo_bias`, `dinlo_ea`, `dinlo_core` (which holds `dinlo_shift` and
`dinlo_fvf`) and `dinlo_divider`. `dinlo_loops` brings both feedback points out
for the loop testbench. spice/dinlo_top.spice is the drawn top cell's LVS
schematic, the four leaves wired directly; spice/dinlo.spice wraps
`dinlo_loops` with the wire loads between blocks for the regulator's
benches.

## 2. Results

The following figures come from `signoff run --release signoff/dinlo.toml`,
as CI runs it on a clean clone. Every row runs on the extracted netlists
(capacitance only) of all four leaves, `dinlo_bias`, `dinlo_ea`,
`dinlo_core` and `dinlo_divider`. The leaves are joined by the wire loads
between blocks of spice/dinlo.spice, which are the capacitances of the
drawn top cell's wiring from its flat extraction (design notes 4.10); the
undershoot on the flat extraction of the whole macro is given below. The
corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C,
resistors and MIM wcs) and fast (ff, 3.6 V, 105 C, resistors and MIM bcs),
each at VIN of 2.7 V and 3.6 V and at -40 C and 105 C unless the row names
fewer. The worst value and where it occurs are given. The datasheet is
doc/datasheet.rst.

| Row | Limit | Worst | Where | Testbench | Status |
|-----|-------|-------|-------|-----------|--------|
| VOUT error at tt, code 16 | at most 10 mV | 0.6 mV | tt | dc | met |
| VOUT error untrimmed, code 16 | at most 45 mV | 2.2 mV | fast, 105 C, 3.6 V | dc | met |
| VOUT error after trim, under mismatch | at most 10 mV | 2.6 mV | fast, sample 1 of 10 | trim | met |
| Untrimmed spread, mean +- 3 sigma | -45 mV to 48 mV | -21.4 mV to 20.1 mV | slow, 10 samples | trim | met (stretch) |
| Load regulation, 10 uA to 5 mA | at most 6 mV | 0.005 mV | fast, 105 C, 3.6 V | dc | met |
| Quiescent current, no load | at most 120 uA | 89.6 uA | tt | iq | met |
| Undershoot, 10 uA to 5 mA in 10 ns | at most 100 mV | 87.2 mV | slow, 105 C, 2.7 V | step | met |
| Undershoot, stretch goal | at most 60 mV | 87.2 mV | slow, 105 C, 2.7 V | step | missed (stretch), out of reach after three attempts (design notes 2.22) |
| Settle, error from 1 us after the step | at most 10 mV | 7.7 mV | fast, 105 C, 2.7 V | step | met |
| Fast-loop phase margin, 10 uA and 5 mA | at least 45 deg | 56.5 deg | fast, 5 mA, 105 C, 3.6 V | loop | met |
| Outer-loop phase margin, 10 uA and 5 mA | at least 45 deg | 83.1 deg | fast, 10 uA, -40 C, 2.7 V | loop | met |
| Supply rejection at 10 kHz, 5 mA | at least 40 dB | 46.5 dB | fast, 105 C, 3.6 V | psrr | met |
| Supply rejection at 1 MHz, 5 mA | at least 20 dB | 28.0 dB | slow, -40 C, 2.7 V | psrr | met (stretch) |
| Start-up to 2 %, no load and 240 Ohm | at most 20 us | 11.9 us | slow, no load, 105 C, 2.7 V | startup | met |
| VOUT error 20 us after a 100 us VIN ramp | at most 24 mV | 0.001 mV | fast, -40 C, 2.7 V | ramp | met |
| Model against transistors on undershoot | at most 20 % | 1.2 % | fast (model 77.9 mV, transistors 78.8 mV) | model | met |

The ten trim samples a corner are a draw of the kit's mismatch. A sample
is an ngspice seed, and the mismatch is drawn device by device through the
netlist, so a change of the devices draws every sample anew. The damped
droop path (design notes 2.20) moved the band from -20.7 mV to 21.1 mV to
-19.4 mV to 15.5 mV, the drawn leaves to -15.4 mV to 13.1 mV, and the
core redrawn with wider VIN tracks to -21.4 mV to 20.1 mV, while the
nominal output stayed at 0.607 mV (`dc`, code 16, tt).

The three planted circuit faults are drawn in the layout scripts of their
blocks, because a patch to a drawn block's netlist changes only what LVS
compares, and the regulator's rows catch each on its extracted netlist:
the bias resistor drawn at half length by iq (1318 uA), the riser to the
tap strips drawn from the wrong head of the last upper unit, which leaves
the upper leg one unit short, by vout_typ (35.3 mV, and the model's
output moves with it by 35.9 mV, design notes 4.8), and the tap tree's
last level drawn with its gate wires swapped by vout_typ (47.4 mV).

Each drawn leaf is held alone in a configuration of its own, kind analog,
with its limits file beside it: `signoff/dinlo_core.toml` (locked limits),
`signoff/dinlo_bias.toml`, `signoff/dinlo_ea.toml` and
`signoff/dinlo_divider.toml`. Each requires zero DRC errors in the kit's
KLayout deck on one thread and an LVS match, and judges one row on its
extracted netlist from its own testbench at tt, slow and fast. The figures
come from `signoff run --release` of each.

| Leaf | Row or check | Limit | Worst | Where | Status |
|------|--------------|-------|-------|-------|--------|
| every leaf | DRC, the kit's KLayout deck | no error | no violation | each leaf | met |
| every leaf | LVS, Magic and Netgen | a match | 36 devices and 9 ports (bias), 46 and 8 (EA), 66 and 9 (core), 168 and 9 (divider) | each leaf | met |
| dinlo_core | Fast-loop margin of the core alone, 10 uA and 5 mA | at least 45 deg | 55.9 deg | fast, 5 mA, 105 C, 3.6 V | met |
| dinlo_bias | Unit current (IBN_FVF) over VIN and temperature | 0.67 uA to 1.6 uA | 0.743 uA (1.455 uA at most) | slow, -40 C, 2.7 V | met |
| dinlo_ea | EA transconductance | 18 uS to 22 uS | 19.11 uS (19.43 uS at most) | fast | met |
| dinlo_divider | Tap at code 16, VOUT held at 1.2 V | 0.59925 V to 0.60075 V | 0.59997 V (0.59998 V at most) | slow | met |
| dinlo_core | Layout fault (M_LS drawn at 0.5 um) | caught | caught by LVS | tests/faults/mls_length.patch | met |
| dinlo_bias | Layout fault (resistor drawn at half length) | caught | caught by LVS | tests/faults/bias_resistor_half.patch | met |
| dinlo_divider | Layout faults (tree's last level swapped, upper leg one unit short) | caught | caught by LVS | tests/faults/divider_*.patch | met |

Each band is the design's own, with its reason in the limits file: the bias
band widens the span that the regulator was signed off with by about 10 %,
the EA band is the 20 uS of the accuracy budget within 10 %, and the
divider band holds code 16 within half a trim step. The bias resistor and
the EA's degeneration resistors are drawn as ten straight pieces each, and
their netlists give the pieces too, at lengths that make up for the heads
of each piece (design notes 4.7). The leaves measure 10,553 um^2 (bias),
36,500 um^2 (EA), 62,355 um^2 (core) and 8,868 um^2 (divider); their
matching is given in doc/datasheet.rst, section 2, and drawn in
doc/*_layout.png. The extractions hold 369 fF (bias), 647 fF (EA), 1642 fF
(core) and 437 fF (divider) of wiring capacitance (signoff's
`CELL.wiring_fF`). The core alone gives 55.9 deg at the point where the
regulator gives 56.5 deg (fast, 5 mA, 105 C, 3.6 V).

The whole macro is drawn by layout/dinlo.py as the top cell `dinlo`: the
four leaves as instances, every wire between them, the power, a substrate
ring around the core and the pins, with its LEF abstract
(build/lef/dinlo.lef, from the same script). `signoff/dinlo_top.toml`
lists the top cell alone, so DRC, LVS and extraction run on the flattened
macro, and its row runs the regulator's own step testbench on the flat
extraction at the two points of review R18 (limits in
`signoff/dinlo_top.limits.toml`). The figures come from `signoff run
--release signoff/dinlo_top.toml`; they are the only figures of this README
from the flat extraction of the whole macro.

| Check or row | Limit | Worst | Where | Status |
|--------------|-------|-------|-------|--------|
| DRC, the kit's KLayout deck, flat | no error | no violation | dinlo | met |
| LVS against spice/dinlo_top.spice | a match | 316 devices and 11 ports | dinlo | met |
| LEF: size, each pin on its own net's metal, all metal under a PIN or OBS | pass | 388.63 um by 385.685 um, 11 pins | build/lef/dinlo.lef | met |
| Area (signoff's `dinlo.area_um2`) | none | 148,846 um^2 (leaves 118,276 um^2) | dinlo | recorded |
| Undershoot, 10 uA to 5 mA in 10 ns, flat extraction | at most 100 mV | 87.3 mV (87.2 mV on the leaves and wrapper) | slow, 105 C, 2.7 V | met |
| Undershoot, 10 uA to 5 mA in 10 ns, flat extraction | at most 100 mV | 76.0 mV | tt | met |
| Layout fault (VSENSE joined to the VOUT strap) | caught | caught by LVS | tests/faults/top_vsense_short.patch | met |

The VIN and VOUT wiring of the top cell and of the core is sized by the
kit's current density rules at 105 C (design notes 4.10).

The droop path and the fast loop are also held under mismatch, in a
configuration of the project's own, `signoff/dinlo_mismatch.toml` (kind
models, with its limits in `signoff/dinlo_mismatch.limits.toml`). Each row
runs 24 fixed-seed samples on the extracted core and holds only if every
sample holds. The figures come from `signoff run --release
signoff/dinlo_mismatch.toml`.

| Row | Limit | Where | Least | Greatest | Sigma | Testbench | Status |
|-----|-------|-------|-------|----------|-------|-----------|--------|
| Fast-loop margin, 10 uA, every sample | at least 45 deg | fast, -40 C, 2.7 V | 62.03 deg | 64.81 deg | 0.65 deg | loop_fast | met |
| Fast-loop margin, 5 mA, every sample | at least 45 deg | fast, -40 C, 2.7 V | 58.04 deg | 59.89 deg | 0.44 deg | loop_fast | met |
| Undershoot, every sample (own row, tightened) | at most 96 mV | slow, 105 C, 2.7 V | 82.55 mV | 94.21 mV | 2.99 mV | step | met |
| Settle, every sample | at most 10 mV | slow, 105 C, 2.7 V | 6.28 mV | 8.14 mV | 0.49 mV | step | met |
| Ring decay, every sample (own row) | at most 0.5 | slow, 105 C, 3.6 V | 0.375 | 0.462 | 0.023 | step | met |
| Ring decay, every sample (own row) | at most 0.5 | slow, 105 C, 2.7 V | 0 | 0.413 | 0.128 | step | met |

Run once on the earlier detector, the margin row failed in sample 17
(15.0 deg at 10 uA, -9.2 deg at 5 mA) and the undershoot row in six samples
(up to 104.2 mV), design notes 2.14; run on the undamped droop path, the
ring row failed in all 24 samples (0.819 to 0.887 at 3.6 V), design notes
2.20. The drawn leaves redrew every sample, and the undershoot row held
its 96 mV with 0.23 mV to spare in sample 1 once the bias resistor's
pieces restored 1 uA (design notes 4.9); the core redrawn with wider VIN
tracks redrew them again, and the row now holds with 1.79 mV to spare in
sample 22 (design notes 4.10). The mismatch configuration and the
four leaves' configurations end in SIGNOFF PASS with the release bars; the
regulator's ends in SIGNOFF OPEN, because four damping rows of its own are
open (below). The top cell's configuration ends in SIGNOFF PASS too.

The engaged droop path closes a loop of its own, which the small-signal
loop rows see only idle. Rows of the project's own in
`signoff/dinlo.toml` judge its ring on every load step: `ring_decay`, the
per-half-cycle decay of VOUT after the first dip (0.5 for a damping ratio
near 0.22), and `ring_late_mv`, the largest move against the recovery from
0.5 us to 1 us after the edge (dinlo/ring.py, design notes 2.20). They run
at every corner, VIN and temperature, at partial steps, in a step pattern
(benches/pattern.sp, dinlo/pattern.py) and at 0.5 nF and 4 nF. The figures
come from the same `signoff run --release signoff/dinlo.toml`, extracted
core, 5 ns time step (a 1 ns step moves them by at most 0.013 of decay and
0.5 mV, design notes 3.18).

| Row | Limit | Worst | Where | Testbench | Status |
|-----|-------|-------|-------|-----------|--------|
| Ring decay, 10 uA to 5 mA | at most 0.5 | 0.426 | slow, 105 C, 3.6 V | step | met |
| Late ring, 10 uA to 5 mA | at most 2 mV | 0.22 mV | fast, -40 C, 2.7 V | step | met |
| Ring decay after the release | at most 0.5 | 0 | every point | step | met |
| Late rise after the release | at most 2 mV | 2.83 mV | fast, -40 C, 3.6 V | step | open, out of reach after three attempts |
| Ring decay and late ring, 1 mA and 2.5 mA steps | 0.5 and 2 mV | 0 and 0.002 mV | slow, 105 C and fast, -40 C, 2.7 V | step | met |
| Undershoot and settle, 1 mA and 2.5 mA steps | 100 mV and 10 mV | 56.3 mV and 5.5 mV | slow, 105 C and fast, -40 C, 2.7 V | step | met |
| Ring decay, 4 nF array | at most 0.5 | 0 | slow, 3.6 V, -40 C and 105 C | step | met |
| Ring decay, 0.5 nF array | at most 0.5 | 0.692 | slow, 105 C, 3.6 V | step | open, out of reach after three attempts |
| Late ring, 0.5 nF and 4 nF | at most 2 mV | 0 mV | slow, 3.6 V, -40 C and 105 C | step | met |
| Later undershoot of the step pattern | at most 100 mV | 87.7 mV | slow, 105 C, 2.7 V | pattern | met |
| Later undershoot beyond the first | at most 5 mV | 0.53 mV | slow, 105 C, 2.7 V | pattern | met |
| Ring decay over the pattern | at most 0.5 | 0.384 | slow, 105 C, 2.7 V | pattern | met |
| Second overshoot after a release of the pattern | at most 2 mV | 2.10 mV | slow, -40 C, 2.7 V | pattern | open, out of reach after three attempts |
| PD left raised once VOUT is back | at most 20 mV | 80.3 mV | slow, -40 C, 2.7 V | pattern | open, out of reach after three attempts |

The undershoot at 0.5 nF is recorded, not limited: 113.9 mV at 105 C and
93.9 mV at -40 C. The four open rows are in signoff/pending with their
figures and three recorded attempts each (design notes 2.20 and 2.21): the
late rise and the pattern's two rows come from the dip that follows the
release overshoot, and the 0.5 nF ring from the higher crossing of the
engaged loop on half the array. On the undamped path the ring decay read
up to 0.937 and 0.5 nF limit-cycled.

The testbenches print more figures than the rows judge. The following table
gives those that the design holds to a target of its own. All come from the
same runs, on the extracted core, except the capacitance range.

| Figure | Target | Worst | Where | Testbench | Status |
|--------|--------|-------|-------|-----------|--------|
| Undershoot at every corner | at most 88 mV | 87.2 mV (best 67.1 mV) | slow, 105 C, 2.7 V | step, `undershoot_mv` | met |
| Release overshoot, 5 mA to 10 uA | at most 60 mV | 80.8 mV (best 62.1 mV) | slow, -40 C, 2.7 V | step, `overshoot_mv` | missed, out of reach after three attempts and one on the damped path (design notes 2.11, 2.23); 0.05 mV above the undamped path |
| Release settle, error 1 us to 10 us after the release | at most 10 mV | 9.99 mV | tt, -40 C, 3.6 V, 1 nF array | step, `release_settle_mv` | met at 1 nF, fails on larger arrays up to 4 nF |
| Quiescent current at tt | at most 90 uA | 89.6 uA | tt | iq, `iq_ua` | met |
| Shutdown current, EN low for 22 us | none | 3.0 nA | tt | iq, `ioff_na` | printed |
| Peak VOUT at start-up | none | 1.202 V | fast, no load, 105 C, 3.6 V | startup, `peak_v` | printed |
| Engaged-loop margin, MCG near 3 uA and 8 uA | none | 25.9 deg at 35.1 MHz | tt, 8 uA | `make droop-loop` | recorded (design notes 2.20) |
| Undershoot for 5 mA in 1 ns to 30 ns | none | 88.6 mV at 1 ns (81.6 mV at 30 ns) | slow, 105 C, 2.7 V | `make step-records` | recorded (doc/step_records.rst) |
| Undershoot for 1 mA and 2.5 mA in 10 ns | none | 32.2 mV and 56.6 mV, no ring | slow, 105 C, 2.7 V | `make step-records` | recorded (doc/step_records.rst) |
| Array capacitance that keeps 45 deg | 1 nF at least | 0.5 nF to 4 nF | each corner at its own point | `make cload` | met |
| Array capacitance that keeps 100 mV of undershoot | 1 nF at least | 1 nF to 4 nF | each corner at its own point | `make cload` | met |

The fast loop crosses at 1.5 MHz to 2.0 MHz at 10 uA and at 6.8 MHz to
8.7 MHz at 5 mA, and the outer loop at 58 kHz to 94 kHz (loop, all corners).
The capacitance sweep (doc/cload.rst, extracted damped core) gives at
least 48.8 deg over 0.5 nF to 4 nF (fast, 5 mA, 0.5 nF) and 52.2 deg at
4 nF (tt, 10 uA), against 42.8 deg at 4 nF on the earlier core; the
undershoot exceeds 100 mV at 0.5 nF only (104.1 mV to 107.2 mV). It runs
each corner at its own supply and temperature only, so its range is an
upper bound for the crossings.

signoff/pending, which CI prints, holds the release overshoot, a figure of
the design's own that analysis and three recorded attempts show out of
reach (design notes 2.11), now 0.05 mV above the undamped path's, with one
more attempt on the damped path that met 60 mV only at 106 uA of quiescent
current (design notes 2.23);
the four damping rows above that three recorded attempts each leave open;
the stretch undershoot of the specification, 87.2 mV against 60 mV, which
a budget and three recorded attempts show out of reach on this droop path
(design notes 2.22: VOUT droops about 50 mV before the pull-down of Y
delivers, 24.9 mV of it by the end of the 10 ns edge, and 37.3 mV more
while Y slews, and every attempt that cut these by more than 3.3 mV rang at
0.54 to 0.83 per half cycle). No other specification row is open. The mismatch
undershoot row was tightened from 100 mV to 96 mV, the worst nominal figure
plus its samples' range and 2 mV.

## 3. Tools and commands

The project needs these tools, which the machine image provides:

| Tool      | Use                                                                  |
|-----------|----------------------------------------------------------------------|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice   | every testbench, with the PSP and R3 models of the PDK               |
| KLayout   | the leaves' and the macro's layouts and the macro's LEF, as the klayout module of `$PYTHON_EXE`, with the kit's PCells |
| Magic, Netgen | extraction and LVS of the leaves and of the flat macro, run by `signoff` |
| OpenVAF   | compiles the Verilog-A model model/dinlo.va for ngspice             |
| IHP SG13G2 PDK 0.3.0 | device models, PCells and rule decks under `$PDK_ROOT/ihp-sg13g2` |
| Python 3  | the trim procedure, the model fit and their tests, in a venv under build/ (numpy, scipy, pytest, matplotlib) |

The following commands do the set-up and the runs, each making the venv first:

    make layout         # build/gds/<leaf>.gds from layout/<leaf>.py for the four leaves, then build/gds/dinlo.gds and build/lef/dinlo.lef
    make wire-loads     # the capacitance of the top cell's wiring on each net between blocks, for spice/dinlo.spice
    make regulator      # the regulator's testbenches at the typical corner, and a two-sample trim run
    make check          # pytest, then `signoff run` on every configuration in signoff/, then the open items
    make check RELEASE=--release   # the same with the release bars, as CI runs it
    make model          # build/model/dinlo.osdi from model/dinlo.va
    make model-records  # the model's sweeps at tt, slow and fast, into doc/model.rst and build/model/*.csv
    make step-records   # undershoot, settle and ring against edge time and step size, into doc/step_records.rst

Every target that simulates draws each leaf's layout first when its GDS
is missing or older than its script, so `make
regulator` and `make check` work on a fresh clone. `make sim
BENCH=step CORNER=slow` runs one testbench at one corner while designing.
`make blocks` runs the bias, EA and divider testbenches at every corner and
crossing and writes doc/blocks.rst. `make droop-loop` runs the engaged droop loop at
tt, 3.3 V, 27 C and at slow, 105 C and fast, -40 C, both at 2.7 V, for the
MCG currents in `IENGAGE` (0, 3 uA and 8 uA unless set), each point into
its own folder under build/signoff/droop_loop. `make cload` sweeps the array
capacitance and writes doc/cload.rst. `make plots` draws the datasheet's
plots (doc/plot_*.png) from runs of the step, loop, psrr, startup and trim
testbenches that it starts itself, and the capacitance plot from
build/model/cload.csv, which `make model-records` writes. `PLOTS=step` limits
it to one plot. `make datasheet` runs the testbenches at tt, 3.3 V, 27 C and
writes the characteristics table of doc/datasheet.rst from them and from the
last whole sign-off run. `make layout-png` redraws
doc/<leaf>_layout.png for the four leaves and doc/dinlo_layout.png for the
macro, and `make divider` regenerates
spice/dinlo_divider.spice from scripts/dinlo_divider_gen.py. CI runs `.ci/run`,
which installs what it uses, removes build/ and calls `make check
RELEASE=--release`, so the venv and the layout are made as a fresh clone
makes them. The seven configurations run side by side, each
with signoff's `-j` at its share of the cores (five, three and one eighths
for the regulator, the mismatch rows and each drawn leaf or the macro
alone; `CORES` overrides the count), and each one's log is printed when it
ends.

Dinlo has no synthesised logic. The trim decode is a static binary tree of hv
switches with hv inverters, so the logic checks of the sign-off (reset test,
self-checking bench, OpenROAD flow and slack) have nothing to judge.

## 4. Verification notes

Testbenches are plain ngspice decks in benches/. Every input is fed through a
source impedance with real edges, and every testbench loads VOUT with the array
model of benches/fixture.spice (1 Ohm grid resistance to 1 nF, the load current
drawn at the array node). The trim testbench is a command (dinlo/trim_bench.py)
that runs the trim procedure of dinlo/trim.py on ten fixed-seed mismatch samples
a corner. It reads VOUT at 27 C and 3.3 V for every code from one transient,
picks the code nearest 1.200 V, rejects the part if that code reads more than
2 mV away, and holds the code at 2.7 V and 3.6 V, at -40 C, 27 C and 105 C, and
at 10 uA and 5 mA.

The loop and psrr testbenches share benches/ac_start.spice. It runs their AC
analyses only when the operating point regulates: VOUT within 45 mV of
1.200 V (the untrimmed error that the trim reach covers), VCTRL from 1.15 V to 1.27 V, X from 0.24 V to 0.48 V, VIN - Y from
0.35 V to 1.30 V and IBN_FVF from 0.45 V to 0.85 V. A dead point prints no
figure, which fails the row. benches/loop_fast.sp is the fast loop of
the loop testbench alone, for the 48 mismatch runs of the margin row.
benches/droop_loop.sp takes the same loop with the droop pull-down held
engaged, MCG at `iengage`, by DC feeds behind low-passes that lie 40 times
or more below its crossings (design notes 2.19, 3.15 and 3.17). It has no
row. All three take the fast-loop
measurement from benches/fast_margin.spice. The
core-alone testbench (core_loop) feeds the
bias pins from current sources at the bias block's values for each corner and
temperature, and a servo of 10 uS into C_CTRL stands in for the EA. The
servo stays on at AC, where it crosses two decades below the fast loop.

The following simulator settings apply to every run. Each is a convergence aid
and is not part of the circuit.

| Setting | Where | Reason |
|---------|-------|--------|
| `rshunt=1e12` | all runs | a 1 TOhm shunt on every node (1.2 pA at 1.2 V) lets ngspice through start-up transients that otherwise stop with a time step too small |
| `itl1=1000 itl2=1000` | all runs | more Newton iterations for the operating points |
| `.nodeset` near the regulating solution, and `optran 0 1 1` (Newton with gmin and source stepping, then a power-up of 25 us with a 25 us supply ramp, 60 us with 20 us in core_loop) | loop, loop_fast, psrr, core_loop | the bias start-up and the integrating EA also admit dead DC solutions; where Newton fails, the operating point is the regulator's own power-up |
| maximum time step 5 ns to 20 ns, 50 ns in dc and 100 ns in trim | transient testbenches | fast internal edges at start-up; dc and trim read settled levels (doc/design_notes.rst, 3.20) |
| a trim hold run that stops with a time step too small is repeated once at 10 ns | trim | one slow sample stopped so in its cold power-up at 20 ns (doc/design_notes.rst, 3.9) |

The core (`dinlo_shift` and `dinlo_fvf`) is drawn by layout/dinlo_core.py
from the kit's PCells (doc/dinlo_core_layout.png, 180.9 um by 344.6 um,
62355 um^2). M1, M_LS and the droop copy share one row of 8 um fingers with
dummies at both ends, M_LS between the two halves of M1. The detector's
split, MSH against its diode MCD, is drawn as MSH, MCD, MSH in one row
with a dummy at each end, so the 4/5 share that sets the threshold has a
common centroid. The detector's nodes QH, PD, ND and QF take the channel
tracks farthest from Y, and its plates C_F and C_BH sit beside C_Z, not over
the detector. Every device sits in the well that its bulk names. The bias,
EA and divider are drawn by their own scripts (doc/datasheet.rst, section
2, gives each leaf's outline, area and matching). Every regulator row takes
the four extracted netlists, joined by the kit's `cparasitic` on the nets
between blocks at the capacitances that the top cell's flat extraction
gives for its wiring (`make wire-loads`, design notes 4.10). What is not met or not built
stands in signoff/pending, which CI prints.

The Verilog-A model `dinlo_va` (model/dinlo.va, doc/model.rst) has the ports
of `dinlo` and keeps the devices and nodes of both loops, the droop path and
the release clamp, each device as a fitted law. The `model` testbench
(dinlo/model_bench.py) fits it at its corner from block runs of the extracted
bias, EA, core and divider, then runs benches/step.sp on the model and on the
transistors and prints both undershoots and their difference in percent,
and the `ring_decay` and `ring_late_mv` of both runs beside them. It
writes its parameter card as dinlo_params.spice in its run folder. Its own
runs share nothing with the other testbenches. The `model_fit` testbench runs
the fit alone and has no row, and `make model-records` uses it for the
temperatures of the trim transfer. The model is held to the transistors
on the undershoot alone, so figures of the tail are read from the
transistors. doc/model.rst and its records ran on the model of the damped
core, and the transistors' capacitance sweep that they quote,
doc/cload.rst, on the damped core; each names the commit that it ran
from. They, doc/step_records.rst and the plots ran before the bias, EA and
divider were drawn, with those three from their netlists.

## 5. References

The topology follows *Innovative Solutions for LDO Design Challenges in the Era
of Expanding 3D NAND Flash Arrays: A Multi-Loop FVF Driver Topology Approach*
(MS thesis, IIIT Hyderabad, 2024), chapters 2.6 and 3.1 to 3.4 for the FVF
driver, the NMOS common-gate stage and the V_SG cancellation, and chapter 4.1
for the two-loop structure. The memory-rail transient figures of merit follow
*Design of Fast Transient Response Digital Low-Dropout Regulator for Advanced
Memory Application* (PhD dissertation, Seoul National University, 2023).
