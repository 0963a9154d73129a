.. ============================================================================
.. design_review.rst        Findings against the plan and their cover
.. ============================================================================

=======================
Dinlo plan review table
=======================

1. Result
=========

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it by hand. Seven faults were shown. The
table below gives each failing case, its severity, the fix that went into the
design and the bench or run that covers it. The benches are those of
``signoff/dinlo.toml``, run by CI at the tt, slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 10 uA to 5 mA in 10 ns. Y must fall about 0.4 V while R_Z and M_Z
       draw 80 to 130 uA and M2 pulls only I_B - I_UP = 40 uA, so the
       undershoot reaches about 300 mV and the droop area leaves VOUT high
       at 1 us.
     - serious
     - Proportional class-AB pull-down of Y. A copy of M1 with six of its
       twenty fingers is set against about 85 % of its current, and the
       shortfall is multiplied into Y. It idles at zero and engages once
       the droop passes about 15 mV.
     - ``step`` bench, ``undershoot_mv`` and ``settle_mv`` at every corner,
       VIN and temperature
   * - 2
     - 5 mA to 10 uA in 10 ns. M2 cuts off and I_UP alone lifts Y, so VOUT
       rises by hundreds of millivolts for tens of microseconds. The step
       bench had no falling edge.
     - serious
     - Current that M1 carries beyond I_B leaves X through a diode and is
       mirrored into a VOUT clamp and a Y pull-up. Both are off while X
       rests near 0.37 V.
     - ``step`` bench with both edges, ``overshoot_mv`` and
       ``release_settle_mv`` at every corner
   * - 3
     - EN rises with no load. Y falls while M1 is off, then returns at
       10 uA over C_Z, so VOUT overshoots towards VIN and takes 25 to 40 us
       to return.
     - serious
     - The pull-up and clamp of finding 2 act at start-up, and VCTRL is
       held at 0 V while EN is low.
     - ``startup`` bench at no load and 240 Ohm, ``startup_us`` and
       ``peak_v``; ``ramp`` bench with EN tied to VIN
   * - 4
     - 5 mA, every corner. VG is held only by 1/gm of M_LS, so the
       C_gs of M1 puts a pole near 20 MHz and the fast margin falls to 35
       to 41 deg.
     - serious
     - C_VG of 3 pF MIM from VG to VCTRL.
     - ``loop`` bench, ``pm_fast_deg`` at 5 mA at every corner, VIN and
       temperature
   * - 5
     - VIN from 2.7 V to 3.6 V and 10 kHz ripple at 5 mA. VCTRL is held by
       gm_EA beta = 10 uS, so every nA into it moves VOUT by 0.1 mV. A plain
       PMOS I_LS source gives 4 to 18 mV of line error and limits the 10 kHz
       rejection.
     - serious
     - Both I_LS devices cascoded from low-voltage cascode references, the
       sink's headroom at VG checked at the slow corner, and the I_LS
       mismatch carried in the trim.
     - ``dc`` bench at 2.7 V and 3.6 V, ``psrr`` bench ``psrr_10k_db`` at
       every corner, ``trim`` bench under mismatch
   * - 6
     - 10 uA at tt. The light-load margin falls as the array capacitance
       grows, because the crossover falls towards the R_Z C_Z zero.
     - moderate
     - The README states the capacitance range that keeps 45 deg.
     - ``make cload`` (``doc/cload.rst``, extracted damped core): 45 deg
       holds on both loads from 0.5 nF to 4 nF, at least 48.8 deg (fast,
       5 mA, 0.5 nF), each corner at its own supply and temperature; the
       earlier core gave 42.8 deg at 4 nF (slow, 5 mA).
   * - 7
     - Fast corner, 10 uA. The light-load margin scales with R_Z squared,
       and rhigh moves by -2300 ppm/K and 25 % over its corners.
     - moderate
     - R_Z is rppd.
     - ``loop`` bench, ``pm_fast_deg`` at 10 uA at the fast corner, 105 C

2. Review of the first cut
==========================

