# ==========================================================================================
# sensitivity.py : a ring's impulse sensitivity and the noise it turns into jitter
# ==========================================================================================

import numpy as np


class SensitivityError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses level, from a cubic through four points.

    A straight line between two samples of a 20 ps transition misplaces the crossing by tens
    of femtoseconds at a 1.25 ps step, which is the size of one kick's shift.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise SensitivityError("need a waveform of at least four points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SensitivityError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SensitivityError("time does not rise strictly")
    if edge not in ("rise", "fall"):
        raise SensitivityError(f"edge must be rise or fall, not {edge}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    index = index[(index >= 1) & (index <= len(time) - 3)]
    result = np.empty(len(index))
    for position, at in enumerate(index):
        points = time[at - 1:at + 3]
        origin, scale = points[1], points[2] - points[1]
        local = (points - origin) / scale
        coefficients = np.polyfit(local, value[at - 1:at + 3] - level, 3)
        roots = np.roots(coefficients)
        real = roots[np.abs(roots.imag) < 1e-9].real
        inside = real[(real >= -1e-9) & (real <= 1 + 1e-9)]
        if len(inside) == 0:
            linear = (level - value[at]) / (value[at + 1] - value[at])
            result[position] = origin + linear * scale
        else:
            result[position] = origin + inside[np.argmin(np.abs(inside - 0.5))] * scale
    return result


# ------------------------------------------------------------------------------------------
# Shifts from kicks
# ------------------------------------------------------------------------------------------

def kick_shifts(kicks, edges, settle, guard):
    """Time shift that each kick leaves on the ring, from one kicked run alone.

    edges holds, for each class (a node and a direction), its consecutive edges. Without the
    kicks every class is periodic with one period, so each edge is fitted as its class's
    offset, plus its count times the period, plus the shifts of the kicks that lie more than
    settle before it. Edges less than guard before a kick, or less than settle after one, are
    left out. The run must hold quiet edges before the first kick and after the last.
    Returns the shifts, the period and the rms residual of the fit.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or len(kicks) < 2 or np.any(np.diff(kicks) <= 0):
        raise SensitivityError("need at least two kicks in rising order")
    if not edges:
        raise SensitivityError("need edges of at least one class")
    if settle <= 0 or guard < 0:
        raise SensitivityError("settle must be positive and guard not negative")
    rows, counts, times = [], [], []
    for number, name in enumerate(sorted(edges)):
        times_c = np.asarray(edges[name], dtype=float)
        if times_c.ndim != 1 or len(times_c) < 4 or not np.all(np.isfinite(times_c)):
            raise SensitivityError(f"class {name} has too few edges")
        steps = np.diff(times_c)
        if np.any(steps <= 0) or np.max(steps) > 1.5 * np.min(steps):
            raise SensitivityError(f"class {name} misses an edge or repeats one")
        rows.append(np.full(len(times_c), number))
        counts.append(np.arange(len(times_c)))
        times.append(times_c)
    classes = np.concatenate(rows)
    count = np.concatenate(counts)
    edge = np.concatenate(times)

    near = np.zeros(len(edge), dtype=bool)
    for kick in kicks:
        near |= (edge > kick - guard) & (edge < kick + settle)
    after = (edge[:, None] >= kicks[None, :] + settle).astype(float)
    used = ~near
    if np.count_nonzero(used & (edge < kicks[0])) < 2 * len(edges):
        raise SensitivityError("too few quiet edges before the first kick")
    if np.count_nonzero(used & (edge > kicks[-1] + settle)) < 2 * len(edges):
        raise SensitivityError("too few quiet edges after the last kick")
    for first, second in zip(kicks[:-1], kicks[1:]):
        if not np.any(used & (edge > first) & (edge < second)):
            raise SensitivityError("no settled edge between two kicks: space them further")

    # times in picoseconds from the first edge keep the fit well conditioned
    scale = 1e-12
    origin = float(np.min(edge))
    offsets = (classes[:, None] == np.arange(len(edges))[None, :]).astype(float)
    design = np.column_stack((count, offsets, after))[used]
    target = ((edge - origin) / scale)[used]
    solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < design.shape[1]:
        raise SensitivityError("the kicks' shifts cannot be told apart from these edges")
    residual = target - design @ solution
    return dict(shift=solution[1 + len(edges):] * scale, period=solution[0] * scale,
                residual=float(np.sqrt(np.mean(residual ** 2))) * scale)


def kick_phases(kicks, reference_edges, period):
    """Phase of each kick in the cycle, from the last reference edge before it."""
    kicks = np.asarray(kicks, dtype=float)
    reference = np.asarray(reference_edges, dtype=float)
    if len(reference) == 0 or np.any(kicks <= reference[0]):
        raise SensitivityError("every kick needs a reference edge before it")
    previous = reference[np.searchsorted(reference, kicks) - 1]
    return ((kicks - previous) / period) % 1


# ------------------------------------------------------------------------------------------
# Sensitivity from a node's waveform
# ------------------------------------------------------------------------------------------

def periodic_interp(phase, values, grid):
    """Linear interpolation of samples over one cycle, wrapping at its ends."""
    phase = np.asarray(phase, dtype=float) % 1
    values = np.asarray(values, dtype=float)
    if phase.shape != values.shape[:1] or len(phase) < 2:
        raise SensitivityError("need at least two samples, one value for each phase")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    wrapped = np.concatenate((phase[-1:] - 1, phase, phase[:1] + 1))
    stacked = np.concatenate((values[-1:], values, values[:1]))
    if stacked.ndim == 1:
        return np.interp(grid, wrapped, stacked)
    return np.column_stack([np.interp(grid, wrapped, column) for column in stacked.T])


def waveform_sensitivity(waves, capacitance, period, floor=1e-3):
    """h of each loop node from the cycle's waveforms, h_k = -v_k' / (C_k sum_j v_j'^2).

    This is the kick's share along the orbit: a charge q moves node k by q/C_k, and the part
    of that move along the direction of travel advances the ring. waves maps each node to its
    voltage on a uniform grid over one period; floor keeps the sum away from zero between
    transitions as a share of its peak. Returns h in s/C on the same grid.
    """
    names = list(waves)
    if not names or set(names) != set(capacitance):
        raise SensitivityError("need a capacitance for every waveform")
    lengths = {len(waves[name]) for name in names}
    if len(lengths) != 1 or lengths.pop() < 16:
        raise SensitivityError("waveforms must share one grid of at least 16 points")
    slope = {}
    for name in names:
        wave = np.asarray(waves[name], dtype=float)
        step = period / len(wave)
        slope[name] = (np.roll(wave, -1) - np.roll(wave, 1)) / (2 * step)
        if capacitance[name] <= 0:
            raise SensitivityError(f"capacitance of {name} must be positive")
    total = sum(values ** 2 for values in slope.values())
    total = total + floor * np.max(total)
    return {name: -slope[name] / (capacitance[name] * total) for name in names}


def calibrate(measured, modelled):
    """Least-squares scale of the modelled h onto the measured one, and the rms misfit as a
    share of the measured rms."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or len(measured) < 4:
        raise SensitivityError("need at least four kicks to calibrate")
    power = float(np.dot(modelled, modelled))
    if power <= 0 or not np.any(measured):
        raise SensitivityError("nothing to calibrate against")
    scale = float(np.dot(measured, modelled)) / power
    misfit = np.sqrt(np.mean((measured - scale * modelled) ** 2) / np.mean(measured ** 2))
    return scale, float(misfit)


# ------------------------------------------------------------------------------------------
# Noise of the free ring
# ------------------------------------------------------------------------------------------

def _device_amplitudes(sensitivity, noise_phases, devices, white, flicker):
    """White and flicker amplitude of every entry, h times the device's noise, on the grid."""
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    shape = (len(noise_phases), len(devices))
    if white.shape != shape or flicker.shape != shape:
        raise SensitivityError(f"noise must be {shape[0]} phases by {shape[1]} devices")
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise SensitivityError("a noise density is not finite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise SensitivityError("a noise density is negative")
    lengths = {len(values) for values in sensitivity.values()}
    if len(lengths) != 1:
        raise SensitivityError("sensitivities must share one grid")
    grid = (np.arange(lengths.pop()) + 0.5) / len(next(iter(sensitivity.values())))
    white_amplitude = periodic_interp(noise_phases, np.sqrt(white), grid)
    flicker_amplitude = periodic_interp(noise_phases, np.sqrt(flicker), grid)

    entries, kind_of = [], {}
    for column, (node, device, sign, kind) in enumerate(devices):
        if node not in sensitivity:
            raise SensitivityError(f"no sensitivity for node {node}")
        if sign not in (-1, 1):
            raise SensitivityError(f"sign of {device} must be +1 or -1")
        if kind_of.setdefault(device, kind) != kind:
            raise SensitivityError(f"device {device} is given two kinds")
        h = sign * sensitivity[node]
        entries.append((node, device, kind, h * white_amplitude[:, column],
                        h * flicker_amplitude[:, column]))
    return entries


def ring_fractional_noise(sensitivity, noise_phases, devices, white, flicker):
    """One-sided fractional frequency noise of the free ring from each device.

    sensitivity maps each loop node to h (s/C) on a uniform grid over the cycle. devices is a
    list of (node, device, sign, kind): the node that the device's current reaches, a name
    shared by every entry of one physical device, +1 where its current charges the node and
    -1 where it discharges it, and its kind (nmos or pmos). white and flicker hold each
    device's current noise (A^2/Hz, flicker at its reference frequency) at noise_phases,
    one column a device. A device's entries add coherently, different devices in power, and
    flicker is averaged over the cycle before it is squared because it is slow.
    Returns the white level and, by kind, the flicker level at the reference frequency.
    """
    by_node = ring_noise_by_node(sensitivity, noise_phases, devices, white, flicker)
    white_level, flicker_level = {}, {}
    for parts in by_node.values():
        for kind, value in parts["white"].items():
            white_level[kind] = white_level.get(kind, 0.0) + value
        for kind, value in parts["flicker"].items():
            flicker_level[kind] = flicker_level.get(kind, 0.0) + value
    return dict(white=white_level, flicker=flicker_level)


def ring_noise_by_node(sensitivity, noise_phases, devices, white, flicker):
    """The ring's white and flicker levels split over the nodes that the devices reach.

    A device that reaches two nodes adds coherently over them, so each node takes the part
    of that device's power in step with its own entry: the mean of its entry times the
    device's sum. The parts add exactly to ring_fractional_noise's levels, and a node whose
    entry works against its device's other entry can take a negative part.
    Returns, for each node, its white and flicker levels by kind.
    """
    entries = _device_amplitudes(sensitivity, noise_phases, devices, white, flicker)
    white_sum, flicker_sum = {}, {}
    for _, device, _, white_part, flicker_part in entries:
        white_sum[device] = white_sum.get(device, 0) + white_part
        flicker_sum[device] = flicker_sum.get(device, 0) + flicker_part
    result = {}
    for node, device, kind, white_part, flicker_part in entries:
        parts = result.setdefault(node, dict(white={}, flicker={}))
        parts["white"][kind] = (parts["white"].get(kind, 0.0)
                                + float(np.mean(white_part * white_sum[device])))
        parts["flicker"][kind] = (parts["flicker"].get(kind, 0.0)
                                  + float(np.mean(flicker_part) * np.mean(flicker_sum[device])))
    return result


def ring_ssb(frequency_hz, carrier_hz, white, flicker, reference_hz, exponent,
             flicker_scale=1.0):
    """L(f) of the free ring, (f0/f)^2 S_y(f)/2, with S_y = white + flicker (fr/f)^exponent."""
    frequency = np.asarray(frequency_hz, dtype=float)
    fractional = white + flicker_scale * flicker * (reference_hz / frequency) ** exponent
    return (carrier_hz / frequency) ** 2 * fractional / 2


def cycle_edges(wave, level):
    """Phase of the one rising and the one falling crossing of a wave sampled over a cycle."""
    wave = np.asarray(wave, dtype=float)
    points = len(wave)
    phase = (np.arange(3 * points) + 0.5) / points - 1
    found = {}
    for edge in ("rise", "fall"):
        times = crossings(phase, np.tile(wave, 3), level, edge)
        times = times[(times >= 0) & (times < 1)]
        if len(times) != 1:
            raise SensitivityError(f"the wave crosses {level} {len(times)} times on its {edge}")
        found[edge] = float(times[0])
    return found["rise"], found["fall"]


def moved_sensitivity(h, source_edges, target_edges, scale):
    """A measured h carried to a node of the same kind, scale times as large.

    The cycle is stretched piecewise so that the source's rising and falling crossings land
    on the target's, which keeps each lobe at its own edge when the two halves differ.
    """
    h = np.asarray(h, dtype=float)
    points = len(h)
    grid = (np.arange(points) + 0.5) / points
    (source_rise, source_fall), (target_rise, target_fall) = source_edges, target_edges
    # offset of each target phase from its rise, as a share of the half it lies in
    high = (target_fall - target_rise) % 1
    low = 1 - high
    into = (grid - target_rise) % 1
    source_high = (source_fall - source_rise) % 1
    source_phase = np.where(into < high, source_rise + into / high * source_high,
                            source_fall + (into - high) / low * (1 - source_high))
    return scale * np.interp(source_phase % 1, grid, h, period=1)
