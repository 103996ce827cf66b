Core alone's waveform refused at 10 uA, 1.08 V
==============================================

Seen
  The model bench's first run of the core alone at 1.08 V and 10 uA failed:
  ransc/measure.py read_wrdata refused core_1.08v_10ua.txt, "time does not
  increase after t=1.2891598e-05". The runs at 2 uA and at 1.2 V passed.

Cause
  benches/core.sp writes its waveform with `option numdgt=7`: two time points
  closer than 1e-7 of their value (ngspice's small steps near a switching
  edge) print alike, and the reader rightly refuses a time that does not
  increase.

Fix
  The model bench writes its core decks with `option numdgt=12`
  (ransc/model.py, core_alone; it fails if the deck has no single numdgt
  line). benches/core.sp itself is unchanged: the core's own bench in
  signoff/ransc_power.toml prints .meas figures, not a waveform read here.