The first cut was reviewed from its netlists, the ``step`` waveforms at tt
and slow, the logs of every ``loop`` and ``psrr`` run, and a clean-clone CI
run. Each finding below has its fix and the run that covers it. Unless a row
says otherwise, the figures come from ``signoff run signoff/dinlo.toml`` with
the core extracted from its layout (parasitics c), at tt, slow and fast, each
at 2.7 V and 3.6 V and at -40 C and 105 C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Schematic margins of 46.9 deg (fast, 5 mA, -40 C, 2.7 V), 96.9 mV
       and 9.6 mV (slow, 105 C, 2.7 V), with no room for the wiring of X,
       Y and VG. Schematic targets were 50 deg, 88 mV and 7 mV.
     - serious
     - M_Z cut to 2.5 um, pass device at 0.4 um, C_CTRL at 20 pF, PD reset
       at 0.5 uA (design notes 2.9). The schematic then gave 52.1 deg, 86.9 mV and 4.2 mV with a 9.5 uA droop sink, which was withdrawn for the mismatch hazard of design note 2.12. On the
       extracted core the droop path first rang (2.10), which moved Q and
       PD apart in the layout and the droop gain to 32x.
     - ``loop`` and ``step``, extracted: pm_fast 51.6 deg (fast, 10 uA, -40 C, 2.7 V), undershoot 97.4 mV and settle 5.2 mV (slow, 105 C, 2.7 V). The 50 deg and 7 mV targets hold on the extracted core, the 88 mV target does not (design note 2.13)
   * - R2
     - tt step. The droop rings at 33 MHz, sits 12 to 20 mV low for 0.5 us
       while Z recovers, and the EA winds VCTRL up by 9 mV.
     - serious
     - C_CTRL doubled, so the wind-up halves. M_Z weakened, so less C_Z
       current returns into Y. Droop gain set at 32x after the ringing of
       design note 2.10. The ringing is reduced, not removed to one
       overshoot (three attempts in design note 2.10).
     - ``step``, ``settle_mv`` at most 5.1 mV (slow, 105 C, 2.7 V); about 8 mV of ringing in the tail at tt, 105 C, 2.7 V (scratch run of the extracted ``step`` deck)
   * - R3
     - 5 mA to 10 uA. +74 to +84 mV, then 22 mV low at 1 us while the pass
       device is off and the EA winds down.
     - serious
     - ``step`` prints ``release_settle_mv``. C_CTRL doubled and the clamp
       raised from 10x to 40x (design note 2.11). The overshoot target is
       not met after three attempts and stands in ``signoff/pending``.
     - ``step``: ``overshoot_mv`` 61.3 to 82.5 mV, target 60 mV missed; ``release_settle_mv`` at most 9.9 mV (tt, -40 C, 3.6 V), target 10 mV met
   * - R4
     - The AC operating points converge only by the transient fallback,
       and ``vout_op_v`` judged nothing.
     - serious
     - ``benches/ac_start.spice`` runs the AC analyses only when VOUT,
       VCTRL, X, VIN - Y and IBN_FVF lie in their regulating windows. On a
       scratch copy with the power-up cut to 2 us the old deck printed
       32.0 deg, the new one no figure. X and Y are named nets of
       dinlo_core, so the gate reads ``xdut.xcore.x`` on the extracted
       core too.
     - ``loop`` and ``psrr``, every run of the extracted core prints
       ``x_op_v`` (0.29 V to 0.43 V over the 24 runs)
   * - R5
     - Untrimmed sigma near 13 mV, a 3-sigma band of -33 to +44.5 mV.
     - moderate
     - ``doc/accuracy.rst`` splits the spread: I_LS mirrors of dinlo_shift
       89 %, EA offset 8 %, divider 3 %. The seven I_LS mirror devices were
       doubled in W and L (four times the area, same V_ov), which cut the
       I_LS imbalance from 116 nA to 45.7 nA sigma.
     - ``trim``, 10 samples a corner, extracted core: 3-sigma band within -14.1 to +18.6 mV at tt, slow and fast (before: -31.1 to +33.7 mV), error after trim at most 3.2 mV
   * - R6
     - The bias, EA and divider testbenches never ran, and the bias
       start-up was shown at no corner.
     - moderate
     - ``make blocks`` runs all three at tt, slow and fast and every
       crossing and writes ``doc/blocks.rst``.
     - 39 runs, none failed. Bias start-up at most 1.32 us. EA falling
       slew 0.370 V/us at slow, 105 C, short of the plan's 0.4 V/us
       estimate, which only served the start-up time. The ``startup`` row
       holds at every corner with 11.7 us worst against 20 us, so the slew
       was left as it is (design notes 4.2).
   * - R7
     - Two netlist styles, one start block in two benches, and a shutdown
       current read while C_Z still charged.
     - minor
     - One style in spice/. One include for the AC benches. ``iq`` reads
       the shutdown current after 22 us with EN low, which showed 11.6 uA
       in the level shifter with VBP floating; an EN switch now opens that
       branch. The r3_cmc vmax warnings are Newton trial points
       (``doc/blocks.rst``, section 5).
     - ``iq`` at tt: ``ioff_na`` 2.5 nA and ``iq_ua`` 77.4 uA

