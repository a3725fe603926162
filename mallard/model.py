"""Loop model of mallard-ring at one corner: its linear gain and an edge-by-edge run of the sampled loop."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm
from scipy.optimize import brentq

CODES = 16
SETTLED_LIMIT = 10e-12
SETTLED_HOLD = 32
# Edge times are solved to well under a femtosecond, since a locked run must hold its phase error
# near zero over hundreds of cycles.
EDGE_TOLERANCE = 1e-19


@dataclass
class LoopParameters:
    """The loop at one corner, every figure measured by the block benches there.

    icp holds the pump current of one side for each trim code, and mismatch is (up - dn) / icp.
    The ring's frequency is tabled against VP-VN for the band in use."""

    f_ref: float
    ratio: int
    reset_delay: float
    icp: np.ndarray
    icp_code: int
    mismatch: float
    r: float
    c1: float
    c2: float
    preset_tau: float
    gain: float
    regulator_pole: float
    v0: float
    v0_tau: float
    swings: np.ndarray
    frequencies: np.ndarray
    divider_delay: float
    curve: PchipInterpolator = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        self.icp = np.asarray(self.icp, dtype=float)
        if self.icp.shape != (CODES,):
            raise ValueError(f"icp needs one current for each of the {CODES} trim codes")
        if not 0 <= self.icp_code < CODES:
            raise ValueError(f"icp code {self.icp_code} is outside 0 to {CODES - 1}")
        if self.r <= 0 or self.c1 <= 0 or self.c2 < 0:
            raise ValueError("the filter needs R and C1 above 0 and C2 of at least 0")
        if self.regulator_pole <= 0:
            raise ValueError("the regulator pole must be above 0 (math.inf for none)")
        order = np.argsort(self.swings)
        self.swings = np.asarray(self.swings, dtype=float)[order]
        self.frequencies = np.asarray(self.frequencies, dtype=float)[order]
        if self.swings.size < 2 or np.any(np.diff(self.swings) <= 0) or np.any(np.diff(self.frequencies) <= 0):
            raise ValueError("the ring's table needs two points or more, its frequency rising with VP-VN")
        self.curve = PchipInterpolator(self.swings, self.frequencies, extrapolate=False)

    @classmethod
    def from_lock(cls, lock, **measured):
        """Parameters whose ring table and divider delay come from a vco fit (a vco.Lock)."""
        return cls(swings=np.asarray(lock.swings), frequencies=np.asarray(lock.frequencies),
                   divider_delay=lock.divider_delay, **measured)

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def pump(self):
        return float(self.icp[self.icp_code])

    @property
    def up_current(self):
        return self.pump * (1 + 0.5 * self.mismatch)

    @property
    def down_current(self):
        return self.pump * (1 - 0.5 * self.mismatch)

    def ring_slope(self, swing):
        # Outside its table the ring goes on along the end segment's secant.
        if swing < self.swings[0]:
            return float((self.frequencies[1] - self.frequencies[0]) / (self.swings[1] - self.swings[0]))
        if swing > self.swings[-1]:
            return float((self.frequencies[-1] - self.frequencies[-2]) / (self.swings[-1] - self.swings[-2]))
        return float(self.curve(swing, 1))

    def ring(self, swing):
        edge = min(max(swing, self.swings[0]), self.swings[-1])
        return float(self.curve(edge)) + self.ring_slope(swing) * (swing - edge)

    @property
    def lock_swing(self):
        target = self.ratio * self.f_ref
        span = self.swings[-1] - self.swings[0]
        low, high = self.swings[0] - span, self.swings[-1] + span
        if not self.ring(low) < target < self.ring(high):
            raise ValueError(f"the ring's table does not reach {target / 1e9:.4f} GHz")
        return brentq(lambda swing: self.ring(swing) - target, low, high, xtol=1e-15)

    @property
    def lock_vd(self):
        return (self.lock_swing - self.v0) / self.gain

    @property
    def kvco(self):
        return self.gain * self.ring_slope(self.lock_swing)


