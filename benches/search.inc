* ----------------------------------------------------------------------------
* search.inc  Bench-side binary search for comparator thresholds
* ----------------------------------------------------------------------------

* Each update pulse moves the shift by the stride that it carries, down after a
* high decision and up after a low one. A restart pulls the shift to start.
* guard counts the update windows in which the decision sat between 20 % and
* 80 % of the supply, so that a garbled decision is caught, not read as a step.
* The bench samples level through a transistor switch, never directly.

.subckt search ref decision window update restart start level guard supply

cshift    shift 0 1p
rshift    shift 0 1e12
bstep     0 shift i = 1p / {search_area} * v(update) * (v(decision) > 0.5 * v(supply) ? -1 : 1)
brestart  shift 0 i = 1m * v(restart) * (v(shift) - v(start))
blevel    level 0 v = v(ref) + v(shift)

cguard    guard 0 1p
rguard    guard 0 1e12
bguard    0 guard i = 1p / {search_area} * v(window) *
+         (abs(v(decision) - 0.5 * v(supply)) < 0.3 * v(supply) ? 1 : 0)

.ends search