3. Review of the drawn core
===========================

The plan to draw the core was read before the layout was started. The
table below gives its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - ``core_loop`` with VCTRL fed through the EA's output resistance has
       no DC point, so the margin would be read off a dead core.
     - serious
     - A servo, limited to 0.5 uA, holds VOUT at 1.200 V during the power-up
       and is off at AC. C_CTRL and 1.76 GOhm load VCTRL. The margin is
       printed only inside the regulating windows.
     - ``signoff run signoff/dinlo_core.toml``, ``core_pm_fast`` at least 51.9 deg (fast, 10 uA, -40 C, 2.7 V), against 51.4 deg of the regulator there
   * - R9
     - ``xdut.xcore.xfvf.x`` names no net in a flat extracted core.
     - serious
     - X and Y are ports of dinlo_fvf and nets of dinlo_core, and X, Y and
       VG are labelled on Metal4 in the top cell.
     - LVS match of 56 devices and 9 ports; ``loop`` prints ``x_op_v`` on
       the extracted core
   * - R10
     - C_Z as one 141 um MIM breaks the kit's largest MIM, and a MIM split
       only in the layout fails LVS.
     - serious
     - C_Z written and drawn as four 70.5 um plates, C_CTRL as four
       57.7 um plates. Each device sits in the well its bulk names.
     - DRC with no violation and an LVS match of ``dinlo_core``
   * - R11
     - A fault patched into dinlo_fvf.spice moves nothing once the core is
       simulated from its layout.
     - serious
     - The layout fault patches ``layout/dinlo_core.py`` (M_LS drawn at
       0.5 um) with ``build = "make layout"``.
     - ``faults`` of ``signoff/dinlo_core.toml``, caught by LVS

4. Second review of the plan
============================

Two cases were found by reading the plan again. Neither was simulated by
the reviewers. Each was run here at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A pull-down idling at 2 uA with a fixed gate bias can reach only
       about 43 uA at a 100 mV droop at 105 C, short of what R_Z, M_Z and
       C_Y draw.
     - serious
     - Already handled. The pull-down is a current-mode path from a copy of
       M1 at VSENSE with 32x gain that idles at zero, so its current is not
       bound by kT/q of its own gate. At slow, 105 C, 2.7 V it idles at
       24 pA and peaks at 130 uA, with 28 uA from M2 (schematic scratch
       run with the 48x gain). Its own hazard under mismatch stands in
       ``signoff/pending``.
     - ``step``, ``undershoot_mv`` at 105 C 97.3 mV at slow, 105 C, 2.7 V and 86.1 mV at tt, 105 C, 2.7 V, extracted
   * - P2
     - A part 60 mV low reads 1.185 V at code 31, and the trim procedure
       accepted it.
     - serious
     - The procedure rejects a part whose nearest code reads more than
       2 mV from 1.200 V.
     - ``tests/test_trim.py``, parts 60 mV low and high and just beyond
       either end of the reach are rejected, and parts within 1.5 mV of
       either end are accepted

5. Review of the signed-off regulator
=====================================

