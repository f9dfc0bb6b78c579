Ring rebuild: element and control path
======================================

The ring is rebuilt to section 7 of the changes to the plan, with the amendments of section
7.6. The first step sizes the starved inverter and its control current alone, on a short ring
of seven inverters closed on themselves. The kept element holds the supply gain and the shape
of the tuning curve at tt, ss_hot and ff_cold, but it runs at 18.6 ps an inverter, so the
band plan of section 7.2 cannot be built from it, and its control path is more than six times
too noisy. Neither ring.sp nor its leaf cells have been changed yet.

1. Test deck
------------

Every figure below comes from a scratch deck outside the repository, run on the schematic
devices (no wire load, no extraction) at the base commit e362df2. The deck holds the seven
inverters, the control path and a 0.5 pF capacitor on each bias line, with vreg an ideal
source at 0.55 V and vdd at 0.70, 0.665 and 0.735 V for tt, ss_hot and ff_cold. Passives
take the corner's r_scale. The transient uses trap with a 1 ps cap and measures four periods
after three warm-up periods.

* Local Kvco/f is the slope between vctrl - 10 mV and vctrl + 10 mV over the mean frequency,
  at 0.15, 0.20, 0.25, 0.30, 0.35, 0.40 and 0.45 V.
* Supply gain is the frequency's move in per cent for vreg 1 % up and 1 % down at
  vctrl = 0.30 V, each a separate run (a static step).
* Halving the step to 0.5 ps on the kept element at tt moved the frequency by 0.03 %, the
  supply gain from +0.25/+0.27 to +0.25/+0.28 %/% and Kvco/f at 0.30 V from 0.757 to 0.762
  per volt.

2. Kept element and control path
--------------------------------

The kept element is a starved inverter with its starving devices at the rails. Its devices
are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Size
     - Reason
   * - switches, P and N
     - pmos_slvt, nmos_slvt
     - 16 fins
     - strong against the starved current, so the delay follows it
   * - head
     - pmos_slvt, two-gate stack
     - 12 fins
     - fastest size tried whose supply gain stays within 0.31 %/%
   * - foot
     - nmos_slvt, two-gate stack
     - 12 fins
     - as the head
   * - vbn diode and its vbp copy
     - nmos_slvt, two-gate stacks
     - 8 fins
     - same kind as the feet, 1.5:1 to the stage
   * - vbp diode
     - pmos_slvt, two-gate stack
     - 8 fins
     - same kind as the heads

The control current is summed in the vbn diode. If holds half of vreg, taken through two
200 kOhm resistors and a 1.6 MOhm, 0.1 pF low-pass (1 MHz), across Rf = 10 kOhm (27.2 uA at
tt). It holds vctrl across Rt = 25 kOhm (12 uA at 0.30 V). Each share is forced by a
five-device amplifier on vdd (slvt pair of 4 fins, slvt load of 2 fins, 4 uA tail, 0.1 pF on
its output) driving an 8-fin slvt PMOS from vdd, whose 8-fin copy feeds the diode. For It,
two 32-fin PMOS followers at 0.5 uA each, one on vctrl and one on the top of Rt, shift both
inputs of the amplifier up, so the shift cancels and vctrl drives one gate. At vdd = 0.665 V
the top of Rt follows vctrl within 4 mV up to 0.40 V and reads 0.442 V at 0.45 V, where
the followers' outputs sit at 0.51 V and the amplifier runs out of gain. The
amplifiers' tails and the followers' sources are ideal current sources in this deck.

The kept element gives the figures in the table below at the three CI corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 0.30 V (GHz)
     - Delay an inverter (ps)
     - Kvco/f at 0.15 / 0.30 / 0.45 V (per volt)
     - Greatest to least Kvco/f
     - Supply gain up / down (%/%)
   * - tt
     - 3.841
     - 18.60
     - 0.874 / 0.757 / 0.652
     - 1.34
     - +0.25 / +0.27
   * - ss_hot
     - 3.190
     - 22.39
     - 0.840 / 0.711 / 0.675
     - 1.28
     - +0.24 / +0.27
   * - ff_cold
     - 4.516
     - 15.82
     - 0.894 / 0.813 / 0.684
     - 1.31
     - +0.27 / +0.31

Every Kvco/f at 0.30 V lies within 0.8 per volt and 20 %. The short ring draws 99.3 uA from
vreg at tt, of which the vbp branch takes the diode's 38 uA, and the control path draws about
85 uA more from vdd.

3. Attempts
-----------

