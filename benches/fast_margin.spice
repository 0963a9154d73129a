* =============================================================================
* fast_margin.spice         Fast-loop margin from the VSENSE probe
* =============================================================================

* The deck breaks the fast loop with vpf from VOUT to VSENSE and ipf into
* VSENSE, and includes this file after ac_start.spice. Its AC results are
* plots ac1 and ac2.

* A later .control block of the deck reads regulating, which lives in the
* operating-point plot, so the block returns to that plot. Left in ac2, a
* later "if regulating" reads false with no error.

.control
if regulating
  set start_plot = $curplot

  * voltage then current injection
  * The continuous phase may start a turn away, so it is folded into
  * (-360, 0] before the margin is taken.
  alter vpf acmag=1
  ac dec 40 10k 1g
  let tv = -v(vout)/v(vsense)
  alter vpf acmag=0
  alter ipf acmag=1
  ac dec 40 10k 1g
  let ti = i(vpf)/(1 - i(vpf))
  let tfast = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let gfast = db(tfast)
  let pfast = 180/pi*cph(tfast)
  meas ac fc_fast when gfast=0 fall=last
  meas ac ph_fast find pfast at=fc_fast
  let pm_fast_deg = 180 + ph_fast - 360*ceil(ph_fast/360)
  let fc_fast_mhz = fc_fast/1e6
  print pm_fast_deg fc_fast_mhz
  alter ipf acmag=0
  setplot $start_plot
end
.endc
