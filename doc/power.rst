ransc_power: the two anti-phase branches
========================================

Each branch is the series-parallel 2:1 cell of the reference (T. Hirose,
T. Asai, Y. Amemiya, "Switched-Capacitor DC-DC Voltage Converter for
Subthreshold MOS LSIs", sections 3.1 and 3.3): S1 (PMOS, VIN to CT) and S2
(NMOS, CB to VOUT) on in the series phase, S3 (NMOS, CT to VOUT) and S4 (NMOS,
CB to VSS) in the parallel phase. Branch B runs the other way round (section
3.4), so the input draws charge in both phases.

Sizes
-----

===========  ====================  ======================================
element      size                  reason
===========  ====================  ======================================
S1           PMOS 3/0.13 um        full Vsg; ~7 kOhm at tt
S2, S3       NMOS 2/0.5 um         mid-rail: L = 0.5 um for the lower
                                   threshold (reverse short-channel
                                   effect), 5.8 kOhm per 10 um at ss, 0 C
S4           NMOS 1.5/0.13 um      full Vgs; out-pulls S3 at start-up (R8)
Cfly         4 x 60 x 60 um MIM    21.6 pF a branch; bottom plate on CB
Cres         9 x 75 x 75 um MIM    76 pF; bottom plate on VSS
===========  ====================  ======================================

Output resistance is mostly the slow-switching 1/(8 Cfly f) = 5.8 kOhm; the
ripple is I T / (2 (Cres + 2 Cfly + Cload)), since in each phase VOUT is the
one free node and holds all four capacitors (doc/failures/02-ripple-estimate.rst).
The mid-rail switch choices are in doc/failures/03-s2-device.rst.

What the interleaving buys here
-------------------------------

In this series-parallel cell each flying capacitor is on the output in both of
its phases, so wiring both branches to the same phase changes the output
little (a stiff-drive design deck of the power stage alone, not kept: output
ratio 0.9583 either way, ripple 15.3 against 16.3 mV). What the anti-phase
branches change is the input: charge is drawn in both phases rather than one.
The load bench's interleave row holds the input charge of phase 1 over that of
phase 2 to 0.8-1.25 (0.996-1.011 at the three corners, signoff sim load on
commit e99f3a9), and the planted fault tests/faults/branches_on_one_phase.patch
puts both branches on one phase for that row to catch. S2 and S3 were narrowed
from 3 to 2 um for the no-load row (doc/failures/41-noload-after-integration.rst).
