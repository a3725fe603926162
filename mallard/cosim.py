"""Analog side of the logic bench: ring, preset and counter, and the loop model stepped one reference cycle at a time."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from mallard import model

TAP_STEP = 28.6e-3
TAPS = 8
RATIOS = (14, 15, 16)
CODE_STEP = 1.05965
# The trim's own centre: code 8 at D = 79 counts for N = 15 (rtl/trim_table.py).
TRIM_CENTRE = 79 / 15
BAND_WINDOW = 32
KVCO_WINDOW = 64
CONTROL_RANGE = 0.2


def tap_vd(tap):
    return (2 * tap - 7) * TAP_STEP


def ratio_of(nsel):
    return RATIOS[min(nsel, 2)]


# Rules of the calibration

def nearest_band(sums, ratio):
    """Band whose tap 3 plus tap 4 sum lies nearest 32 N, the slower one on a tie."""
    target = BAND_WINDOW * ratio
    distances = [abs(total - target) for total in sums]
    return int(min(range(len(sums)), key=lambda band: (distances[band], band)))


def trim_code(span, ratio):
    """Pump code from D = c7 - c0 and whether it was saturated."""
    if span <= 0:
        return 15, True
    code = 8 - math.floor(math.log(span / ratio / TRIM_CENTRE) / math.log(CODE_STEP) + 0.5)
    return min(max(code, 0), 15), not 0 <= code <= 15


def release_tap(low, high, ratio):
    """round(7 (32 N - c0) / D), half up, for a target inside c0 to c7."""
    offset = BAND_WINDOW * ratio - low
    return math.floor(7 * offset / (high - low) + 0.5)


def bandwidth_error(icp, code, span, ratio):
    """icp x D / N against the trim's centre, in trim steps (span unrounded)."""
    product = icp[code] * span / ratio
    return math.log(product / (icp[8] * TRIM_CENTRE)) / math.log(CODE_STEP)


# Ring

@dataclasses.dataclass
class Ring:
    """Every band as one band's tuning curve g scaled to the band's frequency at vd = 0.

    slope scales the curve about vd = 0 (Kvco cases), scale moves every band at once (process),
    and rail, when set, stops the closed-loop control at that vd (the pump's compliance)."""

    centres: np.ndarray
    tuning_vd: np.ndarray
    tuning: np.ndarray
    slope: float = 1.0
    scale: float = 1.0
    rail: float = math.inf

    def __post_init__(self):
        self.centres = np.asarray(self.centres, dtype=float)
        self.tuning_vd = np.asarray(self.tuning_vd, dtype=float)
        self.tuning = np.asarray(self.tuning, dtype=float)
        self.curve = PchipInterpolator(self.tuning_vd, self.tuning, extrapolate=False)
        self.middle = float(self.curve(0.0))

    def shape(self, vd):
        # beyond the table, the end segment's secant
        vd = np.asarray(vd, dtype=float)
        low, high = self.tuning_vd[0], self.tuning_vd[-1]
        inside = self.curve(np.clip(vd, low, high))
        below = (self.tuning[1] - self.tuning[0]) / (self.tuning_vd[1] - self.tuning_vd[0])
        above = (self.tuning[-1] - self.tuning[-2]) / (self.tuning_vd[-1] - self.tuning_vd[-2])
        value = inside + np.where(vd < low, below * (vd - low), 0.0) + np.where(vd > high, above * (vd - high), 0.0)
        return 1 + self.slope * (value / self.middle - 1)

    def shape_slope(self, vd):
        low, high = self.tuning_vd[0], self.tuning_vd[-1]
        if vd < low:
            raw = (self.tuning[1] - self.tuning[0]) / (self.tuning_vd[1] - self.tuning_vd[0])
        elif vd > high:
            raw = (self.tuning[-1] - self.tuning[-2]) / (self.tuning_vd[-1] - self.tuning_vd[-2])
        else:
            raw = float(self.curve(vd, 1))
        return self.slope * raw / self.middle

    def frequency(self, band, vd):
        return self.scale * self.centres[band] * self.shape(vd)

    def gain(self, band, vd):
        return self.scale * self.centres[band] * self.shape_slope(vd)

    def kvco(self, band):
        """Secant gain over the control range, so that the band spans Kvco x 0.4 V."""
        ends = self.frequency(band, np.array([-CONTROL_RANGE, CONTROL_RANGE]))
        return float(ends[1] - ends[0]) / (2 * CONTROL_RANGE)

    def slope_for(self, band, kvco):
        """The slope that gives band its secant Kvco."""
        ends = self.scale * self.centres[band] * (self.curve([-CONTROL_RANGE, CONTROL_RANGE]) / self.middle - 1)
        return kvco / (float(ends[1] - ends[0]) / (2 * CONTROL_RANGE))