def static_phase_error(params):
    """fb less ref in a locked loop, from the pump's charge balance over one reference cycle.

    The leading side's current flows for the phase error and the reset delay, the other for the
    reset delay alone, and their charges must cancel."""
    up, down = params.up_current, params.down_current
    return params.reset_delay * (down - up) / min(up, down)


# Linear loop

def impedance(params, s):
    # one side: R and C1 in series, C2 across them
    series = params.r + 1 / (s * params.c1)
    side = series / (1 + s * params.c2 * series)

    # vd = vcp - vcn, and each side carries the pump current with its own sign
    return 2 * side


def open_loop(params, s):
    # Pump current per cycle of phase error. Only the leading side's pulse widens with the error,
    # and in lock that is the weaker side.
    detector = min(params.up_current, params.down_current)

    # regulator and ring about the lock point
    regulator = params.gain / (1 + s / (2 * math.pi * params.regulator_pole))
    ring = params.ring_slope(params.lock_swing)

    # sampling and divider delays
    delay = np.exp(-s * (0.5 * params.period + params.divider_delay))

    return detector * impedance(params, s) * regulator * ring / (params.ratio * s) * delay


def closed_loop(params, s):
    gain = open_loop(params, s)
    return gain / (1 + gain)


def first_crossing(function, low, high, points=600):
    grid = np.geomspace(low, high, points)
    values = np.array([function(frequency) for frequency in grid])
    below = np.nonzero(values <= 0)[0]
    if values[0] <= 0 or below.size == 0:
        raise ValueError(f"no crossing between {low:.3g} and {high:.3g} Hz")
    index = below[0]
    return brentq(function, grid[index - 1], grid[index], xtol=1e-9, rtol=1e-12)


def crossover(params):
    """Frequency in Hz at which the open-loop gain falls through 1."""
    return first_crossing(lambda frequency: math.log(abs(open_loop(params, 2j * math.pi * frequency))),
                          1e-6 * params.f_ref, 0.5 * params.f_ref)


def phase_margin(params):
    """Phase margin in degrees at the crossover.

    The two integrators take exactly 180 degrees, so the margin is the phase of L s^2, unwrapped
    from low frequency because the delay alone can pass 180 degrees."""
    top = crossover(params)
    grid = 2j * math.pi * np.geomspace(1e-4 * top, top, 400)
    phase = np.unwrap(np.angle(open_loop(params, grid) * grid ** 2))
    return math.degrees(phase[-1])


def bandwidth(params):
    """Closed-loop -3 dB bandwidth of the phase transfer in Hz, past any peaking."""
    return first_crossing(lambda frequency: abs(closed_loop(params, 2j * math.pi * frequency)) - math.sqrt(0.5),
                          1e-6 * params.f_ref, 0.5 * params.f_ref)


# Edge-by-edge model

