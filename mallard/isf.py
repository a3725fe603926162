"""Impulse sensitivity and device noise of the ring, and its free-running phase noise, at one corner.

Kicks of 0.5 fC gave the same rms ISF as the 1 fC kicks within 0.3% on every node, and the same h
at each phase within 5% of its peak (runs isf-tt4 and isf-lin-tt at tt, schematic).
"""

import dataclasses
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mallard import spice, vco
from mallard.decks import REFERENCE_HZ
from mallard.loop import Setup
from mallard.measure import MeasureError, crossings

NODES = ("ph1", "ph2", "ph3")
# stage that drives each node, by its input
INPUTS = {"ph1": "ph3", "ph2": "ph1", "ph3": "ph2"}

# Kicks
KICKS = 24
CHARGE = 1e-15
KICK_WIDTH = 2e-12
# Kicks are 3 cycles and 1/KICKS of a cycle apart, so their phases step through one cycle. A kick
# is read from the crossings 1.4 cycles after it, by when the swing has recovered.
SPACING = 3
RECOVERY = 1.4
# A kick whose crossings disagree by more than this share of a period did not recover in time.
SPREAD_LIMIT = 0.02
# free-running stretches before the first kick and after the last, in cycles
CLEAN = 4
STEP = "2p"
# The rails ring at about 500 MHz for some 30 ns after the ring starts, which moves the period by
# up to 2 ps a cycle. Every kick run therefore restarts from the state at the end of one long run.
# The restart solves an operating point with every node held at that state, not uic, because
# the models' internal nodes can't be given an .ic and uic leaves them at 0, which threw the
# rails 60 mV off (run isf-tt2).
LEAD = 30e-9
LEAD_STEP = "3p"
LEAD_TAIL = 0.6e-9
RESTART = 0.5e-9
# The kit can abort on a long step just after a sharp edge, so every kick gets breakpoints at
# 0.5 ps from just before it until well after it.
PACE_STEP = 0.5e-12
PACE_BEFORE = 4e-12
PACE_AFTER = 12e-12

# .noise
POINTS = 16
WHITE_HZ = 1e9
FLICKER_HZ = 1e6
NOISE_SWEEP = "dec 1 1e5 1e9"
STAGE_DEVICES = ("np", "nn")
NODE_DEVICES = ("nln", "nlp") + tuple(f"{kind}{bit}" for kind in ("ncn", "ncp", "ns", "nt") for bit in range(3))
NMOS = {"nn", "nln", "ncn0", "ncn1", "ncn2", "ns0", "ns1", "ns2"}

# Phase noise
GRID = 720
JITTER_LOW = 1e6
JITTER_HIGH = 156e6
# The three nodes' kick runs go on side by side, since the kicks lie on the model bench's longest chain.
WORKERS = len(NODES)


@dataclass
class Isf:
    """h(x) of one node: phase shift of the ring per coulomb injected, at phase x of the node's cycle."""

    phases: np.ndarray
    h: np.ndarray

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.h ** 2)))


