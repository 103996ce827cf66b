Clock mismatch doubled with the new law
=======================================

Seen
  Ten fixed-seed mismatch samples of the clock bench at tt (commit f15af81)
  span 0.908-1.148 MHz, sigma 8.1%; the first cut gave 0.919-1.061 MHz and
  the plan sizes for 3-4% (R1). The row (0.8-1.2 MHz) still holds.

Cause
  Not the bias: the current of one ring unit on VP varies by 6.4% over 30
  seeds of the new ransc_bias and 6.0% of the first cut (scratch .op, the
  probe's own mismatch included). What changed is the ring's law: with the
  strong side at k = 8 each stage's trip is the threshold of its
  minimum-size NMOS switch (w = 0.15, l = 0.13 um, about 0.02 um2 of gate),
  where at k = 3 it was set by the starving currents near VIN - |Vtp|. Not
  yet confirmed by a run that sizes the switch alone.

Fix
  Open. Larger NMOS switches in the ring stages (more area, same threshold
  class) would average the trip; they load each node more, so Is and the
  trim table move with them, and R4 (node capacitance) must be rechecked.

Status
  The switch is refuted as the cause; the bias mirror is the cause. The
  ring-only deck (benches/ring.sp) at tt, code 4, 1.2 V, 27 C, fixed seeds
  1-6, with the kit's mismatch kept only on the devices named (``mm_ok=0``
  on all others; scratch runs on the cells of commit fcf886b):

  ==================================================  ==========
  mismatch on                                         sigma(f)
  ==================================================  ==========
  every device                                        6.91 %
  the ring's NMOS switches only                       1.21 %
  every device but those switches                     5.56 %
  the whole ring (stages and buffer) only             1.78 %
  ransc_bias only                                     4.79 %
  the vn diode and its copy into the vp diode only    3.54 %
  the pmos trim diode and its legs only               3.14 %
  ==================================================  ==========

  The two mirror pairs of the bias explain its share between them. The vn
  diode and its copy were each a stack of one 0.3 um finger, 7.2 um2; the
  estimate of note 13 had named the trim diode and base leg only. Fix:
  the vn diode and its copy into vp at two 0.3 um fingers by 12 devices
  (4 times the area, the same W/L and unit, so the strong-side copies
  track as before). The same six seeds then give 3.80 % (scratch, commit
  of note 71), but the clock bench's own ten samples at tt give 6.2 %
  (0.855-1.051 MHz, commit ea9d060, doc/clock.rst), against 8.1 %. The
  trim mirror's term is left, since 4 times its area would load vt with
  about 96 um2 on 6.25 nA at start-up (note 13). Still open at the plan's
  3-4 %.