class Plant:
    """Filter, regulator and V0 as x' = A x + b i + e, with vd and VP-VN read out as c x + d i + k.

    i is the pump current on the vcp side. A node without a capacitor or a pole follows at once,
    so it is a readout and not a state."""

    def __init__(self, params):
        self.params = params
        names = ["zd"]
        if params.c2 > 0:
            names.append("vd")
        if math.isfinite(params.regulator_pole):
            names.append("swing")
        names.append("v0")
        self.names = names
        size = self.size = len(names)

        def unit(index):
            row = np.zeros(size + 2)
            row[index] = 1.0
            return row

        state = {name: unit(index) for index, name in enumerate(names)}
        current, one = unit(size), unit(size + 1)

        # control and C1 nodes, differential
        zd = state["zd"]
        vd = state["vd"] if params.c2 > 0 else zd + 2 * params.r * current
        through = (vd - zd) / params.r
        rates = {"zd": through / params.c1}
        if params.c2 > 0:
            rates["vd"] = (2 * current - through) / params.c2

        # regulator, VP-VN = V0 + G vd through one pole
        v0 = state["v0"]
        held = v0 + params.gain * vd
        if "swing" in state:
            swing = state["swing"]
            rates["swing"] = 2 * math.pi * params.regulator_pole * (held - swing)
        else:
            swing = held

        # V0 settling towards its final value
        rates["v0"] = (params.v0 * one - v0) / params.v0_tau if params.v0_tau > 0 else 0 * one

        table = np.array([rates[name] for name in names])
        self.matrix, self.drive, self.bias = table[:, :size], table[:, size], table[:, size + 1]
        self.vd_row, self.swing_row = vd, swing

    def start(self, vd, zd, v0):
        """State with the filter at vd (C1 at zd), V0 at v0 and the regulator settled on them."""
        values = {"zd": zd, "vd": vd, "v0": v0, "swing": v0 + self.params.gain * vd}
        return np.array([values[name] for name in self.names])

    def read(self, row, state, current):
        return row[:self.size] @ state + row[self.size] * current + row[self.size + 1]

    def vd(self, state, current):
        return self.read(self.vd_row, state, current)

    def swing(self, state, current):
        return self.read(self.swing_row, state, current)

    def generator(self, state, current):
        """Augmented matrix over (x, ring phase in cycles, 1) for a constant pump current.

        The ring's frequency is linearised about the swing at the interval's start,
        f = f0 + f' (swing - swing0), so its phase grows exactly with the state."""
        size = self.size
        swing = self.swing(state, current)
        frequency, slope = self.params.ring(swing), self.params.ring_slope(swing)
        matrix = np.zeros((size + 2, size + 2))
        matrix[:size, :size] = self.matrix
        matrix[:size, -1] = self.drive * current + self.bias
        matrix[size, :size] = slope * self.swing_row[:size]
        matrix[size, -1] = frequency + slope * (self.swing_row[size] * current + self.swing_row[size + 1] - swing)
        return matrix

    def flow(self, generator, state, phase, span):
        later = expm(generator * span) @ np.concatenate([state, [phase, 1.0]])
        return later[:self.size], later[self.size]


@dataclass
class Trace:
    """One row a reference cycle: edge times, fb less ref, and vd and the ring frequency just ahead of ref."""

    ref: np.ndarray
    fb: np.ndarray
    error: np.ndarray
    vd: np.ndarray
    frequency: np.ndarray


