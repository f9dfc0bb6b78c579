A deck ran without its device model
===================================

In a clean-clone CI run of the second release, the ring bench at ss_hot stopped: one of its
three band decks logged "Unknown model type bsimcmg_va" and "Unable to find definition of
model pmos_lvt", while the other two decks of the same run, started at the same moment,
simulated. signoff voided the bench at that corner, rightly.

Cause: every deck rewrote the run folder's .spiceinit, the file that loads the BSIM-CMG
OSDI model, before it started. A plain write empties the file and then fills it, and the
ring, model and loop benches start decks from several threads in one folder, so an ngspice
that started in between read an empty .spiceinit. A test with 200 threads writing and
reading the file read it torn.

Fix: ringclock/sim.py leaves an unchanged .spiceinit alone and otherwise replaces it whole
through a spare file (os.replace). Its tests check that an unchanged file is not touched,
that a different one is replaced, and that 200 threads never read it torn; the old write
fails all three.
