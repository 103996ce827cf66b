Model ripple 1.44 times the transistors'
========================================

Seen
  The model bench at tt (commit 5af8604): the model's ripple at 5.26 uA, 1.2 V
  was 21.05 mV against the whole converter's 14.64 mV, and 1.4-1.5 times the
  transistors' over 1-20 uA (make records). The mean output agreed within
  0.3 mV.

Cause
  The model shared the flying capacitors' charge with VOUT at once at every
  phase edge, so VOUT jumped by the whole half period's droop,
  I (T/2 - tdead) / (Cres + Cload + 2 Cfly) + I tdead / (Cres + Cload) = 21.0 mV,
  and the switch term only lowered the output by I R_FSL. In the transistors
  the charge flows through two switches in series (S1 and S2, or S3 and S4):
  in that run's core alone at 5.26 uA the input current falls with a time
  constant of about 60 ns and VOUT peaks about 140 ns after phase 1's switches
  close, so part of the charge arrives while the load is still drawing and the
  peak is lower.
  Counting the dead time in the ripple was right; the instantaneous step was
  not.

Fix
  In each phase both branches now share through a resistance RSW(VIN)
  (model/ransc.sv, conduct): with a = VIN - vc of the series branch and
  b = vc of the parallel one, CFLY da/dt = -(a - VOUT)/R,
  CFLY db/dt = -(b - VOUT)/R and (Cres + Cload) dVOUT/dt =
  (a + b - 2 VOUT)/R - I, solved exactly in 32 steps a phase. The plate
  parasitics move with the plates at the edges. RSW is fitted from the core
  alone (note 62), not from the ripple. Model bench at tt on commit b90a4e0:
  ripple 14.88 mV against 14.64 mV (ratio 1.016, row model_ripple); on the
  core alone the model's ripple is 1.01-1.04 times the core's at 2 and 10 uA,
  1.2 and 1.08 V.
