Ring frequencies followed the maximum time step
===============================================

With the maximum step set to 1/50 of a 1.7 ns period (23 ps), the 17-element band stopped
at 0.55 ns with a time step too small, whichever node ngspice named. An element edge takes
about 15 ps, and the model fails to converge on a step that spans one. The benches then capped
the step at 10 ps and reran a band that stopped with half the step. Both were wrong: at the
10 ps cap ngspice steps at the cap almost everywhere, the periods came out as whole multiples
of the step, and band 8 read 2.1 to 4.4 % slow with its gain 24 % low, while the rerun hid the
failed try.

Every deck that measures a ring frequency now runs trap at a fixed 1 ps cap, chosen by halving.
On band 0 at tt, 2 ps to 1 ps moved f by 0.24 to 0.26 % and 1 ps to 0.5 ps by 0.01 to 0.02 %.
The ring bench has no retry, keeps the log of every deck, and exits non-zero on a failed run.
The step study of the fastest and slowest band at tt and ff_cold is the make target ring-step.
