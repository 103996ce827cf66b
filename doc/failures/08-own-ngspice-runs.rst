Own ngspice runs without the kit's models
==========================================

Seen
  The first trim table run (``python3 -m ransc.trim --table``) stopped with
  "Unknown model type psp103va" and "incomplete or empty netlist".

Cause
  The SG13G2 MOS models are OSDI modules that ngspice loads from its start-up
  file. signoff hands its runs one (SPICE_USERINIT_DIR); a run outside signoff
  had none.

Fix
  ``ransc.bench.run_ngspice`` puts the kit's own start-up file in the run's
  folder when signoff has not set one, and treats "unknown model type" as a
  failed run, so the case can't pass silently again.
