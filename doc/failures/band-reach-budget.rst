Band reach falls short of its budget, mostly through the drift of vreg
=====================================================================

The band-reach check (make model-band-reach, doc/results/model-band-reach.txt, model with ring
tables from the schematic) measures every band that search chooses at the five corners and at
tt with 0.665 and 0.735 V. It adds, for each band, half the wider step to a neighbour, 1/W and
the drift at fixed vctrl over -40 to 105 °C (at the worse of ss and ff) and over the supply
tolerance. Of 35 cases one holds (ff_cold, N = 7, band 10, 0.3 % over its need). The worst is
ss_hot, N = 11, band 1, which reaches 11.1 % above vpre against a need of 20.4 %. The reach
is 9.4 to 16.1 % above vpre and 12.7 to 15.4 % below it, against needs of 13.6 to 20.4 %.

The drift term is the largest, 7.3 to 9.4 %, and not the half step (3.1 to 7.9 %). At fixed
vctrl a band runs 2.0 to 3.8 % faster hot than cold at ss and 4.4 to 5.8 % at ff, and 3.0 %
faster at 0.735 V than at 0.665 V. vreg moves 11 mV over that supply range (0.551 to 0.562 V
at tt) and 15 mV from cold to hot at ff (0.551 to 0.566 V), and the ring moves 1.48 % for
1 % of vreg, so most of the drift comes from the regulator's reference through the ring's
supply gain (pending ring-supply-gain). The model's drift case (make model-band-drift), which
locks and moves the temperature in the loop, keeps vctrl between 0.184 and 0.356 V, so the
cases that search actually meets hold with room. The budget adds the worst drift on both
sides of every band, and that is what fails.

The first run of the check stopped before its figures, because the model bench's deck of
code 13 at ss_cold found no operating point (timestep too small on the bias's node pg). Every
ring deck of the model bench now finds its operating point at code 0 and sets its code 0.2 ns
before the ring starts, and the check then ran through.

Third attempt at the band steps: a fine bit of L
------------------------------------------------

A scratch study on a copy of the ring tried a fifth bit of L that adds half an element to
every band. The loop gate that drives n0 was split so that the fifth bit switches off part of
its pull-up (62 of 96 p fins, behind a 576-fin switch on the vreg side) and part of its
starved foot (22 floor and 44 tuned fins, behind a 192-fin switch). Its decks and scripts
were not kept in the project. At 1 ps steps it gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - fine step as a share of the next coarse step, codes 0 to 2
     - 0.48 to 0.57
     - 0.50 to 0.61
     - 0.49 to 0.59
   * - steps at the preset, codes 0, 0f, 1, 1f, 2, 2f, 3
     - 8.3, 7.9, 7.1, 5.7, 6.3, 4.4 %
     - 8.7, 7.2, 7.4, 5.3, 6.4, 4.1 %
     - 8.5, 8.0, 7.3, 5.7, 6.6, 4.2 %
   * - code 0 at 0.30 V, fine bit off, against the ring as built
     - -0.54 %
     - -0.55 % (3.111 GHz)
     - -0.48 %

The 32 codes were monotonic at the three vctrl points and the three corners, and the smallest
step was 1.53 %. The fine bit halves the half-step term, but with the drift measured above the
need is still about 12 to 16 %, above the 9.4 to 11.5 % that the hot corners reach above vpre.
Code 0 stays below the 3.1875 GHz that the fastest band needs at ss_cold. The fine bit was
therefore not carried into the design. The reach budget closes only when the drift of vreg
falls (a reference flatter over supply and temperature, or a lower supply gain of the ring),
and code 0 needs its tap moved to e1 (3.540 GHz at ss_cold in the same study).
