Design-failure notes
====================

One short note per failure met while designing: what was seen, its cause, and
the fix (or why there is none yet). "Scaffold" means a design deck run outside
signoff while sizing a block (stiff or split supplies, one block alone); those
decks are not kept in the project, so their figures are design estimates. The
figures of the finished design come from the runs named in the README and in
design_review.rst.
