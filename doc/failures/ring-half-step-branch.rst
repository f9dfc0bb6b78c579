Half steps at the short end of the chain were not half
======================================================

The band plan wanted steps of about 9 % of f, which whole elements give only from about six
elements on. Two ways of adding half an element were tried at tt and neither gave one.

Double-strength gated elements hung after e1 to e4 (the h1 branch of the earlier ring,
repeated) loaded those elements so that each took about 40 ps against 23 ps further on, and
each branch added 33 ps, so code 0 to code 1 was a step of 25 %. Reading a tap through a
select gate of a fifth of the width instead added about 40 ps, two elements rather than half
of one, and a full-width select gate on a chain node slowed that element by about half, so the
bands came out of order (codes 7 and 8, and 9 and 10, swapped).

Every code now taps one chain node through the same light select gate (ring_nand2h), the
chain nodes all carry the same load, and the bands step by whole elements of about 22 ps at
tt. The steps at the short end are therefore wider than 10 % (16.5 % from code 0 to 1), which
the band-reach budget of those bands has to carry.