@dataclass
class RingNoise:
    """ISF and device noise of each ring node, at the ring's frequency at the lock point.

    white[node] and flicker[node][device] are one-sided current PSDs into the node (A^2/Hz) at the
    bias points bias_phases[node]; flicker is taken at FLICKER_HZ and falls as 1/f."""

    frequency: float
    isf: dict
    bias_phases: dict
    white: dict
    flicker: dict
    notes: list = field(default_factory=list)

    def flicker_terms(self):
        """Flicker term of S_phi f^3 (2 pi)^2 from each (node, device), each device an independent source."""
        grid = 2 * math.pi * (np.arange(GRID) + 0.5) / GRID
        terms = {}
        for node in NODES:
            h = periodic(grid, self.isf[node].phases, self.isf[node].h)
            for device, psd in self.flicker[node].items():
                amplitude = np.sqrt(periodic(grid, self.bias_phases[node], psd))
                terms[node, device] = float(np.mean(h * amplitude) ** 2 * FLICKER_HZ)
        return terms

    def coefficients(self):
        """Thermal and flicker terms of S_phi (2 pi f)^2, the flicker one at 1 Hz.

        After Hajimiri and Lee (A general theory of phase noise in electrical oscillators, IEEE
        JSSC, 1998): white noise enters through the rms of h sqrt(S), flicker through its mean."""
        grid = 2 * math.pi * (np.arange(GRID) + 0.5) / GRID
        thermal = 0.0
        for node in NODES:
            h = periodic(grid, self.isf[node].phases, self.isf[node].h)
            thermal += float(np.mean(h ** 2 * periodic(grid, self.bias_phases[node], self.white[node])))
        return thermal, sum(self.flicker_terms().values())

    def phase_noise(self, offsets):
        """One-sided S_phi(f) in rad^2/Hz of the free-running ring from its own devices."""
        offsets = np.asarray(offsets, dtype=float)
        if offsets.size == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
            raise ValueError("offsets must be finite and above 0")
        thermal, flicker = self.coefficients()
        walk = (2 * math.pi * offsets) ** 2
        return {"thermal": thermal / walk, "flicker": flicker / offsets / walk}

    def corner(self):
        """Offset where the flicker term of the phase noise meets the thermal one."""
        thermal, flicker = self.coefficients()
        return flicker / thermal

    def lines(self):
        rows = [f"ring at {self.frequency / 1e9:.4f} GHz"]
        for node in NODES:
            white = np.mean(self.white[node])
            flicker = sum(np.mean(psd) for psd in self.flicker[node].values())
            rows.append(f"{node}: rms ISF {self.isf[node].rms * 1e-15:.4f} rad/fC, white current noise "
                        f"{math.sqrt(white) * 1e12:.2f} pA/rtHz over the cycle, its flicker corner "
                        f"{flicker * FLICKER_HZ / white / 1e6:.1f} MHz")
        terms = self.flicker_terms()
        nmos = sum(value for (_, device), value in terms.items() if device in NMOS)
        share = nmos / sum(terms.values()) if terms else math.nan
        rows.append(f"1/f^3 corner of the phase noise {self.corner() / 1e6:.3f} MHz, "
                    f"{100 * share:.0f}% of its flicker from NMOS devices")
        return rows + self.notes


def periodic(grid, phases, values):
    return np.interp(grid, phases, values, period=2 * math.pi)


def rms_jitter(ring, low=JITTER_LOW, high=JITTER_HIGH):
    """Integrated jitter in seconds of the free-running ring from low to high offset."""
    thermal, flicker = ring.coefficients()
    # Both terms integrate in closed form: thermal / (2 pi)^2 / f^2 and flicker / (2 pi)^2 / f^3.
    scale = (2 * math.pi) ** 2
    variance = thermal / scale * (1 / low - 1 / high) + flicker / scale * 0.5 * (1 / low ** 2 - 1 / high ** 2)
    return math.sqrt(variance) / (2 * math.pi * ring.frequency)


# Phase shift of a kick

def level(wave):
    return 0.5 * (float(np.max(wave)) + float(np.min(wave)))


def kick_shift(time, wave, threshold, kick, period, before, after):
    """Time shift of the crossings in (kick + after[0], kick + after[1]) against the crossings in
    (kick - before, kick - KICK_WIDTH / 2), extrapolated at period. Negative means earlier."""
    residuals = []
    for edge in ("rise", "fall"):
        found = crossings(time, wave, threshold, edge)
        early = found[(found > kick - before) & (found < kick - 0.5 * KICK_WIDTH)]
        late = found[(found > kick + after[0]) & (found < kick + after[1])]
        if early.size == 0 or late.size == 0:
            continue
        cycles = np.round((late - early[-1]) / period)
        residuals.extend(late - early[-1] - cycles * period)
    if len(residuals) < 2:
        raise MeasureError(f"the kick at {kick:.4e} s has fewer than two crossings to read")
    residuals = np.array(residuals)
    return float(np.mean(residuals)), float(np.ptp(residuals))


def kick_phase(time, wave, threshold, kick, period):
    """Phase of the kick in the node's own cycle, 0 at its rising crossing."""
    rises = crossings(time, wave, threshold, "rise")
    rises = rises[rises < kick]
    if rises.size == 0:
        raise MeasureError(f"no rising crossing before the kick at {kick:.4e} s")
    return 2 * math.pi * (((kick - rises[-1]) / period) % 1.0)


