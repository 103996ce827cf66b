Two records refused on the duty loop's cells
============================================

Seen
  Regenerating the characterisation records on the cells of commits
  688267f and c37bbe9 (the duty loop, the input's decoupling, the
  lockout's Is/2 sink and the top plates' keepers):

  - ``make sweeps`` stopped after 34 minutes and wrote nothing: the
    ring-only deck of fs at code 2, 1.08 V, 0 C stopped in ngspice under
    gear (48.4 us), trapezoidal (40.9 us) and gear with a 1 ns maximum
    step (33.4 us), "timestep too small" at node vin, where its clock ran
    normally up to each stop; 4 more of the 45 decks stopped under gear,
    all at 1.08 V, and ran with trapezoidal integration.
  - ``make records`` refused the model's transistor clock points: "never
    settled: the mean period of the last 3-period windows moves by 1.75 %
    (limit 0.2 %)".

Cause
  The sweep wrote its table only once every point had run, so one deck
  that stopped all three ways lost the other 44. The stop itself is
  ngspice's (note 79): the same deck ran by hand with a 1.5 ns step, with a
  1 TOhm shunt on every node and with tighter absolute tolerances, each
  time to 0.869 MHz.

  The records' clock points ran 40 us, a figure from when the clock deck
  ran 20 us. With the duty loop the first phase edge comes at 20.7-27.2 us,
  so code 0 at 1.08 V had 8 periods by 40 us and was still lengthening.

Fix
  ``make sweeps`` runs each point as its own job and keeps a point whose
  deck failed as a row that says so, then fails the command, as the other
  records do; the point at the search's own supply and temperature is the
  reference and runs once. The clock plot refuses a plotted point that did
  not run. The records' clock points run 80 us.

Figures
  ``make sweeps`` on commit d1b82ac: 44 of 45 points, the fs point at
  1.08 V, 0 C failed (signoff/pending, ngspice-stops). ``make records`` on
  commit 4608639: every point settled; the model's clock at codes 0 and 7
  within 1.3 % of the transistors' (datasheet, Model).