# Counter

def window_count(ring, band, tap, ratio_window, period):
    """Settled clk/2 count of one window at a tap, unrounded."""
    return float(ring.frequency(band, tap_vd(tap))) * ratio_window * period / 2


def expected_calibration(ring, ratio, period):
    """Counts, band, code and tap that the calibration rules give for a settled counter."""
    sums = [math.floor(window_count(ring, band, 3, BAND_WINDOW, period))
            + math.floor(window_count(ring, band, 4, BAND_WINDOW, period)) for band in range(8)]
    band = nearest_band(sums, ratio)
    low = math.floor(window_count(ring, band, 0, KVCO_WINDOW, period))
    high = math.floor(window_count(ring, band, 7, KVCO_WINDOW, period))
    target = BAND_WINDOW * ratio
    result = dict(sums=sums, band=band, low=low, high=high, fail=not low <= target <= high)
    if not result["fail"]:
        result["code"], result["limit"] = trim_code(high - low, ratio)
        result["tap"] = release_tap(low, high, ratio)
    return result


class Preset:
    """Filter held by the preset ladder, and the counter gated by win."""

    def __init__(self, ring, tau):
        self.ring = ring
        self.tau = tau
        self.vd = 0.0
        self.zd = 0.0
        self.count = 0.0

    def cycle(self, period, preset, tap, band, counting, clear):
        start_vd, start_zd = self.vd, self.zd
        if preset:
            target = tap_vd(tap)
            decay = math.exp(-period / self.tau)
            self.vd = target + (start_vd - target) * decay
            self.zd = target + (start_zd - target) * decay
        if clear:
            self.count = 0.0
        elif counting:
            # Simpson over eight steps of the relaxing vd
            times = np.linspace(0.0, period, 9)
            if preset:
                vds = target + (start_vd - target) * np.exp(-times / self.tau)
            else:
                vds = np.full(times.size, start_vd)
            halves = self.ring.frequency(band, vds) / 2
            weights = np.array([1, 4, 2, 4, 2, 4, 2, 4, 1]) * period / 24
            self.count += float(halves @ weights)
        return math.floor(self.count) % 1024


# Closed loop

@dataclasses.dataclass
class CosimParameters(model.LoopParameters):
    """Loop parameters whose ring is a Ring band, read through vd = (swing - V0) / G."""

    ring_model: Ring = None
    band: int = 4

    def control(self, swing):
        return (swing - self.v0) / self.gain

    def ring(self, swing):
        vd = self.control(swing)
        if abs(vd) > self.ring_model.rail:
            vd = math.copysign(self.ring_model.rail, vd)
        return float(self.ring_model.frequency(self.band, vd))

    def ring_slope(self, swing):
        vd = self.control(swing)
        if abs(vd) > self.ring_model.rail:
            return 0.0
        return self.ring_model.gain(self.band, vd) / self.gain


def loop_parameters(figures, ring, band, ratio, code):
    swings = figures["v0"] + figures["gain"] * ring.tuning_vd
    return CosimParameters(
        f_ref=figures["f_ref"], ratio=ratio, reset_delay=figures["reset_delay"], icp=figures["icp"], icp_code=code,
        mismatch=figures["mismatch"], r=figures["r"], c1=figures["c1"], c2=figures["c2"],
        preset_tau=figures["preset_tau"], gain=figures["gain"], regulator_pole=figures["regulator_pole"],
        v0=figures["v0"], v0_tau=0.0, swings=swings, frequencies=ring.frequency(band, ring.tuning_vd),
        divider_delay=figures["divider_delay"], ring_model=ring, band=band)