def clean_period(time, wave, threshold, start, stop):
    """Period and first rising crossing in a stretch without kicks, from at least three rising crossings."""
    rises = crossings(time, wave, threshold, "rise")
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising crossings from {start:.4e} to {stop:.4e} s")
    slope, _ = np.polyfit(np.arange(rises.size), rises, 1)
    return float(slope), float(rises[0])


# Kick run

def schedule(start, period, count=KICKS):
    return start + period * (np.arange(count) * (SPACING + 1.0 / count))


def signs(count=KICKS):
    # Kicks alternate in sign, so the ring's phase does not drift against the schedule. With one
    # sign, 2 fC kicks pulled the ring until every kick landed near the same edge (run isf-tt1).
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def kick_source(node, kicks, charges):
    """Kicks into node, half of each charge from either rail."""
    points = ["0 0"]
    for kick, charge in zip(kicks, charges):
        points += [f"{kick - 0.5 * KICK_WIDTH:.6e} 0", f"{kick:.6e} {charge / KICK_WIDTH:.6e}",
                   f"{kick + 0.5 * KICK_WIDTH:.6e} 0"]
    shape = " ".join(points)
    # A kick from ground leaves its charge on the rails' 2 pF, and 1 fC there moved the period by
    # 0.3 ps for several cycles (run isf-tt3). The .noise runs hold the rails, so the kicks leave
    # VP-VN alone as well.
    return f"ikickp vpload {node} pwl({shape})\nikickn vn {node} pwl({shape})"


def pacing(kicks):
    """One source whose only use is breakpoints around every kick."""
    steps = round((PACE_BEFORE + PACE_AFTER) / PACE_STEP)
    times = [kick - PACE_BEFORE + index * PACE_STEP for kick in kicks for index in range(steps + 1)]
    return "vpace pace 0 pwl(0 0 " + " ".join(f"{time:.6e} 0" for time in times) + ")"


def initial(state):
    return ".ic " + " ".join(f"{name}={value:.6g}" for name, value in state.items())


def tran_lines(step, stop, start=0.0, uic=""):
    return [".options method=trap", ".option abstol=1e-10", f".tran {step} {stop:.4e} {start:.4e} {step} {uic}",
            ".control", "set wr_singlescale", "set wr_vecnames"]


def lead_run(setup, lock, state, folder):
    """Node voltages of the running ring once its rails have settled, and its period there."""
    start = LEAD - LEAD_TAIL
    lines = tran_lines(LEAD_STEP, LEAD, start, "uic") + ["set filetype=ascii", "run", "write isf_lead.raw",
                                                        "wrdata isf_lead.txt v(ph1)", ".endc"]
    body = vco.deck(vco.band_sources(lock.band), f"{lock.vd:.6f}", vco.BUFFER, initial(state), "\n".join(lines))
    log = spice.run(body, folder, "isf_lead", setup.header, setup.netlist)
    setup.note(f"run isf_lead: {LEAD * 1e9:.1f} ns simulated in {log.cpu:.0f} s of ngspice CPU")
    data = spice.table(Path(folder) / "isf_lead.txt", ["time", "v(ph1)"])
    try:
        rises = crossings(data["time"], data["v(ph1)"], level(data["v(ph1)"]), "rise")
    except MeasureError as error:
        raise spice.SimulationError(f"the end of the lead-in can't be read: {error}") from None
    if rises.size < 2:
        raise spice.SimulationError(f"the ring crossed mid-swing {rises.size} times at the end of its lead-in")
    return spice.first_point(Path(folder) / "isf_lead.raw"), float(np.mean(np.diff(rises)))


def kick_run(setup, lock, state, node, folder, period, charge):
    """One transient of the running ring with KICKS kicks into node; returns its waveforms and kick times."""
    kicks = schedule(RESTART + CLEAN * period, period)
    stop = kicks[-1] + (SPACING + CLEAN + 1) * period
    conditions = "\n".join([initial(state), kick_source(node, kicks, charge * signs()), pacing(kicks)])
    name = f"isf_{node}"
    lines = tran_lines(STEP, stop) + ["run", f"wrdata {name}.txt v(ph1) v(ph2) v(ph3) v(vpload) v(vn)", ".endc"]
    body = vco.deck(vco.band_sources(lock.band), f"{lock.vd:.6f}", vco.BUFFER, conditions, "\n".join(lines))
    log = spice.run(body, folder, name, setup.header, setup.netlist)
    setup.note(f"run {name}: {stop * 1e9:.1f} ns simulated in {log.cpu:.0f} s of ngspice CPU")
    columns = ["time", "v(ph1)", "v(ph2)", "v(ph3)", "v(vpload)", "v(vn)"]
    return spice.table(Path(folder) / f"{name}.txt", columns), kicks


