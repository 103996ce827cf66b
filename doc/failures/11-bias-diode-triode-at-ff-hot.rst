Bias input diode in triode at ff, 70 C
======================================

Seen
  The first cut's clock ran 43% fast at ff, 70 C, 1.2 V and 61% fast at
  1.08 V against 27 C (design review R13). ransc_bias alone, .op, code 7,
  1.2 V, 50 nA into IBIAS, first-cut cells (commit ad61944); Ip is the current
  of one ring weak-side unit (w = 0.3, l = 4 um PMOS on VP) with its drain at
  mid-rail; Vds of a stack is from its top drain to its bottom source:

  ========  =======  ==============  =========  ========  =========
  corner    Ip (nA)  IBIAS diode     leg, 1st   VN diode  VP diode
                     stack, mV       inner node mV        Vsg, mV
                                     diode/leg
  ========  =======  ==============  =========  ========  =========
  tt 27 C   12.61    150             56 / 62    186       359
  ss 0 C    12.50    263             53 / 56    264       430
  ff 27 C   13.62    71              45 / 62    133       299
  ff 70 C   18.88    35              28 / 71    111       288
  ========  =======  ==============  =========  ========  =========

  4 Ut is 103 mV at 27 C and 118 mV at 70 C. Two mirror devices were below
  it at ff, 70 C: the IBIAS diode stack (35 mV) and the VN diode (111 mV).

Cause
  At ff the long-channel NMOS threshold is almost gone: a w = 0.15 um diode at
  0.6 nA sits at 6-10 mV for l = 1-4 um at ff, 70 C, and even l = 0.13 um only
  reaches 72 mV (scratch .op of single diodes). The input stack divided
  50 nA into 86 units of 0.58 nA, so its Vgs, which is its Vds, fell to
  35 mV: the stack ran in triode, its drain term 1 - exp(-Vds/Ut) fell well
  below that of the legs at 0.8 V, and the legs carried 50% more than their
  ratio. No sizing of an NMOS unit at that density reaches 4 Ut: a
  self-cascode cannot help either, since the mirror device's gate sits at
  its own Vgs(I), and its drain can only be lower.

Fix
  Divide the current in PMOS, whose long-channel threshold holds at ff, 70 C
  (a w = 0.15, l = 4 um PMOS at 0.6 nA sits at 159 mV). IBIAS goes into a
  dense NMOS 8:1 mirror (units of 8 x l = 8 um, w = 0.3 um; 148 mV at ff,
  70 C), whose 6.25 nA feeds a PMOS diode of 12 units; the base leg of 14
  units and the binary legs of the trim sum Is = IBIAS (14 + code) / 96 into
  the VN diode, which is four times denser than before (6 x l = 4 um,
  w = 0.3 um), and a copy of it feeds the VP diode (3 x 2 units). Every
  mirror device now keeps Vds above 4 Ut at every process (tt ss ff sf fs),
  1.08-1.32 V and 0-70 C; the least is 148 mV (the input diode at ff, 70 C;
  the VN diode 152 mV there at code 0; scratch .op, commit c035598). The weak-side current Ip moves from 5.04 to
  5.41 nA over all corners at code 0 (7.55 to 8.07 nA at code 7), where it
  moved +50% before. Table: doc/clock.rst. Cost: the input mirror's 6.25 nA;
  the bias legs draw 25 nA at the centre code.
