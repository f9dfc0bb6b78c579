Kicked and quiet runs counted different edges
=============================================

The clean-clone CI run of the commit that moved the model bench's ring decks to an operating
point at code 0 stopped the model bench at tt with "the kicked run has 55 edges, the quiet run
56". Each run's edges of e1 were cut by the same time window, from three periods before the
first kick to the supply step, and one edge lay so near an end of that window that the two
runs fell on different sides of it. The decks differ only by the kick source, whose
breakpoints change ngspice's time steps, so the runs are not equal to the femtosecond even
before the first kick. The earlier decks had no edge that close to an end, and passed by luck.

The quiet run alone now sets the window, and each of its edges is paired with the nearest edge
of the kicked run, which must lie within a quarter period (ringclock/model.py, pair_edges,
with tests). Kicks move an edge by 1.3 ps at most, so the pairing cannot take a neighbour. The
failed run stands as it was, and the model's rows of that run carry no figure at tt.
