# ==========================================================================================
# plant.py : reference-cycle loop around the control logic
# ==========================================================================================

import bisect
import math
import numbers

import numpy as np

KEYS = ("fref_hz", "vctrl_v", "freq_hz", "icp_unit_a", "r_ohm", "c1_f", "c2_f", "vpre_v",
        "vctrl_min_v", "vctrl_max_v", "ring_start_s")
OPTIONAL = {"wide_threshold_s": 0.2e-9}
BANDS = 16
RESTART_EDGES = 3
RAIL_TOLERANCE = 1e-6


class PlantError(ValueError):
    pass


def band_table(de_s, fs_s, bands=BANDS):
    """Ring frequency f = 1/(2(L de + fs)) for each code L, at each control voltage."""
    de_s = np.asarray(de_s, dtype=float)
    fs_s = np.asarray(fs_s, dtype=float)
    if de_s.shape != fs_s.shape or de_s.ndim != 1 or np.any(de_s <= 0) or np.any(fs_s <= 0):
        raise PlantError("de and fs must be positive lists of equal length")
    codes = np.arange(bands)[:, None]
    return 1.0 / (2.0 * (codes * de_s[None, :] + fs_s[None, :]))


def search_bands(freq_hz, params, ratio, window):
    """The band nearest N fref at the preset, every band a search may keep, and the counts.

    A window reads the floor of its count or one more, and a tie goes to the faster band,
    so a neighbour is allowed when some pair of readings puts it ahead of the nearest band.
    """
    vctrl, freq = checked_params(dict(params, freq_hz=freq_hz))
    if not 1 <= ratio <= 15 or window < 1:
        raise PlantError(f"ratio {ratio} or window {window} out of range")
    preset = np.array([np.interp(params["vpre_v"], vctrl, row) for row in freq])
    counts = window * preset / (ratio * params["fref_hz"])
    nearest = int(np.argmin(np.abs(counts - window)))

    def distances(band):
        return [abs(reading - window) for reading in {math.floor(counts[band]),
                                                      math.ceil(counts[band])}]

    allowed = {nearest}
    for other in (nearest - 1, nearest + 1):
        if 0 <= other < BANDS:
            best, worst = min(distances(other)), max(distances(nearest))
            if best < worst or (best == worst and other < nearest):
                allowed.add(other)
    return nearest, sorted(allowed), counts


def offset_table(freq_hz, params, ratio, window, fraction):
    """The band table scaled so that the band nearest N fref runs fraction off it at the
    preset. Its neighbours stay a whole band step away, so a search keeps that band."""
    nearest = search_bands(freq_hz, params, ratio, window)[0]
    freq = np.asarray(freq_hz, dtype=float)
    preset = np.interp(params["vpre_v"], params["vctrl_v"], freq[nearest])
    scale = ratio * params["fref_hz"] * (1 + fraction) / preset
    scaled = freq * scale
    if search_bands(scaled, params, ratio, window)[1] != [nearest]:
        raise PlantError(f"a band {fraction:+.2%} off leaves a neighbour within reach")
    return scaled


def checked_params(params):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise PlantError(f"plant parameters lack {', '.join(missing)}")
    vctrl = np.asarray(params["vctrl_v"], dtype=float)
    freq = np.asarray(params["freq_hz"], dtype=float)
    if vctrl.ndim != 1 or len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
        raise PlantError("vctrl_v must be a rising list of at least two voltages")
    if freq.shape != (BANDS, len(vctrl)):
        raise PlantError(f"freq_hz must hold {BANDS} rows of {len(vctrl)} frequencies")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise PlantError("freq_hz must be finite and positive")
    for key in KEYS + tuple(key for key in OPTIONAL if key in params):
        if key in ("vctrl_v", "freq_hz"):
            continue
        value = params[key]
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise PlantError(f"{key} must be a finite number")
    for key in ("fref_hz", "r_ohm", "c1_f", "c2_f"):
        if params[key] <= 0:
            raise PlantError(f"{key} must be positive")
    if params.get("wide_threshold_s", OPTIONAL["wide_threshold_s"]) <= 0:
        raise PlantError("wide_threshold_s must be positive")
    if params["icp_unit_a"] < 0 or params["ring_start_s"] < 0:
        raise PlantError("icp_unit_a and ring_start_s must not be negative")
    if not params["vctrl_min_v"] < params["vctrl_max_v"]:
        raise PlantError("vctrl_min_v must lie below vctrl_max_v")
    return vctrl, freq


# ------------------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------------------

