.. ============================================================================
.. accuracy.rst             Untrimmed output spread and its contributors
.. ============================================================================

==============================
Dinlo untrimmed spread budget
==============================

1. Error model
==============

The outer loop integrates on C_CTRL, so at DC the EA input is balanced and
VOUT is VREF divided by the tap ratio (0.5 at code 16). Only errors that move
that balance reach VOUT. Each is doubled by the divider.

* The divider ratio moves VOUT by 1.2 V times its relative error.
* The EA input offset appears at VOUT times two.
* A net current into VCTRL must be carried by the EA, so it appears at the EA
  input divided by gm_EA (20 uS), which is 0.1 mV at VOUT for every nA. The
  I_LS source and sink of ``dinlo_shift`` are the only DC paths into VCTRL.

A V_SG mismatch between M1 and M_LS only moves the level of VCTRL, which the
integrator absorbs without any change of current, so it leaves VOUT alone. The
FVF currents do not enter the outer loop at DC. The bias mirrors set the scale
of both I_LS currents and of the EA tail together, so their mismatch changes
no balance to first order.

The kit models mismatch per device as a threshold shift of 7 mV um (hv NMOS)
and 4.5 mV um (hv PMOS) over the square root of the gate area, a current
factor spread of 0.5 % um and 0.4 % um, and a sheet resistance spread of 5 %
um for rhigh. The switch ``mm_ok=0`` on an instance removes its mismatch,
which is how the groups below were separated.

2. Contributors
===============

The following table gives the standard deviation that each contributor adds
at VOUT at tt (3.3 V, 27 C), with the run that gave it. The I_LS rows used
the schematic netlists, and the EA and divider rows their extracted layouts. The share is the fraction of the summed variance. The
I_LS mirrors are at their present size, two units of 8 um by 4 um (NMOS) and
8 um by 2 um (PMOS) each.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 48

   * - Contributor
     - VOUT sigma
     - Share
     - Run
   * - I_LS imbalance in ``dinlo_shift``, every device
     - 4.6 mV
     - 48 %
     - ``scripts/dinlo_shift_mismatch.py``, 40 seeds, 45.7 nA sigma into VCTRL
   * - EA input offset, every device
     - 4.4 mV
     - 45 %
     - ``signoff sim signoff/dinlo.toml ea_block --corner tt --samples 10``
       on the drawn EA, ``offset_mv`` sigma 2.22 mV over the 8 samples whose
       hold loop regulated (1.72 mV over 10 on the schematic)
   * - Divider ratio at code 16
     - 1.8 mV
     - 7 %
     - ``signoff sim signoff/dinlo.toml divider_block --corner tt --samples 10``
       on the drawn divider, ``vtap_c16_v`` sigma 0.905 mV with VOUT forced
       (1.04 mV on the schematic)
   * - Bias mirrors
     - none
     - 0 %
     - by hand (section 1)
   * - M1 against M_LS
     - none
     - 0 %
     - ``scripts/dinlo_shift_mismatch.py`` gives 0.0 nA for M_LS alone; M1 by
       hand (section 1)
   * - Sum in quadrature
     - 6.6 mV
     - 100 %
     -

The I_LS imbalance splits as follows by device group, from the same script
and the same 40 seeds, with only the named group mismatched.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16

   * - Group in ``dinlo_shift``
     - Current sigma
     - VOUT sigma
   * - NMOS reference and sink (xmnd, xmns1, xmns2)
     - 20.0 nA
     - 2.00 mV
   * - NMOS copy for the PMOS side (xmnp)
     - 29.8 nA
     - 2.98 mV
   * - PMOS reference and source (xmpd, xmps1, xmps2)
     - 24.7 nA
     - 2.47 mV
   * - Cascodes and cascode biases
     - 0.7 nA
     - 0.07 mV
   * - Level-shift diode (xmls)
     - 0.0 nA
     - 0.00 mV

The groups add in quadrature to 44 nA, against 45.7 nA with every device
mismatched in the same seeds, so the split is close to a partition. The
mirrors run in moderate inversion (V_ov near 0.1 V), where a threshold error
of 1 mV moves the copied current by about 2 %, and the source current passes
through three mirror stages (xmnd to xmnp, xmpd to xmps).

The EA offset was not split by simulation. By hand from the kit coefficients
it is 0.46 mV from the input pair (four 120 um2 devices at 0.41 mV each,
weighted 3, 3, 1 and 1 by the recycling), 1.11 mV from the two 3:1
recycling mirrors (0.97 mV between diode and copy at gm/I_D of 7, which is
15 nA of the 2.25 uA copy) and 0.45 mV from the PMOS output mirror. These
give 1.28 mV in quadrature, against 1.72 mV from ten samples on the
schematic and 2.22 mV from eight on the drawn EA.

3. Narrowing the spread
=======================

With the first mirrors (one unit of 8 um by 2 um, NMOS, and 8 um by 1 um,
PMOS), the I_LS imbalance was 116 nA sigma (11.6 mV at VOUT, 89 % of the
variance), and ``signoff sim signoff/dinlo.toml trim --corner tt --samples
10`` on the schematic core gave an untrimmed sigma of 7.92 mV, a band of
-22.0 mV to +25.5 mV. The seven mirror devices (xmnd, xmnp, xmns1, xmns2,
xmpd, xmps1, xmps2) were then doubled in W and L. This keeps W/L and V_ov,
so the cascode biases are unchanged, and gives each device four times the
gate area. The imbalance fell to 45.7 nA. The layout grew from 145 um to
171 um in width, because the mirrors are drawn as two interdigitated
fingers each, in the order ABCDDCBA.

The EA then held 31 % of the variance. Halving its offset would have
lowered the sum from 6.1 mV to 5.4 mV, so the EA was left unchanged. On the
drawn blocks it holds 45 %, from a sigma of eight samples that is known
only to about 30 %.

4. Untrimmed spread of the regulator
====================================

``signoff sim signoff/dinlo.toml trim --corner tt --samples 10`` on the
extracted core gave an untrimmed sigma of 5.43 mV and a band of mean +- 3
sigma from -14.0 mV to +18.5 mV, inside the trim reach of -45 mV to +48 mV.
The codes chosen were 12 to 18, and the error after trim was 0.8 mV to
2.8 mV. The contributors above sum to 6.1 mV. A sigma taken from ten samples
is only known to about 25 %, so the two agree within that.

On the four drawn leaves the trim row of the clean-clone sign-off run
(``trim`` at tt, ten samples, commit 2722808) gave an untrimmed sigma of
4.69 mV and a band of -15.3 mV to +12.9 mV, codes 14 to 19, and an error
after trim of 0.8 mV to 2.5 mV. The samples are a new draw, because the
drawn leaves change the list of devices. The contributors now sum to
6.6 mV, so the regulator's sigma lies below the sum by about the
uncertainty of ten samples.

The core redrawn with 3 um VIN tracks for the pass current (design notes
4.10) changes the list of devices again, so the samples are another new
draw. The clean-clone run of commit c07b7ba (``trim`` at tt, ten samples)
gave an untrimmed sigma of 6.88 mV and a band of -21.3 mV to +19.9 mV,
codes 14 to 21, and an error after trim of 0.9 mV to 2.5 mV. The sigma of
ten samples is known to about 25 %, and the two draws on the drawn leaves,
4.69 mV and 6.88 mV, bracket the 6.6 mV that the contributors sum to.
