Driver crowbar on the slow phase edge
=====================================

Seen
  First cut of ``ransc_drv`` (stage 1 at 0.15/2 um, later stages 0.5-1.6 um wide):
  274 nA from VIN for both drivers at tt with a stiff-drive scaffold whose phase
  edges were 80 ns, against 85 nA in the plan's budget. A per-stage split showed
  35 nA in stage 1 alone and 10-25 nA in every later stage.

Cause
  A plain inverter fed by a slow edge conducts from both rails while its input
  crosses the middle: the charge is the peak current times the time the input
  takes, per edge. Stage 1 saw the starved 80 ns edge; the later stages were far
  wider than their 5-20 fF loads need, so their own gate charge and their
  drain capacitance cost more than the switch gates they drive.

Fix
  Later stages near minimum size (the switch gates take a few ns at most), the
  switches themselves made smaller (3/3/3/1.5 um: the converter runs near the
  slow-switching limit, where R_on matters little), and the slow edge given to a
  single weak stage: 62 nA each in the whole converter at tt (split-supply
  scaffold run). That was still too much (433 nA in all against 400 nA); the
  cure was at the non-overlap generator's output (09-nov-output-crowbar.rst),
  after which the driver is two near-minimum stages, 47 nA each, close to the
  37 nA that the switch gates themselves take.
