Model's switch term fitted where it was scored
==============================================

Seen
  model_vout read 0.29 mV at tt (commit 5af8604). R_FSL was set so that the
  model met the core alone at 5.26 uA, 1.2 V, the same load and supply at
  which the row then compared the model with the whole converter: the model's
  own share of the 0.29 mV was about 0.002 mV by construction, and the row said
  nothing of the model anywhere else.

Cause
  One parameter, an output offset I R_FSL, fitted at one point, and no row off
  that point.

Fix
  The switch term is now the branches' resistance RSW(VIN) = RSW (1 + RV
  (VIN - 1.2)) inside the charge sharing (note 61). At each of two supplies
  (the corner's, and 0.12 V below) the core alone runs at 2 and 10 uA, and RSW
  is the resistance at which the model's output falls between the two loads as
  the core's does; RV comes from the two supplies. The whole converter is
  never used in the fit. The model bench now also runs the whole converter at
  1.08 V, 1 and 15 uA (1.14 and 14.82 uA measured) and prints the worst
  difference, row model_offfit (at most 15 mV). Model bench at tt on commit
  b90a4e0: RSW 3053 Ohm at 1.2 V and 3759 Ohm at 1.08 V (RV -1.93 /V); the
  model minus the core is +0.37 mV at both loads at 1.2 V and +0.59 mV at
  1.08 V; vout_error 0.28 mV at 5.26 uA, 1.2 V; off the fit 0.12 mV at
  1.14 uA and -2.08 mV at 14.82 uA.

Left
  The 2.1 mV at 14.8 uA, 1.08 V is beyond the fitted loads: the model holds
  RSW at its 2-10 uA value while S2 and S3, whose gate drive is VIN - VOUT,
  conduct better as VOUT falls at heavy load.
