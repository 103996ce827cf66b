Layout faults failed to build side by side
==========================================

Seen
  CI on the commit of the crossings table (stop 8 of the project's CI record)
  ended SIGNOFF FAIL for ransc: the fault s4_on_series_phase did not build.
  Its build log: "FileNotFoundError: ... '/tmp/via_stack_code_pre.py'" from
  the kit's PCell library (sg13g2_pycell_lib/__init__.py, line 244). The same
  commit had built and been caught in an earlier clean-clone run here, so the
  miss came and went.

Cause
  Both circuit faults of ransc are inside the drawn core, so each is built
  with make layout, and signoff builds them at the same time. When KLayout
  loads the kit's PCells, the library writes its preprocessed via_stack code
  to a fixed name in the temporary directory, imports it and deletes it. Two
  runs side by side delete each other's file. Six plain KLayout runs started
  together here: one of six failed with the same message.

Fix
  The Makefile gives every KLayout run its own temporary directory
  (mktemp -d, removed on exit) through TMPDIR. Four make layout runs started
  together here: all four built. The circuit is unchanged.
