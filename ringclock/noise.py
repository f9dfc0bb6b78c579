# ==========================================================================================
# noise.py : phase noise of the locked loop by source
# ==========================================================================================

import numpy as np

from ringclock import model


def _density(values, name, frequency):
    values = np.broadcast_to(np.asarray(values, dtype=float), frequency.shape)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise model.ModelError(f"{name} density must be finite and not negative")
    return values


def ring_output(params, frequency_hz, ring_free_ssb, pump_a2_hz, filter_v2_hz, supply_v2_hz,
                kvdd_hz_per_v):
    """Single-sideband phase noise at the ring's output, each source through its own transfer.

    ring_free_ssb is the free-running ring's L(f); the others are one-sided densities of the
    pump's current into vctrl, the filter's open-circuit vctrl noise and the ring's supply.
    Returns a dict of L(f) by source, linear.
    """
    p = model.check_params(params)
    frequency = np.asarray(frequency_hz, dtype=float)
    s = 2j * np.pi * frequency
    high_pass = np.abs(model.error_transfer(params, frequency)) ** 2
    tune = np.abs(2 * np.pi * p["kvco_hz_per_v"] / s) ** 2
    supply = np.abs(2 * np.pi * kvdd_hz_per_v / s) ** 2
    impedance = np.abs(model.filter_impedance(s, p["r_ohm"], p["c1_f"], p["c2_f"])) ** 2

    # one-sided phase densities halve into L(f)
    return {
        "ring": _density(ring_free_ssb, "ring", frequency) * high_pass,
        "pump and bias": _density(pump_a2_hz, "pump", frequency) * impedance * tune * high_pass / 2,
        "filter": _density(filter_v2_hz, "filter", frequency) * tune * high_pass / 2,
        "regulator": _density(supply_v2_hz, "supply", frequency) * supply * high_pass / 2,
    }


def jitter_by_source(frequency_hz, sources, carrier_hz):
    """RMS jitter of each source and of their power sum, in seconds."""
    result = {}
    for name, density in sources.items():
        floor = np.maximum(density, 1e-300)
        result[name] = model.jitter_rms_s(frequency_hz, 10 * np.log10(floor), carrier_hz)
    result["total"] = float(np.sqrt(sum(value ** 2 for value in result.values())))
    return result
