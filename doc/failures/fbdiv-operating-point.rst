Divider decks fail at the operating point
=========================================

The fbdiv deck at N = 7 and 3.6 GHz stopped before the transient with every node at NaN.
With ck held at a level, the clocked output stage of each TSPC flop leaves its node
floating, and the Newton solve of the operating point diverged. The divider benches now
start the transient from zero with uic, which also serves as a power-up case, and the
count is right from the first fb period. Any deck that holds fbdiv or outdiv can meet the
same failure and needs the same start.