def read_isf(data, node, kicks, period, charges):
    """h at each kick, and the bias points of the free-running cycle before the first kick."""
    time, wave = data["time"], data[f"v({node})"]
    first = kicks[0] - CLEAN * period - 0.5 * period
    last = kicks[-1] + (SPACING + 0.5) * period
    threshold = level(wave[(time > first) & (time < kicks[0] - KICK_WIDTH)])
    early, rise = clean_period(time, wave, threshold, first, kicks[0] - KICK_WIDTH)
    late, _ = clean_period(time, wave, threshold, last, time[-1])

    # period at each kick, between the free-running stretches
    middle, end = 0.5 * (first + kicks[0]), 0.5 * (last + time[-1])
    phases, h, spread = [], [], 0.0
    for kick, charge in zip(kicks, charges):
        local = early + (late - early) * (kick - middle) / (end - middle)
        shift, width = kick_shift(time, wave, threshold, kick, local, (SPACING - RECOVERY) * local,
                                  (RECOVERY * local, SPACING * local - 0.5 * KICK_WIDTH))
        if width > SPREAD_LIMIT * local:
            raise MeasureError(f"the crossings after the kick at {kick:.4e} s disagree by {width * 1e12:.2f} ps")
        phases.append(kick_phase(time, wave, threshold, kick, local))
        h.append(-2 * math.pi * shift / local / charge)
        spread = max(spread, width)
    order = np.argsort(phases)

    bias_times = rise + early * np.arange(POINTS) / POINTS
    bias = {key: np.interp(bias_times, time, data[f"v({key})"]) for key in ("ph1", "ph2", "ph3", "vpload", "vn")}
    return Isf(np.array(phases)[order], np.array(h)[order]), early, late, spread, bias


# .noise of one stage

NOISE = """
vsupply vdd 0 {{vdd}}
vin in 0 dc 0 ac 1
vrailp vp 0 dc 0
vrailn vn 0 dc 0
{switches}
xstage in out vdd 0 vp vn mr_ring_stage
xnode out vdd 0 vp vn s0 s1 s2 t0 t1 t2 mr_ring_node
vhold out 0 dc 0
hsense sense 0 vhold 1
.options sparse
.control
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
"""


def switch_sources(band):
    """Band switch gates as the ring's own drivers set them: a band bit at 1 opens its switches."""
    lines = []
    for bit in range(3):
        on = not band >> bit & 1
        lines.append(f"vs{bit} s{bit} 0 {{{int(on)}*vdd}}")
        lines.append(f"vt{bit} t{bit} 0 {{{int(not on)}*vdd}}")
    return "\n".join(lines)


def device_vectors():
    names = [f"onoise_n.xstage.{device}" for device in STAGE_DEVICES]
    names += [f"onoise_n.xnode.{device}" for device in NODE_DEVICES]
    return names


def noise_deck(band, points):
    """One deck with a .noise run at each (input, output, vp, vn) point, each written to its own file."""
    vectors = device_vectors()
    columns = " ".join(["onoise_spectrum"] + vectors + [f"{name}_1overf" for name in vectors])
    sweeps = []
    for index, (vin, vout, vp, vn) in enumerate(points):
        sweeps += [f"alter vin dc={vin:.6f}", f"alter vhold dc={vout:.6f}", f"alter vrailp dc={vp:.6f}",
                   f"alter vrailn dc={vn:.6f}", f"noise v(sense) vin {NOISE_SWEEP} 1",
                   f"setplot noise{2 * index + 1}", f"wrdata noise{index}.txt {columns}"]
    return NOISE.format(switches=switch_sources(band), sweeps="\n".join(sweeps))