The attempts on the way are listed in the table below, each on the same short ring at tt.
The delay is at vctrl = 0.30 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Element and control
     - Delay (ps)
     - Kvco/f (per volt)
     - Greatest to least
     - Supply gain up / down (%/%)
   * - 1
     - single head and foot of 12 fins next to the output, 24-fin switches; If = (vreg -
       VGS)/6 kOhm into a 2-fin diode, It from an 8-fin slvt NMOS over 8 kOhm
     - 13.63
     - 0.230 to 0.493
     - 2.15
     - +1.12 / +1.13
   * - 2
     - single head and foot of 8 fins at the rails, 4-fin diodes, control as attempt 1
     - 14.52
     - 0.380 to 0.669
     - 1.76
     - +0.92 / +0.93
   * - 3
     - two-gate stacks of 8 fins, ideal shares If = 50 uS times vreg and It = 60 uS times
       vctrl
     - 24.26
     - 0.594 to 1.248
     - 2.10
     - +0.14 / +0.18
   * - 3a
     - as attempt 3, stacks of 4 fins
     - 47.65
     - 0.703 to 1.422
     - 2.02
     - -0.10 / -0.07
   * - 3b
     - as attempt 3, stacks of 12 fins
     - 16.70
     - 0.510 to 1.118
     - 2.19
     - +0.34 / +0.37
   * - 4
     - stacks of 8 fins, amplifier-forced shares, Rt = 16.7 kOhm
     - 24.94
     - 0.756 to 1.274
     - 1.69
     - +0.13 / +0.15
   * - 5
     - as attempt 4, Rt = 25 kOhm
     - 27.41
     - 0.746 to 0.962
     - 1.29
     - +0.06 / +0.08
   * - 6
     - as attempt 5, stacks of 16 fins
     - 14.32
     - 0.571 to 0.791
     - 1.38
     - +0.41 / +0.44
   * - 7
     - as attempt 5, stacks of 12 fins (kept)
     - 18.60
     - 0.652 to 0.874
     - 1.34
     - +0.25 / +0.27
   * - 8
     - fixed and tuned stacks in parallel, 8 and 4 fins, on their own lines (section 4)
     - 20.14
     - 0.590 to 1.156
     - 1.96
     - +0.13 / +0.16
   * - 8a
     - as attempt 8, tuned diode of 1 fin instead of 3
     - 16.33
     - 0.255 to 1.595
     - 6.26
     - +0.53 / +0.56

Attempts 1 and 2 fail on both rows, because If rises faster than vreg (attempt 1 had its
starving devices next to the output, where their drains load it). The degenerated NMOS is in
weak inversion below 0.25 V, so its slope between 0.15 and 0.20 V is 0.6 of its slope at the
top. Attempt 3 shows that the frequency follows the stage current only as about its 0.7th
power (the fixed part of the delay), so the zero-intercept It alone spreads Kvco/f by 2:1. The
forced shares of attempts 4 to 7 spread it less than the ideal ones of attempt 3 at equal Rt.
The 8-fin copy of It keeps a near-constant Vds while its reference's Vds falls as vctrl rises,
so the copy may grow faster than vctrl/Rt, but stacked copies left the spread of attempt 8
unchanged (section 4), so the reason is open and must be found before the shape is relied on
at other corners or with cascoded copies.
Attempt 6 at ss_hot reads 17.24 ps, 0.572 to 0.748 per volt and +0.39/+0.41 %/%, too close to
0.5 %/% to keep.

The trade is between speed and starving. Fitted to attempt 3, the delay holds a fixed part of
about 8 ps that the current does not set, and the smaller the starving devices against the
switches, the more the supply gain falls and Kvco/f follows the control current.

4. Control-path noise
---------------------

A .noise run of the kept control path at tt and vctrl = 0.30 V gives the current noise of
the vbn diode (38.2 uA) in the table below. Flicker rests on the BSIM-CMG defaults (NOIA,
NOIB, NOIC), and the ideal tail and follower sources add none.

.. list-table::
   :header-rows: 1

   * - Offset
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 100 MHz
     - 1 GHz
   * - S_I / I^2 (per Hz)
     - 6.6e-13
     - 2.6e-13
     - 1.2e-13
     - 1.6e-14
     - 9.9e-15
     - 3.6e-15

