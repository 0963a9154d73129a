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
at VOUT at tt (3.3 V, 27 C), with the run that gave it. Every run used the
schematic netlists. The share is the fraction of the summed variance.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 48

   * - Contributor
     - VOUT sigma
     - Share
     - Run
   * - I_LS imbalance in ``dinlo_shift``, every device
     - 11.6 mV
     - 89 %
     - ``scripts/dinlo_shift_mismatch.py``, 40 seeds, 116 nA sigma into VCTRL
   * - EA input offset, every device
     - 3.4 mV
     - 8 %
     - ``signoff sim signoff/dinlo.toml ea_block --corner tt --samples 10``,
       ``offset_mv`` sigma 1.72 mV
   * - Divider ratio at code 16
     - 2.1 mV
     - 3 %
     - ``signoff sim signoff/dinlo.toml divider_block --corner tt --samples 10``,
       ``vtap_c16_v`` sigma 1.04 mV with VOUT forced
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
     - 12.3 mV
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
     - 37.5 nA
     - 3.75 mV
   * - NMOS copy for the PMOS side (xmnp)
     - 52.4 nA
     - 5.24 mV
   * - PMOS reference and source (xmpd, xmps1, xmps2)
     - 59.1 nA
     - 5.91 mV
   * - Cascodes and cascode biases
     - 1.2 nA
     - 0.12 mV
   * - Level-shift diode (xmls)
     - 0.0 nA
     - 0.00 mV

The groups add in quadrature to 87 nA, against 116 nA with every device
mismatched in the same seeds. The split is therefore a guide to the ranking
rather than an exact partition. The mirrors run in moderate inversion (V_ov
near 0.1 V), where a threshold error of 1 mV moves the copied current by
about 2 %, and the source current passes through three mirror stages (xmnd to
xmnp, xmpd to xmps), so a single device contributes tens of nanoamperes.

The EA offset was not split by simulation. By hand from the kit coefficients
it is 0.46 mV from the input pair (four 120 um2 devices at 0.41 mV each,
weighted 3, 3, 1 and 1 by the recycling), 1.11 mV from the two 3:1
recycling mirrors (0.97 mV between diode and copy at gm/I_D of 7, which is
15 nA of the 2.25 uA copy) and 0.45 mV from the PMOS output mirror. These
give 1.28 mV in quadrature, against 1.72 mV from the ten samples.

3. Untrimmed spread of the regulator
====================================

``signoff sim signoff/dinlo.toml trim --corner tt --samples 10`` (schematic)
gave an untrimmed sigma of 7.92 mV and a band of mean +- 3 sigma from
-22.0 mV to +25.5 mV, inside the trim reach of -45 mV to +48 mV. The codes
chosen were 13 to 20, and the error after trim was 1.2 mV to 3.1 mV. The
contributors above sum to 12.3 mV. A sigma taken from ten samples is only
known to about 25 %, so the two agree no better than that.

4. Narrowing the spread
=======================

The largest share lies in the I_LS mirrors of ``dinlo_shift``. Scaling W and
L of xmnd, xmnp, xmns1, xmns2 (8u/2u to 16u/4u) and of xmpd, xmps1, xmps2
(8u/1u to 16u/2u) by two keeps W/L and V_ov, so the cascode biases are
unchanged, and gives each device four times the gate area. The same script
with ``--area 4`` on the same 40 seeds gives 57.1 nA, which is 5.7 mV at VOUT.
With the EA and divider as they are, the sum in quadrature becomes about
7.0 mV, a band of about +-21 mV. This change was simulated on the level
shifter alone and is not in ``spice/dinlo_shift.spice``. It adds capacitance
at IBN and VBP, so the ``step``, ``psrr``, ``startup`` and ``trim`` runs must
be repeated once it is made.

The EA holds 8 % of the variance. Halving its offset would lower the sum only
from 12.3 mV to 11.9 mV, so the EA was left unchanged.
