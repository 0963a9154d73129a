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
       ``release_error_mv`` at every corner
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
     - The datasheet is to state the capacitance range that keeps 45 deg.
     - make target sweep of ``pm_fast_deg`` at 0.5, 1, 2 and 4 nF, not yet
       built (listed in ``signoff/pending``)
   * - 7
     - Fast corner, 10 uA. The light-load margin scales with R_Z squared,
       and rhigh moves by -2300 ppm/K and 25 % over its corners.
     - moderate
     - R_Z is rppd.
     - ``loop`` bench, ``pm_fast_deg`` at 10 uA at the fast corner, 105 C
