Search window counted edges from before the ring stopped
========================================================

In the first logic bench run, band search read every window at N = 6 one to one and a half
counts low (38 for a band that gives 39.0, 33 for 34.4), so a table with no band near the
target did not end in cal_fail. The window opened on the second change of the synchronised
feedback count after measure rose. That count lags fb by two falling edges of ref, so its
first change could come from an edge made before ring_en fell, and the window then opened
while the ring was still stopped.

The window counter now takes its first two samples after measure rises as the baseline
only, and opens the window on the second change after them. The counts then read 48, 39, 36
and 34 against 47.7, 39.0, 35.8 and 34.4, and each trial takes two reference cycles longer.
