Plain buffer on the slow ring edge
==================================

Seen
  A plain inverter (L = 0.5 um) after the ring's starved tap stage drew about
  100 nA of crowbar at tt, twice the ring's whole budget (clock-path scaffold
  runs, tt 1.2 V 27 C).

Cause
  The ring's nodes move at Is / C, tens of ns per edge; a plain gate conducts
  from both rails all that time.

Fix
  The CK buffer is a starved inverter too: its crowbar cannot exceed its
  starving current. The ring with its buffer draws 49 nA at tt (split-supply
  scaffold of the whole converter).
