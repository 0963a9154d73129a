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

The top cell `dinlo` (spice/dinlo.spice) has the following ports. The digital
pins are static CMOS inputs referred to VIN.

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
for the loop testbench.

## 2. Results

The following figures come from `signoff run signoff/dinlo.toml` on the
schematic with estimated wire loads, over the tt (3.3 V, 27 C), slow (ss,
2.7 V, -40 C, resistors and MIM wcs) and fast (ff, 3.6 V, 105 C, resistors and
MIM bcs) corners, each at VIN of 2.7 V and 3.6 V and at -40 C and 105 C unless
the row names fewer. The worst value and where it occurs are given.

| Row | Limit | Worst | Where | Testbench | Status |
|-----|-------|-------|-------|-----------|--------|
| VOUT error at tt, code 16 | at most 10 mV | 1.0 mV | tt | dc | met |
| VOUT error untrimmed, code 16 | at most 45 mV | 3.2 mV | fast, 105 C, 3.6 V | dc | met |
| VOUT error after trim, under mismatch | at most 10 mV | 4.0 mV | fast, sample 8 of 10 | trim | met |
| Untrimmed spread, mean +- 3 sigma | -45 mV to 48 mV | -33.0 mV to 44.5 mV | fast, 10 samples | trim | met (stretch) |
| Load regulation, 10 uA to 5 mA | at most 6 mV | 0.006 mV | fast, 105 C, 3.6 V | dc | met |
| Quiescent current, no load | at most 120 uA | 77.4 uA | tt | iq | met |
| Undershoot, 10 uA to 5 mA in 10 ns | at most 100 mV | 96.9 mV | slow, 105 C, 2.7 V | step | met |
| Undershoot, stretch goal | at most 60 mV | 96.9 mV | slow, 105 C, 2.7 V | step | missed (stretch) |
| Settle, error from 1 us after the step | at most 10 mV | 9.6 mV | slow, 105 C, 2.7 V | step | met |
| Fast-loop phase margin, 10 uA and 5 mA | at least 45 deg | 46.9 deg | fast, 5 mA, -40 C, 2.7 V | loop | met |
| Outer-loop phase margin, 10 uA and 5 mA | at least 45 deg | 79.7 deg | fast, 10 uA, -40 C, 2.7 V | loop | met |
| Supply rejection at 10 kHz, 5 mA | at least 40 dB | 45.1 dB | fast, 105 C, 3.6 V | psrr | met |
| Supply rejection at 1 MHz, 5 mA | at least 20 dB | 30.9 dB | slow, -40 C, 2.7 V | psrr | met (stretch) |
| Start-up to 2 %, no load and 240 Ohm | at most 20 us | 6.4 us | slow, no load, 105 C, 2.7 V | startup | met |
| VOUT error 20 us after a 100 us VIN ramp | at most 24 mV | 0.034 mV | slow, -40 C, 2.7 V | ramp | met |
| Model against transistors on undershoot | at most 20 % | none | | model | not built |

The testbenches print more figures than the rows judge. The release
overshoot on the 5 mA to 10 uA step is 66 to 84 mV (step, worst at slow,
-40 C, 2.7 V), and the peak VOUT at start-up is at most 1.215 V (startup,
fast, 240 Ohm, -40 C, 3.6 V). The fast loop crosses at 1.3 MHz to 1.9 MHz at
10 uA and at 4.1 MHz to 6.8 MHz at 5 mA, and the outer loop at 114 kHz to
190 kHz (loop, all corners).

With these figures `signoff run` ends in SIGNOFF OPEN: the model row stands in
signoff/pending with the parts that are not built yet (core layout, Verilog-A
model, planted faults, datasheet), and no release can be cut while any does.

## 3. Tools and commands

The project needs these tools, which the machine image provides:

| Tool      | Use                                                                  |
|-----------|----------------------------------------------------------------------|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice   | every testbench, with the PSP and R3 models of the PDK               |
| IHP SG13G2 PDK 0.3.0 | device models under `$PDK_ROOT/ihp-sg13g2`                |
| Python 3  | the trim procedure and its tests, in a venv under build/ (numpy, scipy, pytest, matplotlib) |

Two commands do all the set-up, each making the venv first:

    make regulator      # the regulator's testbenches at the typical corner, and a two-sample trim run
    make check          # pytest, then `signoff run` on every configuration in signoff/, then the open items

`make sim BENCH=step CORNER=slow` runs one testbench at one corner while
designing, and `make divider` regenerates spice/dinlo_divider.spice from
scripts/dinlo_divider_gen.py. CI runs `.ci/run`, which installs what it uses and
calls `make check`.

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
picks the code nearest 1.200 V, and holds it at 2.7 V and 3.6 V, at -40 C,
27 C and 105 C, and at 10 uA and 5 mA.

The following simulator settings apply to every run. Each is a convergence aid
and is not part of the circuit.

| Setting | Where | Reason |
|---------|-------|--------|
| `rshunt=1e12` | all runs | a 1 TOhm shunt on every node (1.2 pA at 1.2 V) lets ngspice through start-up transients that otherwise stop with a time step too small |
| `itl1=1000 itl2=1000` | all runs | more Newton iterations for the operating points |
| `.nodeset` near the regulating solution, and `optran` with a 20 us supply ramp | loop and psrr | the bias start-up and the integrating EA also admit dead DC solutions; where Newton fails, the operating point is the regulator's own power-up |
| maximum time step 5 ns to 20 ns | transient testbenches | fast internal edges at start-up |

Every figure above comes from the schematic with estimated wire loads (the
kit's `cparasitic` on the nets between blocks and on X, Y and VG). No layout is
drawn yet, so nothing is extracted, and no Verilog-A model exists yet. What is
not met or not built stands in signoff/pending, which CI prints.

## 5. References

The topology follows *Innovative Solutions for LDO Design Challenges in the Era
of Expanding 3D NAND Flash Arrays: A Multi-Loop FVF Driver Topology Approach*
(MS thesis, IIIT Hyderabad, 2024), chapters 2.6 and 3.1 to 3.4 for the FVF
driver, the NMOS common-gate stage and the V_SG cancellation, and chapter 4.1
for the two-loop structure. The memory-rail transient figures of merit follow
*Design of Fast Transient Response Digital Low-Dropout Regulator for Advanced
Memory Application* (PhD dissertation, Seoul National University, 2023).