The ring's frequency follows the diode current as its 0.72th power at 0.30 V (Kvco/f of
0.757 per volt over the control path's 1.05 per volt). Integrated as phase noise at 3 GHz
above a loop bandwidth of 10.9 MHz, taken as a sharp edge, this is 3.9 ps rms against the
0.6 ps of section 7.6. The jitter at flicker times 0.1 and times 10 was not worked. Because
the lines are common to every stage, the noise does not average over the stages, and at the
1/8 share of the ring's current it falls only to 2.5 ps (the same .noise run with every
control device four times wider and Rf and Rt a quarter, 155 uA in the diode). Meeting 0.6 ps
needs the fixed share's noise filtered far below the loop bandwidth, which a single line for
both shares cannot do, because It's line must keep its pole above 300 MHz. A fixed share on
its own heavily filtered gate line (a second foot per inverter), with the tuned share kept
small on a wide line, was tried as attempt 8.

In attempt 8 every inverter holds a fixed head and foot stack of 8 fins and a tuned stack of
4 fins in parallel. The fixed share feeds a 6-fin diode stack, and its two lines reach the
stacks through 10 MOhm and 2 pF each (8 kHz), 4 pF in all. The tuned share feeds its own
3-fin diode stack, whose lines carry 0.3 pF each. A .noise run of the tuned line alone (If
removed, 11.9 uA in its diode) at tt gives S_I / I^2 of 5.7e-15 per Hz at 1 MHz, 4.8e-15 at
10 MHz and 1.9e-15 at 100 MHz, taken over the whole 38.2 uA, and 2.1 ps rms by the same
integral. The fixed line's residue above its 8 kHz pole was not simulated. The figures of
attempt 8 at the three corners are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 0.30 V (GHz)
     - Delay an inverter (ps)
     - Kvco/f at 0.15 / 0.30 / 0.45 V (per volt)
     - Greatest to least Kvco/f
     - Supply gain up / down (%/%)
   * - tt
     - 3.547
     - 20.14
     - 1.156 / 0.852 / 0.590
     - 1.96
     - +0.13 / +0.16
   * - ss_hot
     - 2.948
     - 24.23
     - 1.150 / 0.823 / 0.606
     - 1.90
     - +0.13 / +0.15
   * - ff_cold
     - 4.170
     - 17.13
     - 1.141 / 0.893 / 0.616
     - 1.85
     - +0.17 / +0.21

The tuned line spreads Kvco/f to nearly 2:1, against 1.34 for the kept element with the same
shares, and the cause is not yet known. The tuned copy from vdd loses Vds as its diode's
voltage rises with It, but making the reference and the copy two-gate stacks of 16 fins left
the spread at 2.08 (tt, 20.13 ps, 0.543 to 1.126 per volt, +0.13/+0.16 %/%). Weak
inversion in the 3-fin tuned diode (1.5 uA a fin at 0.15 V) is not the cause either,
because tuned stacks and diodes of lvt left it at 2.15 (tt, 20.55 ps, 0.511 to 1.098 per
volt, +0.17/+0.21 %/%), and a denser diode (attempt 8a) makes it far worse. Kvco/f falls
faster at the top than the control current's own slope over its level does, so the frequency
follows the tuned stacks' current less well as it grows, and the kept element's single foot
avoids that. Even with its shape mended, the tuned line alone stays near
2 ps at this current and above 1 ps at the 1/8 share by scaling, so its diode and copies
need source degeneration as well, which the headroom of vreg and vdd limits.

5. Consequences for the band plan
---------------------------------

At 18.6 ps an inverter, a loop of k inverter delays runs at 1/(2k x 18.6 ps) at tt, so the
3.8 GHz of code 0 needs about 7 delays and the 1.19 GHz of code 15 about 23. The stage
counts of section 7.2 (13 to 41) assume about 10 ps, which this element reaches only
unstarved (attempt 1, +1.1 %/%). With 7 delays at code 0, whole-inverter taps give 29 % and
interpolated taps 14 % at the fast end against 8.1 %, so the fast end needs a finer grain
than section 7.6 gives, for example the pseudo-differential chain it names. The band plan,
the tap drivers, the loop NAND and the gated chain stages have not been designed.

6. Open
-------

* The control path runs on vdd, which the ring's ports lack. The block needs a vdd port, or
  amplifiers on vreg, where the It device keeps 0.1 V across it at vctrl = 0.45 V and the
  amplifier's inputs sit at 0.51 V, above its pair's range.
* The amplifiers' tails and the followers' sources are ideal, and the control branch is not
  yet gated by ring_en.
* The kept element is sized for its delay and gain only. For 1.0 to 1.4 mA at 3 GHz every
  device scales by about 20 with the same mirror density (a hand estimate from 2.3 fC an
  inverter a cycle in the short ring), and the current at ff_cold and 0.45 V is unmeasured.
* Supply gain and Kvco/f on the whole ring (tap driver, NAND and return node in the loop),
  the end bands and the ring bench's band table wait for the band plan.
