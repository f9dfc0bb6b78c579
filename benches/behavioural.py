# ==========================================================================================
# behavioural.py : fitted ring and divider model for settling runs
# ==========================================================================================

import numpy as np

# tanh(x) spans 20 % to 80 % of its swing over x = -0.693 to +0.693
SPAN_20_80 = 2 * np.arctanh(0.6)

# phase node hold to its start value
HOLD_OHMS  = 1e9


class RingFit:
    """Frequency of one band against vctrl, as a polynomial from measured points."""

    def __init__(self, vctrl, frequency, degree=2):
        vctrl = np.asarray(vctrl, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        if len(vctrl) != len(frequency) or len(vctrl) < degree + 1:
            raise ValueError(f"need at least {degree + 1} points for a degree-{degree} fit")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
            raise ValueError("fit points are not finite")
        self.points = (vctrl, frequency)
        self.coefficients = np.polyfit(vctrl, frequency, degree)
        self.residual = float(np.max(np.abs(np.polyval(self.coefficients, vctrl) - frequency)))

    def frequency(self, vctrl):
        return np.polyval(self.coefficients, vctrl)

    def gain(self, vctrl):
        return np.polyval(np.polyder(self.coefficients), vctrl)

    def vctrl_for(self, target, guess=0.30):
        """Control voltage that gives the target frequency, by Newton steps from a guess."""
        vctrl = guess
        for _ in range(50):
            step = (self.frequency(vctrl) - target) / self.gain(vctrl)
            vctrl -= step
            if abs(step) < 1e-9:
                return float(vctrl)
        raise ValueError(f"no control voltage found for {target:.4g} Hz")

    def expression(self, node):
        """The fitted polynomial as a B-source expression in the node's voltage."""
        terms = []
        for power, value in enumerate(self.coefficients[::-1]):
            factor = "" if power == 0 else "*" + "*".join([f"v({node})"] * power)
            terms.append(f"({value:.9e}){factor}")
        return " + ".join(terms)


def ring_and_dividers(fit, ratio, phase_start, start, fb_rise, vreg_load,
                      name="ring_divider_model"):
    """Subcircuit of the ring, fbdiv and their supply load, for the settling run only.

    Node phase integrates f(vctrl)/N in feedback cycles (1 V a cycle) on a 1 nF capacitor from
    the start time on, and fb is a smooth square wave of that phase at vdd swing whose 20-80 %
    rise takes fb_rise.
    """
    if start <= 0:
        raise ValueError("the ring must start after the operating point")
    sharpness = SPAN_20_80 / (2 * np.pi * fb_rise * fit.frequency(0.30) / ratio)
    lines = [
        f".subckt {name} vdd vss vreg vctrl fb",
        "* Phase integrator",
        "Cphase phase vss 1n",
        f"Bphase vss phase I = 1e-9 / {ratio} * max({fit.expression('vctrl')}, 1e8) "
        f"* u(time - {start:.6e})",
        f"Vstart start vss {phase_start:.9f}",
        "* A larger hold resistor leaves the operating point nearly singular.",
        f"Rhold phase start {HOLD_OHMS:g}",
        "",
        "* Feedback output",
        f"Bfb fb_drive vss V = v(vdd, vss) * 0.5 "
        f"* (1 + tanh({sharpness:.4f} * sin(2 * pi * v(phase, vss))))",
        "Rfb fb_drive fb 200",
        "",
        "* Supply load of ring, fbdiv and outdiv",
        f"Iload vreg vss {vreg_load:.6e}",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"
