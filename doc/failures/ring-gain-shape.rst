Ring gain peaks in the middle of the control range
==================================================

Only the fall of each element is starved, by a two-gate slvt stack at vctrl in parallel with
a fixed floor stack. Kvco/f over 50 mV steps rises from 0.57 per volt at 0.15 V to 1.53 per
volt near 0.25 V and falls to 0.65 per volt at 0.45 V at tt, and reads 0.27 per volt between
0.15 and 0.20 V at ss_cold, where the tuned stack is still below threshold and the floor
carries the fall. The peak is the tuned stack going from weak to strong inversion, and its
position moves with the threshold over the corners.

Three changes were tried on a four-element replica of the ring at 1 ps steps, none of which
narrowed the spread over the lock range:

* a resistor of 1 or 2 kOhm under the tuned stack (0.92 to 4.76 and 0.62 to 2.30 per volt at
  tt), which steepens the low end because the floor then has to be smaller;
* a starved rise through a p-bias copy of the foot (0.53 to 1.55 per volt at tt), since the
  top is set by the tuned stack itself and not by the unstarved rise;
* the tuned stack split over slvt, lvt and rvt devices (0.81 to 2.58 per volt at tt and 0.34
  to 2.90 per volt at ss_cold).

The single slvt stack is kept, because 0.30 V lies near its zero-temperature-coefficient point
(0.3 to 0.5 % drift from -40 to 105 C at fixed L) and the reach budget then needs less gain.
On the ring bench at tt, Kvco/f is 0.52 to 1.38 per volt over every band and 75 mV secant, and
0.97 to 1.38 per volt over the inner secants (0.225 to 0.375 V), where lock falls after band
search. The bench prints both figures.