The signed-off regulator was reviewed from a clean clone's CI run, the
droop path's netlist and notes, the README, the datasheet, the step and loop
plots, two mismatch runs and a transient of the failing sample. Unless a row
says otherwise, its figures come from the extracted core with the bias, EA
and divider from their netlists: ``signoff run signoff/dinlo.toml`` at tt,
slow and fast, each at 2.7 V and 3.6 V and at -40 C and 105 C, and
``signoff run signoff/dinlo_mismatch.toml`` with 24 fixed-seed samples a
point.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A mismatch sample oscillates. At fast, -40 C, 2.7 V the landed core
       gave pm_fast of -9.2 deg at 5 mA and 15.0 deg at 10 uA in sample 17
       of 24, with a sustained 12 MHz oscillation of VOUT. The droop
       pull-down idled as the difference of the copy of M1 and a sink, so
       a part could idle with its 32x path partly on.
     - serious
     - A self-referenced detector (design notes 2.15): the copy's current
       is split 1/5 and 4/5 by width between the diode MCD and MSH, whose
       gate QF holds its recent past. The split has no systematic term,
       and MCD idles off only at 9.2 sigma of the kit's mismatch at the
       worst corner. Only the 3 % idle of the common gate reaches Y.
     - ``mm_pm_fast`` of ``signoff/dinlo_mismatch.toml``, every sample:
       62.73 deg to 64.77 deg (sigma 0.55 deg) at 10 uA and 56.68 deg to
       58.98 deg (sigma 0.49 deg) at 5 mA. Run on the landed core, the row
       failed in sample 17 (design notes 2.14). ``pm_fast`` at least
       53.25 deg over the corners (slow, 5 mA, 105 C, 3.6 V)
   * - R13
     - Undershoot under mismatch at slow, 105 C, 2.7 V: 91.7 mV to
       104.2 mV on the landed core, above 100 mV in six of 24 samples,
       with the nominal 97.4 mV under one sigma from the limit.
     - serious
     - The new detector starts the pull-down 4 ns after the load edge,
       against 20 ns for the landed one (design notes 2.16), and its
       common gate passes the whole shortfall of the split into the PD
       mirror, which grows from 4x towards 20x (2.17).
     - ``step``: undershoot 66.8 mV to 84.2 mV (slow, 105 C, 2.7 V),
       within the 88 mV target; ``mm_undershoot`` 78.33 mV to 91.73 mV
       (sigma 3.34 mV), every sample within 100 mV; ``mm_settle`` 4.51 mV
       to 6.30 mV
   * - R14
     - The pending row ``tool_netlist_label`` blamed signoff for labelling
       the rows "on the schematic", while three of the four leaves are
       simulated from their netlists and the run notes say so.
     - moderate
     - The row was removed from ``signoff/pending``. The README said that
       the rows ran on the extracted core with the bias, EA and divider
       from their netlists. Since those were drawn (section 8), every row
       runs on the four extracted leaves.
     - README, section 2; ``signoff/pending``
   * - R15
     - CI took 30.4 min and 225 CPU-min with the two configurations each
       on every core (load average 15.8), before any mismatch row.
     - moderate
     - Each configuration runs with signoff's ``-j`` at its share of the
       cores (Makefile, ``SHARES``). The AC operating points start with
       Newton and gmin and source stepping, and fall back to a 25 us
       power-up instead of 60 us; no figure moved by more than 0.08 deg or
       0.04 dB (design notes 3.11). The mismatch margin runs on
       ``loop_fast``, the fast loop alone.
     - The CPU table of design notes 3.12: ``loop`` 23.9 CPU-min against
       60.7 on the landed decks, ``psrr`` 4.5 against 11.8. Clean-clone
       ``.ci/run``: 36.6 min wall and 224.3 CPU-min with the mismatch rows,
       all three configurations SIGNOFF PASS
   * - R17
     - A mirror-ratio threshold can rebuild R12: the landed 25 % margin
       shrank to about 13 % through I_B in its knee and the copy's lower
       V_DS.
     - serious
     - The ratio that sets the threshold (MCD against MSH) has both
       currents from one node at one V_SG and one V_DS. Design notes 2.15
       gives its idle margin at every corner, VIN, temperature and load
       with the systematic terms (share 0.1999 to 0.2000) and the kit's
       mismatch on top (9.2 sigma at the worst corner), and the poles of
       the fast loop with the path idle and engaged.
     - The mismatch rows of R12 and R13, every sample holding
   * - R18
     - The mismatch rows add 48 loop and 24 step runs to a CI that already
       filled 7.4 of 8 cores.
     - serious
     - ``loop_fast`` (three operating points a run instead of five) for the
       48 margin runs, the shorter AC power-up of R15, and shares of 5, 2
       and 1 eighths of the cores for the regulator, the mismatch and the
       core configurations.
     - Design notes 3.12: CPU minutes of each testbench on the landed and
       the new decks; 229.4 CPU-min in all with the 72 mismatch runs,
       against 243.7 for the landed testbenches without them
   * - R21
     - ``make regulator`` on a fresh clone stopped at once, because only
       ``.ci/run`` called ``make layout``.
     - moderate
     - The GDS and the compiled model are file targets of the Makefile, and
       every target that simulates depends on the GDS (``model-records``
       on the model as well), so it is drawn on first use.
     - ``make regulator`` on a clean clone with an empty HOME draws the
       core, then runs every testbench at tt and the two-sample trim, exit
       0 in 4.4 min