def split_noise(table):
    """White PSD at WHITE_HZ less every flicker part, and each device's flicker PSD at FLICKER_HZ."""
    frequency = table["frequency"]
    found = {}
    for target in (WHITE_HZ, FLICKER_HZ):
        match = np.nonzero(np.isclose(frequency, target, rtol=1e-6))[0]
        if match.size != 1:
            raise spice.SimulationError(f"the noise sweep holds no point at {target:.0e} Hz")
        found[target] = int(match[0])
    flicker = {}
    white_flicker = 0.0
    for name in device_vectors():
        device = name.rsplit(".", 1)[1]
        flicker[device] = table[f"{name}_1overf"][found[FLICKER_HZ]] ** 2
        white_flicker += table[f"{name}_1overf"][found[WHITE_HZ]] ** 2
    white = table["onoise_spectrum"][found[WHITE_HZ]] ** 2 - white_flicker
    if not np.isfinite(white) or white <= 0 or any(not np.isfinite(value) or value < 0 for value in flicker.values()):
        raise spice.SimulationError("the noise run gave no positive white noise or a garbled flicker part")
    return white, flicker


def noise_run(setup, band, bias, folder):
    """White and per-device flicker current PSD into each node at its bias points."""
    points = []
    for node in NODES:
        values = bias[node]
        points += list(zip(values[INPUTS[node]], values[node], values["vpload"], values["vn"]))
    log = spice.run(noise_deck(band, points), folder, "isf_noise", setup.header, setup.netlist)
    setup.note(f"run isf_noise: {len(points)} .noise points in {log.cpu:.1f} s of ngspice CPU")
    vectors = device_vectors()
    columns = ["frequency", "onoise_spectrum"] + vectors + [f"{name}_1overf" for name in vectors]
    white, flicker = {}, {}
    for position, node in enumerate(NODES):
        rows = [split_noise(spice.table(Path(folder) / f"noise{position * POINTS + index}.txt", columns))
                for index in range(POINTS)]
        white[node] = np.array([row[0] for row in rows])
        flicker[node] = {device: np.array([row[1][device] for row in rows]) for device in rows[0][1]}
    return white, flicker


def measure(setup, lock, folder, charge=CHARGE):
    """ISF and device noise of every ring node at the lock's band and control."""
    folder = Path(folder)
    local = dataclasses.replace(setup, folder=folder)
    state, period = lead_run(setup, lock, vco.operating_state(local, lock.band), folder)

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda node: kick_run(setup, lock, state, node, folder, period, charge), NODES))

    isf, bias, frequencies, notes = {}, {}, [], []
    for node, (data, kicks) in zip(NODES, runs):
        try:
            isf[node], early, late, spread, points = read_isf(data, node, kicks, period, charge * signs())
        except MeasureError as error:
            raise spice.SimulationError(f"kicks into {node}: {error}") from None
        bias[node] = points
        frequencies.append(1 / early)
        notes.append(f"{node}: period {early * 1e12:.3f} ps before the kicks and {late * 1e12:.3f} ps after, "
                     f"crossings after a kick agree within {spread * 1e15:.0f} fs")
    phases = {node: 2 * math.pi * np.arange(POINTS) / POINTS for node in NODES}
    white, flicker = noise_run(setup, lock.band, bias, folder)
    return RingNoise(float(np.mean(frequencies)), isf, phases, white, flicker, notes)


def main():
    header, netlist, folder = spice.environment()
    setup = Setup(header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?"))
    spice.share(WORKERS)
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    lock = vco.survey(setup, [15 * REFERENCE_HZ]).locks[15 * REFERENCE_HZ]
    before = spice.spent()
    ring = measure(setup, lock, folder / "isf")
    for line in ring.lines():
        setup.note(line)
    offsets = np.array([1e6, 10e6, 100e6])
    noise = ring.phase_noise(offsets)
    for offset, thermal, flicker in zip(offsets, noise["thermal"], noise["flicker"]):
        setup.note(f"ring phase noise at {offset / 1e6:g} MHz: {thermal + flicker:.3e} rad^2/Hz "
                   f"({10 * math.log10(0.5 * (thermal + flicker)):.1f} dBc/Hz), flicker {flicker:.3e}")
    setup.note(f"ngspice CPU of the kicks and .noise: {(spice.spent() - before) / 60:.2f} minutes")
    print("note: ring_rj_ps is the free-running ring's own device noise from 1 to 156 MHz, estimated from the ISF "
          "and .noise, without the loop")
    print(f"f0_ghz = {ring.frequency / 1e9:.5f}")
    print(f"ring_rj_ps = {rms_jitter(ring) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"isf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
