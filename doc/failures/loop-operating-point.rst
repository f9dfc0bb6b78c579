Loop decks find no operating point with the dividers in
========================================================

With the ring stopped, ck stands still and the dynamic nodes of the TSPC flops in fbdiv and
outdiv float. Every deck holding bias, ldo, ring and a divider failed gmin and source
stepping at tt. A shunt of 100 MOhm on every node cured it only for some versions of the
cells, and 10 MOhm loaded the 2.6 MOhm reference filter of the bias block enough to pull
vreg from 0.56 V to 0.46 V.

The loop bench now solves the operating point of bias, ldo, pump and the stopped ring alone,
and starts each transient from those node voltages with uic. The dividers start from zero,
as at power-up, and settle within a few ck cycles before the first measured edge.
