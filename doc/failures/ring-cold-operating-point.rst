Ring operating point ends in NaN at ss_cold
===========================================

The first ss_cold runs of the ring failed before the transient started: gmin and source
stepping both gave up and every node read NaN. The stack nodes of the starved pull-downs are
held only by junction leakage at -40 C, which leaves the Newton matrix nearly singular. The
ring decks now carry ``.options rshunt=1e10``, which puts 10 GOhm on every node (55 pA at
vreg) and lets the operating point converge at every corner.