6. Found while redesigning the droop path
=========================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - After a slow supply ramp the level shifter's cascode references can
       rest with no current, VBNC and VBP holding each other up, and VCTRL
       then sat at 0.57 V to 0.70 V in ``ramp`` (design notes 1.2).
     - serious
     - A 2 um by 4 um NMOS from VIN to VBNC with its gate on IBN lifts
       VBNC while IBN sits at VIN, and is off in operation.
     - ``ramp``, every corner: error at most 0.001 mV, and the bench
       prints its error only when VCTRL lies from 1.15 V to 1.27 V
   * - D2
     - The 60 us power-up of the AC testbenches ended at half the load at
       some lengths, because ngspice's ``optran`` ramps only the DC current
       sources (design notes 3.11).
     - moderate
     - Newton with gmin and source stepping first, a 25 us power-up with a
       25 us ramp as the fallback, and a 45 mV VOUT window, the untrimmed
       error that the trim covers.
     - ``loop`` and ``psrr``: every one of the 36 corner points and the 48
       mismatch runs regulates
   * - D3
     - 10 uA to 5 mA. After the first dip VOUT rings at about 21 MHz for
       about 400 ns, its second dip 17 mV to 18 mV above the first: the
       engaged droop path closes a poorly damped loop through Y, the pass
       device and VOUT.
     - moderate
     - Closed. It is R22 of the review of section 7, where the engaged loop
       was damped (design notes 2.20) and rows of the project's own judge
       the ring at every corner, at partial steps, in a step pattern, at
       0.5 nF and 4 nF and in 24 mismatch samples.
     - Landed: dips of -84.2, -66.7, -57.9 mV at slow, 105 C, 2.7 V
       (design notes 2.15). Damped: the rows of R22 to R27 in section 7

7. Review of the droop-path redesign
====================================