def simulate(params, references, vd, phase_error, zd=None, v0=None):
    """The loop from a released filter through the given reference edges.

    The run starts at time 0 with the pump off, the filter at vd (C1 at zd), V0 at v0 and the
    regulator settled. The divider starts where its first fb edge would come phase_error after
    the first reference edge if the pump stayed off."""
    plant = Plant(params)
    references = np.asarray(references, dtype=float)
    state = plant.start(vd, vd if zd is None else zd, params.v0 if v0 is None else v0)
    ratio = params.ratio

    # divider count at the start
    count_end = references[0] + phase_error - params.divider_delay
    if count_end <= 0:
        raise ValueError("the first fb edge would come before the start of the run")
    _, counted = plant.flow(plant.generator(state, 0.0), state, 0.0, count_end)
    phase = ratio - counted

    # detector and divider
    time = 0.0
    up = down = False
    reset_end = math.inf
    pending = []
    feedback, vds, frequencies = [], [], []
    following = 0
    horizon = references[-1] + 0.5 * params.period

    while True:
        current = up * params.up_current - down * params.down_current
        next_reference = references[following] if following < references.size else math.inf
        stop = min(next_reference, reset_end, pending[0] if pending else math.inf, horizon)
        generator = plant.generator(state, current)
        later, counted = plant.flow(generator, state, phase, stop - time)

        # divider count reached within the interval
        if counted >= ratio:
            span = brentq(lambda tau: plant.flow(generator, state, phase, tau)[1] - ratio, 0.0, stop - time,
                          xtol=EDGE_TOLERANCE)
            state, reached = plant.flow(generator, state, phase, span)
            time += span
            phase = reached - ratio
            pending.append(time + params.divider_delay)
            continue

        state, phase, time = later, counted, stop
        if stop == horizon:
            break

        # pump off at the end of the reset
        if stop == reset_end:
            up = down = False
            reset_end = math.inf
            continue

        # an edge during the reset is lost, as the detector's flops are held cleared
        if pending and stop == pending[0]:
            pending.pop(0)
            feedback.append(time)
            down = down or reset_end == math.inf
        else:
            vds.append(plant.vd(state, current))
            frequencies.append(params.ring(plant.swing(state, current)))
            following += 1
            up = up or reset_end == math.inf
        if up and down and reset_end == math.inf:
            reset_end = time + params.reset_delay

    # each reference edge against its nearest fb edge
    feedback = np.array(feedback)
    if feedback.size == 0:
        raise ValueError("the divider gave no fb edge in the run")
    right = np.searchsorted(feedback, references).clip(0, feedback.size - 1)
    left = (right - 1).clip(0)
    nearest = np.where(np.abs(feedback[left] - references) <= np.abs(feedback[right] - references), left, right)
    return Trace(references, feedback[nearest], feedback[nearest] - references, np.array(vds), np.array(frequencies))


def reference_edges(params, cycles, frequency_step=0.0):
    """Reference edges from one period after time 0, at f_ref (1 + frequency_step)."""
    period = params.period / (1 + frequency_step)
    return params.period + np.arange(cycles) * period


def step_response(params, phase_step, cycles, offset=0.0):
    """Trace from lock after a reference phase step in seconds, positive for a reference that leads.

    The step is taken at the first reference edge, so the phase error there is the static one plus
    phase_step, with fb late for a positive step. offset starts the control that far from its lock
    value, for a run that does not start exactly in lock."""
    return simulate(params, reference_edges(params, cycles), params.lock_vd + offset,
                    static_phase_error(params) + phase_step)


def frequency_step(params, relative_step, cycles):
    """Trace from lock after the reference steps to f_ref (1 + relative_step) at its first edge."""
    references = reference_edges(params, cycles, frequency_step=relative_step)
    return simulate(params, references, params.lock_vd, static_phase_error(params))


def settling_time(trace, limit=SETTLED_LIMIT, hold=SETTLED_HOLD):
    """Time of the first reference edge after which every phase error is under limit, or math.inf
    when fewer than hold cycles of the trace end under it."""
    outside = np.nonzero(np.abs(trace.error) >= limit)[0]
    first = outside[-1] + 1 if outside.size else 0
    if trace.ref.size - first < hold:
        return math.inf
    return float(trace.ref[first])


def release(params, start_vd, phase_error, cycles, v0=None, preset_from=None, preset_time=0.0):
    """Trace after the preset lets go of the filter at start_vd, from time 0.

    With preset_from, the preset has pulled both nodes of each side from that vd for preset_time,
    so they are left exp(-preset_time / preset_tau) of the way short of start_vd."""
    start = start_vd
    if preset_from is not None:
        start = start_vd + (preset_from - start_vd) * math.exp(-preset_time / params.preset_tau)
    return simulate(params, reference_edges(params, cycles), start, phase_error, v0=v0)


def settle(params, start_vd, phase_error, cycles=400, v0=None, preset_from=None, preset_time=0.0,
           limit=SETTLED_LIMIT, hold=SETTLED_HOLD):
    """Seconds from the preset's release to a phase error under limit that stays there, or math.inf."""
    trace = release(params, start_vd, phase_error, cycles, v0, preset_from, preset_time)
    return settling_time(trace, limit, hold)
