Ring bench over its CPU allowance
=================================

The ring bench runs every code of L at three control points (0.15, 0.30 and 0.45 V) in three
decks of about 420 BSIM-CMG devices. Every device is evaluated about three times a time
step whether it switches or not, so the bench's cost follows its number of steps. At a 1 ps
cap it took 636 to 1131 s of ngspice CPU a corner in three clean-clone CI runs, against an
allowance of 360 s a corner (18 CPU minutes over CI's three corners).

1. Step of the band decks
-------------------------

The band decks now run at a 4 ps cap (``BAND_TMAX``), the largest step at which halving
moves each of the bench's rows by less than a tenth of its margin to its limit. Ring-rate
decks of other benches keep the 1 ps cap (``TMAX``). ``make ring-step`` runs every code at
the bench's step and at half of it, and prints every figure of the bench with its move and,
for the rows, its margin (doc/results/step-ring-CORNER.txt, schematic). The rows moved as
follows from 4 to 2 ps.

=======  ===============  =========  =========  ========  =======
corner   figure           4 ps       2 ps       move      margin
=======  ===============  =========  =========  ========  =======
tt       fmin_ghz         0.9708     0.9741     -0.0033   0.529
tt       fmax_ghz         4.2401     4.2638     -0.0237   1.240
tt       overlap_min_pct  11.029     11.422     -0.393    6.029
ss_hot   fmin_ghz         0.8411     0.8443     -0.0031   0.659
ss_hot   fmax_ghz         3.6144     3.6303     -0.0159   0.614
ss_hot   overlap_min_pct  8.868      9.097      -0.229    3.868
ff_cold  fmin_ghz         1.1097     1.1133     -0.0036   0.390
ff_cold  fmax_ghz         4.9561     4.9692     -0.0132   1.956
ff_cold  overlap_min_pct  13.364     13.487     -0.123    8.364
=======  ===============  =========  =========  ========  =======

The least overlap lies between codes 0 and 1 at every corner and both steps. The largest
ratio of move to margin is that of band_overlap at tt, 0.065. At 8 ps the study fails at tt,
where band_overlap moves by 2.68 points against a margin of 3.35 (doc/results/step-ring-tt-8ps.txt),
so 4 ps is kept.

A starved ring can lock onto a coarse step grid. At 4 ps, 4.2 to 10.4 % of a corner's 48
periods lie within 0.02 of a whole number of steps, against about 4 % for periods that do
not follow the step. The fastest band at ff_cold (4.96 GHz) has 50 steps a cycle, and the
fastest at ff_hot (5.12 GHz, outside CI) 49.

Halving the step moves a single plateau's frequency by up to 0.95 % (code 12 at 0.45 V,
ff_cold), and 140 of the 144 frequencies of the three corners read lower at 4 ps. The printed figures that carry no row move
by more than the rows. At ff_cold reach_min_pct moves by 0.93 points and kvco_norm_min by
6 %. At ss_hot preset_margin_fast_pct moves by 0.36 points from 1.78 %, which is more than a
tenth of its distance to the end-band rule of the plan. These figures are read from a 1 or
2 ps run where such a move matters.

2. Plateau timing
-----------------

The plateaus and the restarts are timed as before. A scratch run at ss_hot at 4 ps, in two decks,
with the plateaus cut to the slowest corner of each process (ss at 1.2 times the tt period and a
margin of 1.1) took 11 % less CPU. It moved the fast bands at 0.30 and 0.45 V by up to
0.2 % and band_overlap by 0.15 points against the present timing in the same two decks, so the shorter schedule
does not measure the same thing and was dropped. The option ``--jobs`` limits how many of
the three decks run at once and leaves the decks unchanged.

3. Result
---------

Standalone runs of the bench (``python3 benches/ring.py --corner C --jobs 2``) gave the
following CPU and rows with every band at three control points.

=======  ================  ========  ========  ===============
corner   ngspice CPU (s)   fmin_ghz  fmax_ghz  overlap_min_pct
=======  ================  ========  ========  ===============
tt       177               0.9708    4.2401    11.029
ss_hot   244               0.8411    3.6144    8.868
ff_cold  169               1.1097    4.9561    13.364
=======  ================  ========  ========  ===============

The same decks cost 5 to 10 % more CPU from one run to the next on this machine, and the
study's own run at 4 ps took 186 s at tt, 235 s at ss_hot and 190 s at ff_cold. The bench has
not yet been timed in a clean-clone CI run at this step, and it has not been run at 4 ps at
ss_cold, ff_hot or the crossings.

4. End points
-------------

The clean-clone run of 74e4597 took 855 s over the three corners against a new allowance of
600 s, so the bench now takes the cut of the plan. Every band is measured at 0.45 and
0.15 V, which give the range and the overlap, and the end bands at 0.30 V as well for the
end-band rule. Each band steps down from the 0.45 V of the stop. Reach, Kvco/f, the band
steps and the ring current need the whole curve and run in ``make ring-bands``, which takes
seven points a band at 2 ps. The step study at tt and ss_hot holds 4 ps on this schedule
(CPU time of the benches, section 2).

The rows at tt moved as follows against the CI record of 74e4597 (standalone run at tt on
commit ba3e9cc, schematic).

===============  =========  ==========  =======  =================
figure           CI record  end points  move     a tenth of margin
===============  =========  ==========  =======  =================
fmin_ghz         0.9708     0.9726      0.0019   0.053
fmax_ghz         4.2401     4.2340      -0.0061  0.124
overlap_min_pct  11.029     11.245      0.216    0.603
===============  =========  ==========  =======  =================

Leaving out points moves every later plateau in time, and at 4 ps a plateau's frequency
depends on where the step grid falls, so single frequencies moved by up to 0.59 % against
the three-point schedule at tt. At 2 ps they moved by 0.08 % or less except in code 0
(-0.13 % at 0.45 V, +0.20 % at 0.30 V). Code 0 at 0.45 V is now the first plateau of its
deck, 0.9 ns after the operating point, while vreg still recovers from the ring's start and
reads about 1.4 mV below the later plateaus at 0.45 V. That lowers fmax slightly, so it
does not flatter the row.
