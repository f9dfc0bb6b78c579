Impulse sensitivity swamped by the ring's own drift
===================================================

The first impulse-sensitivity run put 20 kicks of 20 aC into e1 of band 2 at tt and took the
edges before the first kick as the quiet reference. Each kick moved the later edges by about
0.1 ps, while the period was still stretching by 0.1 ps a cycle as the ring and its
regulator settled after the restart. The fitted sensitivity jumped between +4.6e5 and
-1.6e5 s/C from one kick to the next, twenty times the size expected from the node's charge.
A fit of the drift as a cubic in the edge count did not help, because evenly spaced kicks
add up to a ramp that the trend absorbs.

The bench now runs the same deck twice, with and without kicks, and fits only the lag
between the two runs, so any drift common to both cancels. The kick is 200 aC (about 2 % of
the node's charge swing), which moves an edge by up to 1.3 ps. The kick spacing is 2.618
periods so that 20 kicks fall at evenly spread phases of the cycle.