The redesigned droop path was reviewed from a clean clone's CI run, the
mismatch logs, the netlist of the FVF driver, the diff of the core layout,
design notes 2.14 to 2.18 and transients of the step deck on the extracted
core at several corners, arrays and mismatch samples. One reviewer then read
the plan for the damping work. Unless a row says otherwise, the figures
below come from ``signoff run --release`` of signoff/dinlo.toml and
signoff/dinlo_mismatch.toml on the damped core (extracted, the bias, EA and
divider from their netlists). The landed figures come from the same rows run
on the landed core (design notes 2.20).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The droop response rings. At slow, 105 C, 2.7 V VOUT dips 84.2 mV,
       then 66.7, 57.9, about 50 and 43.8 mV at about 21 MHz for eight
       cycles: the engaged droop path closes a loop through Y, the pass
       device, the array and the copy of M1 with a damping ratio near 0.07.
     - serious
     - Design notes 2.19 measured the engaged loop (``droop_loop``: 8.3 deg
       at 23.1 MHz at slow, 105 C, 2.7 V, MCG 1.9 uA) and 2.20 damped it:
       MND2 and MNI at 0.5 um, C_D of 0.4 pF from VSENSE to ND, R_D as
       26 um of rppd, flat over temperature. The core was redrawn, DRC
       clean and LVS a match.
     - ``ring_decay`` at every corner, VIN and temperature: 0 to 0.423 (slow, 105 C, 3.6 V)
       (landed 0.62 to 0.937); ``ring_late`` 0 to 0.32 mV (fast, -40 C, 2.7 V). Engaged loop at
       tt, MCG 7.9 uA: 25.9 deg at 35.1 MHz (landed -24.5 deg)
   * - R23
     - A ratio of a later swing to the first dip does not measure damping.
     - serious
     - ``ring_decay`` and ``ring_late_mv`` as the review defines them, in
       dinlo/ring.py, printed by the ``step`` and ``pattern`` testbenches.
     - tests/test_ring.py and tests/test_pattern.py: damped sines of
       damping ratio 0.05, 0.2 and 0.5 read back within 0.03, with and
       without a tail; the large overshoot with a 0.06 ring, sustained and
       growing sines fail; a single overshoot reads 0; a microvolt wiggle
       does not move it; garbled input fails. A 1 ns time step against the
       benches' 5 ns: ``ring_decay`` 0.410 against 0.423 and undershoot 84.01 mV against 83.52 mV at slow, 105 C, 3.6 V (design notes 3.18)
   * - R24
     - The targets pull against each other with no order.
     - serious
     - The order of the review was followed: locked rows and 45 deg in
       every sample, then damping, then 100 mV in every sample, then 88 mV
       nominal, 50 deg and the landed release. R_D at 26 um lies between
       30 um, which failed one mismatch sample's ring, and 24 um, which
       missed 88 mV. M_Z at twice the width, which damped 0.5 nF, was not
       taken because it raised the release above the landed 81.6 mV.
     - Design notes 2.20. ``undershoot_mv`` 87.6 mV at worst (slow, 105 C, 2.7 V);
       ``pm_fast`` 56.2 deg at worst (fast, 5 mA, 105 C, 3.6 V; landed 53.25 deg); release overshoot 81.9 mV at slow, -40 C, 2.7 V, 0.3 mV above the landed figure, and the release settle 10.08 mV against its 10 mV target, both open in signoff/pending
   * - R25
     - One step judges a loop whose gain depends on its level, and the
       threshold remembers the last microseconds.
     - serious
     - Partial steps of 1 mA and 2.5 mA and a step pattern with holds of 1
       and 3 us and gaps of 1, 2, 4 and 8 us, as rows of
       signoff/dinlo.toml (benches/pattern.sp, dinlo/pattern.py).
     - Partial steps: ``ring_decay`` 0 and ``ring_late_mv`` at most 0.002 mV at 1 mA and 2.5 mA, undershoot at most 56.6 mV, settle at most 5.4 mV (landed decay 0.716 and 0.612 at 2.5 mA). Pattern: later undershoots at most 87.7 mV and at most 0.19 mV deeper than the first, ``pattern_ring_decay`` 0.381 (landed 0.959). Open:
       ``pattern_second_overshoot`` and ``pattern_pd_left`` (design notes
       2.21), in signoff/pending after three recorded attempts
   * - R26
     - The mismatch ring row sat where the ring is not worst, and its cost
       was not counted.
     - serious
     - ``mm_ring_decay`` runs 24 samples at slow, 105 C, at 3.6 V, where
       the nominal runs of the damped core ring most, and at 2.7 V, where
       the undershoot is largest, named in its limits file. The CPU table
       of design notes 3.16 counts the new rows, and the shares of cores
       were rebalanced.
     - ``mm_ring_decay`` 0.394 to 0.473 at 3.6 V and 0 to 0.410 at 2.7 V, every sample holding (landed 0.819 to 0.887 at 3.6 V, every
       sample failing); ``mm_undershoot`` 84.65 mV to 91.08 mV; ``mm_pm_fast``
       57.88 deg to 59.42 deg at 5 mA and 62.99 deg to 64.38 deg at 10 uA. CI: wall and CPU minutes in design notes 3.16
   * - R27
     - The ring is worst cold, and on a smaller array it became a limit
       cycle.
     - serious
     - R_D in rppd removed the cold rise of the mirror's gain. The rows
       judge 0.5 nF and 4 nF at slow, 3.6 V, -40 C and 105 C.
     - ``cload_ring_decay_large`` (4 nF) 0 at both temperatures; at 0.5 nF the limit
       cycle is gone but the ring decays at 0.687 (105 C) and 0.670 (-40 C) per half cycle, so
       ``cload_ring_decay_small`` stays open in signoff/pending after three
       recorded attempts and the datasheet gives 1 nF to 4 nF as the damped
       range; undershoot at 0.5 nF 113.9 mV (105 C) and 93.9 mV (-40 C), recorded

