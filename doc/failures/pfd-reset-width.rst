PFD reset pulse too wide
========================

The first cut gave 56 ps of overlap on up and dn at zero phase error at tt, against a
target of about 30 ps. Most of it was the clear path: the clear line was driven by a
small inverter into twelve gate inputs, and the flops' clear gates had 2-fin pull-ups.
The last delay stage was changed to the output driver cell and the clear-path gates
(g2, g5, g6 of pfd_flop) were widened, which gave 42.5 ps at tt, 38 ps at ff_hot and
51 ps at ss_cold. The overlap is still above 30 ps. Removing the delay inverters
altogether would save only about 8 ps.