class Filter:
    """R in series with C1, C2 in shunt, driven by a pump current into vctrl.

    With C = C1 + C2 the charge-weighted mean q = (C1 vc1 + C2 v)/C ramps at I/C, and the
    difference d = v - vc1 relaxes with tau = R C1 C2 / C towards I R C1 / C.
    """

    def __init__(self, r_ohm, c1_f, c2_f, v=0.0, vc1=0.0):
        self.r = r_ohm
        self.c1 = c1_f
        self.c2 = c2_f
        self.c = c1_f + c2_f
        self.tau = r_ohm * c1_f * c2_f / self.c
        self.v = v
        self.vc1 = vc1

    def solution(self, current, dt):
        """(v, vc1, integral of v) after dt at a constant pump current."""
        q0 = (self.c1 * self.vc1 + self.c2 * self.v) / self.c
        d0 = self.v - self.vc1
        d_final = current * self.r * self.c1 / self.c
        decay = math.exp(-dt / self.tau)
        q = q0 + current * dt / self.c
        d = d_final + (d0 - d_final) * decay
        area = (q0 * dt + current * dt * dt / (2 * self.c)
                + self.c1 / self.c * (d_final * dt + (d0 - d_final) * self.tau * (1 - decay)))
        return q + self.c1 / self.c * d, q - self.c2 / self.c * d, area

    def advance(self, current, dt):
        self.v, self.vc1, area = self.solution(current, dt)
        return area

    def hold(self, voltage):
        self.v = voltage
        self.vc1 = voltage


# ------------------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------------------