class LoopStepper:
    """model.simulate's detector, pump, filter and divider, advanced one reference edge at a time.

    The run starts at the release with the detector idle, the divider just out of reset and the
    regulator settled on the preset's vd. Band, pump code and ratio may change between edges."""

    def __init__(self, params, time, vd, zd):
        self.params = params
        self.plant = model.Plant(params)
        self.state = self.plant.start(vd, zd, params.v0)
        self.time = time
        self.phase = 0.0
        self.up = self.down = False
        self.reset_end = math.inf
        self.pending = []

    @property
    def current(self):
        return self.up * self.params.up_current - self.down * self.params.down_current

    @property
    def vd(self):
        return float(self.plant.vd(self.state, self.current))

    @property
    def zd(self):
        return float(self.state[0])

    def frequency(self):
        return self.params.ring(float(self.plant.swing(self.state, self.current)))

    def advance(self, reference):
        """Run to the reference edge at time reference, taking it. Returns the fb edges made on the way."""
        plant, params = self.plant, self.params
        made = []
        while True:
            stop = min(reference, self.reset_end, self.pending[0] if self.pending else math.inf)
            current = self.current
            generator = plant.generator(self.state, current)
            later, counted = plant.flow(generator, self.state, self.phase, stop - self.time)

            # divider count reached
            if counted >= params.ratio:
                state, phase = self.state, self.phase
                span = brentq(lambda tau: plant.flow(generator, state, phase, tau)[1] - params.ratio,
                              0.0, stop - self.time, xtol=model.EDGE_TOLERANCE)
                self.state, reached = plant.flow(generator, state, phase, span)
                self.time += span
                self.phase = reached - params.ratio
                edge = self.time + params.divider_delay
                self.pending.append(edge)
                made.append(edge)
                continue

            self.state, self.phase, self.time = later, counted, stop

            if stop == self.reset_end:
                self.up = self.down = False
                self.reset_end = math.inf
                continue

            # An edge during the reset is lost, as the detector's flops are held cleared.
            taken = False
            if self.pending and stop == self.pending[0]:
                self.pending.pop(0)
                self.down = self.down or self.reset_end == math.inf
            else:
                self.up = self.up or self.reset_end == math.inf
                taken = True
            if self.up and self.down and self.reset_end == math.inf:
                self.reset_end = self.time + params.reset_delay
            if taken:
                return made


def phase_errors(references, edges):
    """Each reference edge against its nearest fb edge, fb less ref."""
    references = np.asarray(references, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        return np.full(references.size, math.inf)
    right = np.searchsorted(edges, references).clip(0, edges.size - 1)
    left = (right - 1).clip(0)
    nearest = np.where(np.abs(edges[left] - references) <= np.abs(edges[right] - references), left, right)
    return edges[nearest] - references


# Case figures

def load_figures(path):
    data = json.loads(Path(path).read_text())
    ring = data["ring"]
    return dict(
        f_ref=data["reference"]["frequency_mhz"] * 1e6,
        centres=np.array(ring["centre_ghz"]) * 1e9,
        tuning_vd=np.array(ring["tuning"]["vd"]),
        tuning=np.array(ring["tuning"]["ghz"]) * 1e9,
        gain=data["regulator"]["gain"],
        v0=data["regulator"]["v0"],
        regulator_pole=data["regulator"]["pole_mhz"] * 1e6,
        icp=np.array(data["pump"]["icp_ua"]) * 1e-6,
        mismatch=data["pump"]["mismatch"],
        r=data["filter"]["r_ohm"],
        c1=data["filter"]["c1_pf"] * 1e-12,
        c2=data["filter"]["c2_pf"] * 1e-12,
        preset_tau=data["filter"]["preset_tau_ns"] * 1e-9,
        reset_delay=data["detector"]["reset_delay_ps"] * 1e-12,
        divider_delay=data["divider"]["delay_ps"] * 1e-12,
    )


def make_ring(figures, **changes):
    return Ring(figures["centres"], figures["tuning_vd"], figures["tuning"], **changes)
