Model parameter silently dropped by iverilog
============================================

Seen
  While the new fit was tried, the model checked against the core alone gave a
  ripple 1.4 times the core's and an output 9 mV high at 10 uA, although the
  search had just matched the core's output slope with the same RSW.

Cause
  The fitted RSW was a numpy float, whose repr in numpy 2 is
  `np.float64(3052.46)`. run_model passed it as -Pprobe.RSW=np.float64(...);
  iverilog printed "invalid value specified for defparam" and exited 0,
  keeping the default RSW = 0. A value of `nan` is taken without any message.

Fix
  run_model passes float(value), refuses any iverilog output naming an error,
  and model/probe.sv prints every parameter as compiled; run_model fails
  unless each equals the one it gave (tests/test_model_fit.py plants a nan).