class Plant:
    """Ring, feedback divider, detector, pump and filter, one reference cycle at a time.

    progress counts feedback cycles since the last edge of fb, which toggles when it reaches
    half a cycle. Keeping only this fraction holds its precision over long runs. fb_skew_s
    and fb_jitter_s move the edges that the logic sees and leave the detector's own.

    The detector's wide flag is sampled wide_threshold_s after up or dn rises and holds
    until the next pulse. Its changes collect in wide_changes as (time, level).
    """

    def __init__(self, params, fb_skew_s=0.0, fb_jitter_s=0.0, seed=1, start_s=0.0):
        self.vctrl_points, self.freq = checked_params(params)
        self.params = params
        self.points = [float(v) for v in self.vctrl_points]
        self.retune(self.freq)
        self.period = 1.0 / params["fref_hz"]
        self.filter = Filter(params["r_ohm"], params["c1_f"], params["c2_f"])
        self.skew = fb_skew_s
        self.jitter = fb_jitter_s
        self.rng = np.random.default_rng(seed)
        self.time = start_s
        self.level = False
        self.progress = 0.0
        self.up = False
        self.down = False
        self.ring_en = False
        self.band = 0
        self.edges = 1
        self.running_from = math.inf
        self.ref_edges = []
        self.fb_edges = []
        self.threshold = params.get("wide_threshold_s", OPTIONAL["wide_threshold_s"])
        self.wide = False
        self.wide_due = None
        self.wide_changes = []
        self.divider_dead = False

    # ring
    def retune(self, freq_hz):
        """Replace the band table, as a step of temperature or supply would move it."""
        freq = np.asarray(freq_hz, dtype=float)
        if freq.shape != (BANDS, len(self.points)) or np.any(freq <= 0):
            raise PlantError("new band table has the wrong shape or a frequency <= 0")
        self.freq = freq
        self.rows = [[float(f) for f in row] for row in freq]
        self.slopes = [[(row[i + 1] - row[i]) / (self.points[i + 1] - self.points[i])
                        for i in range(len(self.points) - 1)] for row in self.rows]

    def ring_frequency(self, band, v):
        points = self.points
        index = bisect.bisect_left(points, v, 1, len(points) - 1) - 1
        return max(self.rows[band][index] + self.slopes[band][index] * (v - points[index]),
                   1e-3 * self.rows[band][index])

    def fb_rate(self, ratio, v):
        return self.edges * self.ring_frequency(self.band, v) / ratio

    # pump
    def pump_current(self, cp_en, ratio):
        if not cp_en or self.up == self.down:
            return 0.0
        current = ratio * self.params["icp_unit_a"]
        if self.up and self.filter.v < self.params["vctrl_max_v"] - RAIL_TOLERANCE:
            return current
        if self.down and self.filter.v > self.params["vctrl_min_v"] + RAIL_TOLERANCE:
            return -current
        return 0.0

    def rail_time(self, current, dt):
        """Time within dt at which the pump reaches its rail, or dt."""
        if current == 0:
            return dt
        rail = self.params["vctrl_max_v"] if current > 0 else self.params["vctrl_min_v"]
        sign = 1.0 if current > 0 else -1.0

        def beyond(step):
            return sign * (self.filter.solution(current, step)[0] - rail) >= 0

        if not beyond(dt):
            return dt
        low, high = 0.0, dt
        for _ in range(50):
            middle = 0.5 * (low + high)
            if beyond(middle):
                high = middle
            else:
                low = middle
        return high

    # detector
    def reference_edge(self, time):
        self.sample_wide(time)
        started = not self.down and not self.up
        ended = self.down
        self.up = not self.down
        self.down = False
        self.pulse_edge(time, started, ended)

    def feedback_edge(self, time):
        self.sample_wide(time)
        started = not self.up and not self.down
        ended = self.up
        self.down = not self.up
        self.up = False
        self.pulse_edge(time, started, ended)

    def pulse_edge(self, time, started, ended):
        if ended and self.wide_due is not None:
            self.set_wide(self.wide_due, False)
            self.wide_due = None
        if started:
            self.wide_due = time + self.threshold

    def sample_wide(self, time):
        """A sample due by time finds the pulse still high, since no edge has ended it."""
        if self.wide_due is not None and self.wide_due <= time:
            self.set_wide(self.wide_due, True)
            self.wide_due = None

    def set_wide(self, time, level):
        if level != self.wide:
            self.wide = level
            self.wide_changes.append((time, level))

    def cycle(self, ring_en, band, ratio, cp_en, preset, reference=True):
        """Advance one reference period from a rising ref edge and return the fb edges.

        Each edge is (time, level) as the logic sees it. With reference false the period
        passes without a ref edge, as with a stopped reference.
        """
        if not 1 <= ratio <= 15 or not 0 <= band < BANDS:
            raise PlantError(f"ratio {ratio} or band {band} out of range")
        start = self.time
        stop = start + self.period

        # ring enable and band
        if ring_en and not self.ring_en:
            self.running_from = start + self.params["ring_start_s"]
            self.edges = 1
        elif not ring_en:
            self.running_from = math.inf
            self.edges = 1
        elif band != self.band:
            # a ring switched while running restarts with three edges
            self.edges = RESTART_EDGES
        self.ring_en = bool(ring_en)
        self.band = band

        if reference:
            self.ref_edges.append(start)
            self.reference_edge(start)
        edges = []
        time = start
        while time < stop:
            end = stop
            if self.running_from > time:
                end = min(end, self.running_from)
            current = 0.0 if preset else self.pump_current(cp_en, ratio)
            end = time + self.rail_time(current, end - time)
            running = self.running_from <= time
            crossing = self.next_crossing(time, end, current, ratio, preset) if running else None
            if crossing is None:
                self.settle(end - time, current, ratio, preset, running)
                time = end
                continue
            step = crossing
            self.settle(step, current, ratio, preset, running)
            self.progress = 0.0
            self.level = not self.level
            level = self.level
            time += step
            if level and not self.divider_dead:
                self.fb_edges.append(time)
                self.feedback_edge(time)
            edges.append((time + self.skew + self.jitter * self.rng.standard_normal(), level))
        self.sample_wide(stop)
        self.time = stop
        return edges

    # integration
    def settle(self, dt, current, ratio, preset, running):
        if dt <= 0:
            return
        if preset:
            self.filter.hold(self.params["vpre_v"])
            mean = self.filter.v
        else:
            mean = self.filter.advance(current, dt) / dt
        if running:
            self.progress += dt * self.fb_rate(ratio, mean)

    def next_crossing(self, time, end, current, ratio, preset):
        """Time from now to the next edge of fb before end, or None."""
        needed = 0.5 - self.progress
        if needed <= 0:
            return 0.0
        dt_total = end - time
        if dt_total <= 0:
            return None
        vpre = self.params["vpre_v"]

        def advance(dt):
            if preset:
                return dt * self.fb_rate(ratio, vpre), self.fb_rate(ratio, vpre)
            v, _, area = self.filter.solution(current, dt)
            return dt * self.fb_rate(ratio, area / dt), self.fb_rate(ratio, v)

        if advance(dt_total)[0] < needed:
            return None
        low, high = 0.0, dt_total
        dt = min(dt_total, needed / self.fb_rate(ratio, vpre if preset else self.filter.v))
        for _ in range(60):
            reached, rate = advance(dt)
            error = reached - needed
            if abs(error) < 1e-12:
                break
            if error > 0:
                high = dt
            else:
                low = dt
            guess = dt - error / rate
            dt = guess if low < guess < high else 0.5 * (low + high)
        return dt
