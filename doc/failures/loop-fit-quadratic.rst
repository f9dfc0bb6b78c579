Quadratic band fit misses the whole top by 1 %
==============================================

At tt a quadratic through five ring points of band 2 at vctrl 0.18, 0.24, 0.30, 0.36 and
0.42 V missed them by up to 36 MHz, because the tuning curve is S-shaped (2.753, 2.912,
3.156, 3.369 and 3.509 GHz). The settling run then locked at the fitted 0.2553 V, where the
whole top ran 10383 ppm slow, and the transistor run started 113 ps away from lock.

The fit is now a cubic on five points. Two bracket the preset, one sits on the lock point
that those three predict and one lies beyond it. At tt its residual was 0.02 MHz, the
settling run locked at 0.2624 V, and the whole top ran 578 ppm slow there.