8. Found while drawing the bias, EA and divider
===============================================

The following table gives what was found while the three other leaves were
drawn, and R11 as it applied to their faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The faults patched into spice/dinlo_bias.spice and
       spice/dinlo_divider.spice change only what LVS compares once those
       blocks are drawn.
     - serious
     - Each slip is drawn in its block's layout script (the bias resistor
       at half length, the riser to the tap strips on the wrong head of the
       last upper unit, the last level's gate wires swapped), applied with
       ``build = "make layout"``. signoff extracts a layout that LVS
       refuses, so the rows simulate the drawn slip.
     - ``faults`` of ``signoff/dinlo.toml`` (``iq``, ``vout_typ``) and of
       the block configurations (LVS). Design notes 4.8: 3.27 uA, 0.61850 V
       and 0.62498 V on the blocks; the model and the transistors both move
       by 35.9 mV with the node slip
   * - L1
     - Ten straight rppd pieces of a degeneration resistor came out 1.9 %
       above one body of the same length, from the heads of each piece, and
       the EA's gm fell from 19.44 uS to 19.20 uS.
     - minor
     - The netlist holds ten pieces of 12.755 um each, which LVS merges and
       which keep the resistance of the 130 um body.
     - ``ea_gm`` of ``signoff/dinlo_ea.toml``: 19.11 uS to 19.43 uS at tt,
       slow and fast against 18 uS to 22 uS
   * - L2
     - The first bias layout started in 2.95 us at slow, 105 C, 2.7 V
       (1.32 us on the schematic), from the capacitance of the start-up
       node ST.
     - moderate
     - Shorter source and drain bars, and xmsu drawn with source and drain
       exchanged so that ST leaves it beside the other start-up devices.
     - ``bias_block`` (extracted): 1.86 us at worst; the regulator's
       ``startup`` row
   * - L3
     - The tap wiring of the divider raised the tap capacitance from 157 fF
       to 269 fF, and the tap pole fell from 6.8 MHz to 4.0 MHz at tt.
     - minor
     - None needed: 2.7 MHz at slow is more than thirty times the outer
       loop's crossover.
     - ``divider_block`` (extracted); ``pm_outer`` of ``loop``
   * - L4
     - With the four leaves extracted, a ``step`` run at tt took 87.2 s of
       CPU against 68.7 s with the core alone extracted (side by side on
       the same machine), which would have carried CI past 50 min.
     - serious
     - The longest time step of ``dc`` went from 10 ns to 50 ns, that of
       ``ramp`` from 10 ns to 20 ns (50 ns stopped two of its runs) and
       that of the trim runs from 20 ns to 100 ns. These benches read
       levels after settling, and their figures did not move (design notes
       3.20 and 4.9).
     - Design notes 3.20: CPU table and the clean-clone CI time
   * - L5
     - The drawn leaves redrew every mismatch sample, and sample 1 read
       96.63 mV against the design's own 96 mV undershoot row, with the
       bias current 1.2 % low from the heads of the resistor's pieces.
     - serious
     - The bias resistor's pieces at 34.93 um in the layout and the
       netlist, which gives 1.0025 uA at tt.
     - ``mm_undershoot`` of ``signoff/dinlo_mismatch.toml``: sample 1
       95.66 mV (design notes 4.9); quiescent current 89.58 uA at tt
   * - L6
     - The planted faults' copies draw their layouts side by side, and the
       kit's PCell library writes and removes its preprocessed modules under
       fixed names in /tmp, so one draw removed another's file and the
       fault's build failed, which signoff counts as no catch.
     - serious
     - layout/sg13.py gives each draw its own temporary folder before the
       kit's library loads.
     - ``faults`` of every configuration on a clean clone (design notes
       3.21); six parallel draws of ``dinlo_ea`` all end without error

