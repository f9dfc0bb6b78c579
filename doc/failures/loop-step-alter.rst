Reference step of the settling run not applied
==============================================

The settling run moved the reference 100 ps earlier by altering the PWL source to a list of
about 340 edges. ngspice answered "alter: too many args", which matches no error pattern,
kept the old waveform and ran on. The run's response stayed within 2 to 6 ps of its static
error and read 98 % against the model.

The settling run now drives ref from a PULSE source and alters its delay while ref is low.
The bench checks that the two reference edges around the step lie one period less 100 ps
apart, and that every edge of the transistor run lies within 1 ps of its placed time.