9. Found while drawing the top cell
===================================

The following table gives the findings of the plan's review that apply to
the top cell (R16, R18, R20) and what was found while it was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - LVS of the drawn top cell against spice/dinlo.spice, whose ``dinlo``
       wraps ``dinlo_loops`` with eleven ``cparasitic`` wire loads, which
       signoff counts as ideal elements.
     - serious
     - The top cell's LVS schematic, spice/dinlo_top.spice, wires the four
       leaves directly and includes their netlists, with no capacitor; the
       loads live only in the wrapper of spice/dinlo.spice that the
       regulator's benches use, which signoff drops where the top cell is
       listed.
     - ``lvs`` of ``signoff/dinlo_top.toml``: 316 devices and 11 ports
       match
   * - R18
     - The flat macro's row adds extraction and step runs to CI.
     - serious
     - The flat row runs at its two points only (slow, 105 C, 2.7 V and
       tt), in a configuration on one eighth of the cores.
     - ``top_undershoot`` and ``top_undershoot_tt``; the CPU table of
       design notes 3.20
   * - R20
     - Moving MIM plates over devices in the top-cell issue would reopen
       signed-off blocks and could couple the droop into the detector.
     - moderate
     - No plate moves; the saving is estimated only.
     - Design notes 4.10: about 4 % with C_CTRL over the EA, about 37 %
       with the core's plates over its devices as well
   * - T1
     - The core's VIN and VOUT Metal5 columns (2 um) carry the 5 mA of the
       pass device, 4 mA by IMAXM5 at 105 C (SG13G2 Process Specification,
       section 2.15); its upper VIN track (2 um of Metal4) about 4.2 mA
       where it meets its column.
     - moderate
     - The core's VIN tracks and column are 3 um (6 mA); the top cell draws
       2 um more Metal5 and 16 Via4 beside the VOUT column and takes VIN and
       VOUT out beside the columns on 3 um of Metal5.
     - ``drc`` and ``lvs`` of ``signoff/dinlo_core.toml`` and
       ``signoff/dinlo_top.toml``; the current figures of design notes 4.10
       are hand counts, as no check of signoff judges current density
   * - T2
     - VSENSE joined to the VOUT strap inside the macro moves no row,
       because every bench ties VSENSE to VOUT at the array.
     - moderate
     - A planted layout fault of the top cell, caught by LVS.
     - ``faults`` of ``signoff/dinlo_top.toml``
       (tests/faults/top_vsense_short.patch)
   * - T3
     - The estimated wire loads between blocks put 200 fF on VOUT and
       15 fF on each bias line; the drawn wiring gives 41.2 fF and 9.5 fF
       to 53.9 fF.
     - minor
     - The loads of spice/dinlo.spice are now the top cell's extraction
       (``make wire-loads``).
     - ``step`` of ``signoff/dinlo.toml`` at slow, 105 C, 2.7 V: 87.22 mV
       against 87.33 mV on the flat macro (clean-clone run of commit
       c07b7ba); ``mm_undershoot`` 94.21 mV at worst against its 96 mV

10. Found in the datasheet
==========================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Release settle error over 10 mV above 1 nF: 22.4 mV at 4 nF (step,
       flat extraction, tt).
     - minor
     - Datasheet 4.2 and 6 and README section 2 give it for 1 nF only.
     - ``step``, 1 nF only
