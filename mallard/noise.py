"""Device noise of the loop's blocks other than the ring, each from .noise at its own bias point."""

import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mallard import blocks, spice, vco
from mallard.decks import REFERENCE_HZ
from mallard.measure import crossings

KINDS = ("swing", "vd", "timing_in", "timing_out")
ROWS = ("regulator and V0", "filter resistors", "pump", "reference path, detector and divider", "output buffer")
WORKERS = 2
RATIO = 15

# Grid of every source
LOW = 1e5
HIGH = 1e9
POINTS = 10
# Edge stages are integrated far past their own output pole.
EDGE_HIGH = 1e12

# The inductors hold the control nodes at DC and are open above a few hundred hertz, so that in
# the band the control sees the filter's own impedance and the hold adds no noise.
HOLD_INDUCTANCE = 1e6
# Ring load between the rails at the lock point, besides its conductance from the vco fit
RING_CAPACITANCE = 0.2e-12
# An edge stage's bias may miss vdd/2 by this share of vdd.
LEVEL_TOLERANCE = 0.02
# Device noise densities must add up to the total within this share.
SUM_TOLERANCE = 0.02


@dataclass
class Source:
    """One-sided PSD of one noise source over offset frequency, in the unit of its kind."""

    kind: str
    frequencies: np.ndarray
    psd: np.ndarray
    detail: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"unknown kind {self.kind!r}")
        self.frequencies = np.asarray(self.frequencies, dtype=float)
        self.psd = np.asarray(self.psd, dtype=float)
        if self.frequencies.ndim != 1 or self.frequencies.shape != self.psd.shape or self.frequencies.size < 2:
            raise ValueError("frequencies and psd must be equal 1-D arrays of two points or more")
        if np.any(self.frequencies <= 0) or np.any(np.diff(self.frequencies) <= 0):
            raise ValueError("frequencies must be positive and rising")
        if not np.all(np.isfinite(self.psd)) or np.any(self.psd <= 0):
            raise ValueError("psd must be finite and above 0")

    def at(self, offsets):
        """PSD at the given offsets, interpolated in log-log; offsets off the grid are an error."""
        offsets = np.asarray(offsets, dtype=float)
        low, high = self.frequencies[0], self.frequencies[-1]
        if np.any(offsets < low * (1 - 1e-9)) or np.any(offsets > high * (1 + 1e-9)):
            raise ValueError(f"offsets must lie within {low:.3g} to {high:.3g} Hz")
        logs = np.interp(np.log(offsets), np.log(self.frequencies), np.log(self.psd))
        return np.exp(logs)


def grid():
    decades = math.log10(HIGH / LOW)
    return np.geomspace(LOW, HIGH, round(decades * POINTS) + 1)


# Reading .noise output

def device_path(column):
    """Instance path of a device's noise column, without the device letter: onoise_n.xreg.npa1 gives xreg.npa1."""
    name = column[len("onoise_"):]
    parts = name.split(".")
    return ".".join(parts[1:]) if len(parts) > 1 else name


def contributions(path):
    """Frequencies, total output density and each device's output density (V/rtHz) from a wrdata of a noise plot."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"the .noise run wrote no {path.name}")
    with path.open() as handle:
        names = handle.readline().split()
    if not names:
        raise spice.SimulationError(f"{path.name} is empty")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path.name} is not a table of numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise spice.SimulationError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns "
                                    f"under {len(names)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise spice.SimulationError(f"{path.name} lacks the frequency or the output noise")
    noise = {name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"}

    # A device's parts (_id, _1overf, _rd and so on) carry its whole name and a suffix.
    totals = {name for name in noise
              if not any(name[:index] in noise for index, letter in enumerate(name) if letter == "_")}
    if not totals:
        raise spice.SimulationError(f"{path.name} gives no noise of single devices")
    devices = {device_path(name): columns[name] for name in totals}
    total = columns["onoise_spectrum"]
    summed = np.sqrt(sum(density ** 2 for density in devices.values()))
    if not np.all(np.isfinite(total)) or np.any(np.abs(summed / total - 1) > SUM_TOLERANCE):
        raise spice.SimulationError(f"the devices in {path.name} do not add up to its total noise")
    return columns["frequency"], total, devices


def group_power(devices, prefixes):
    """Summed power density (V^2/Hz) of the devices at or under any of the given instance paths."""
    chosen = [density for name, density in devices.items()
              if any(name == prefix or name.startswith(prefix + ".") for prefix in prefixes)]
    if not chosen:
        raise spice.SimulationError(f"no device under {', '.join(prefixes)} in the noise output")
    return sum(density ** 2 for density in chosen)


def noise_lines(output, source, name, high=HIGH):
    """Control lines of one .noise run that write its spectral plot, one column a device."""
    return [f"noise {output} {source} dec {POINTS} {LOW:.4e} {high:.4e} 1",
            # the spectral plot is the one ahead of the integrated one that noise leaves current
            "setplot previous",
            f"wrdata {name}.txt all"]


# The groups of decks run side by side, so this holds the whole measurement to WORKERS runs at once.
_runs = threading.BoundedSemaphore(WORKERS)


def run(setup, body, folder, name):
    with _runs:
        return spice.run(body, folder, name, setup.header, setup.netlist)


CONTROL_HEAD = ".control\nset wr_singlescale\nset wr_vecnames"
NOISE_INPUT = """* input of the noise analyses, not connected to the circuit
vnoise noisein 0 dc 0 ac 1
rnoise noisein 0 1k"""


# Regulator and V0

REGULATOR = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vlow low 0 0
xbias vdd 0 en low vcm vref0 nbias {taps} mr_bias
xlf vdd 0 vcp vcn low low low low {taps} mr_lf
xreg vdd 0 vcp vcn vref0 vcm nbias en vp vn mr_reg

* control at the lock point, through the filter
vholdp holdp 0 {positive:.6f}
vholdn holdn 0 {negative:.6f}
lholdp holdp vcp {inductance:.3e}
lholdn holdn vcn {inductance:.3e}

* ring as its load at the lock point
gring vp vn vp vn {conductance:.6e}
iring vp vn dc {offset:.6e}
cring vp vn {capacitance:.3e}

{noise_input}
{nodeset}
{control}
{lines}
.endc
"""


def ring_load(lock):
    """Conductance and the current at zero volts of the straight line through the ring's current at the lock swing."""
    middle = len(lock.controls) // 2
    current = lock.current + lock.current_slope * (lock.swing - lock.swings[middle])
    if lock.current_slope <= 0 or current <= 0:
        raise spice.SimulationError("the vco fit gives the ring no positive current or conductance at the lock point")
    return lock.current_slope, current - lock.current_slope * lock.swing


def nodesets(lock):
    ways = [vco.GUESSES]
    if lock.references:
        ways.insert(0, ".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in lock.references.items()))
    return ways


def regulator(setup, lock, folder):
    conductance, offset = ring_load(lock)
    reasons = []
    for nodeset in nodesets(lock):
        body = REGULATOR.format(taps=blocks.TAPS, positive=lock.vcm + 0.5 * lock.vd, negative=lock.vcm - 0.5 * lock.vd,
                                inductance=HOLD_INDUCTANCE, conductance=conductance, offset=offset,
                                capacitance=RING_CAPACITANCE, noise_input=NOISE_INPUT, nodeset=nodeset,
                                control=CONTROL_HEAD, lines="\n".join(noise_lines("v(vp,vn)", "vnoise", "regulator")))
        try:
            log = run(setup, body, folder, "regulator")
            break
        except spice.SimulationError as error:
            reasons.append(str(error))
    else:
        raise spice.SimulationError("regulator noise: " + "; ".join(reasons))
    frequencies, _, devices = contributions(Path(folder) / "regulator.txt")
    psd = group_power(devices, ["xreg", "xbias"])
    share = group_power(devices, ["xbias"]) / psd
    detail = (f"{1e9 * math.sqrt(np.interp(10e6, frequencies, psd)):.2f} nV/rtHz on VP-VN at 10 MHz, "
              f"V0 and the references {100 * float(np.interp(10e6, frequencies, share)):.0f}% of the power there")
    return Source("swing", frequencies, psd, detail), log.cpu


# Filter and pump

CONTROL = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vlow low 0 0
xbias vdd 0 en low vcm vref0 nbias {taps} mr_bias

* detector outputs held through kit inverters
vsu su 0 {su}
vsub sub 0 {sub}
vsd sd 0 {sd}
vsdb sdb 0 {sdb}
xu 0 vdd su up INVx1_ASAP7_75t_R
xub 0 vdd sub upb INVx1_ASAP7_75t_R
xd 0 vdd sd dn INVx1_ASAP7_75t_R
xdb 0 vdd sdb dnb INVx1_ASAP7_75t_R

{code}
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 vcm en vcp vcn mr_cp
xlf vdd 0 vcp vcn low low low low {taps} mr_lf
{loads}

* vd at the lock point at DC only, and the common mode by 1 uS to vcm as in the pump's own bench
vhold vcp holdmid {vd:.6f}
lhold holdmid vcn {inductance:.3e}
gcp vcp 0 value={{1u*((v(vcp)+v(vcn))/2-v(vcm))}}
gcn vcn 0 value={{1u*((v(vcp)+v(vcn))/2-v(vcm))}}
.nodeset v(vcp)={positive:.4f} v(vcn)={negative:.4f} v(xcp.dumpp)={positive:.4f} v(xcp.dumpn)={negative:.4f}

{noise_input}
{control}
{lines}
.endc
"""


def code_sources(code):
    if not 0 <= code < blocks.CODES:
        raise ValueError(f"pump code {code} is outside 0 to {blocks.CODES - 1}")
    return "\n".join(f"vicp{bit} icp{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(4))


def control_run(setup, lock, code, folder, name, on):
    """Device densities on vd with the pump's sources steered into the filter (on) or into the dump nodes."""
    levels = ("0", "{vdd}", "0", "{vdd}") if on else ("{vdd}", "0", "{vdd}", "0")
    body = CONTROL.format(taps=blocks.TAPS, su=levels[0], sub=levels[1], sd=levels[2], sdb=levels[3],
                          code=code_sources(code), loads=blocks.CONTROL_LOADS, vd=lock.vd, inductance=HOLD_INDUCTANCE,
                          positive=lock.vcm + 0.5 * lock.vd, negative=lock.vcm - 0.5 * lock.vd, noise_input=NOISE_INPUT,
                          control=CONTROL_HEAD, lines="\n".join(noise_lines("v(vcp,vcn)", "vnoise", name)))
    log = run(setup, body, folder, name)
    frequencies, _, devices = contributions(Path(folder) / f"{name}.txt")
    return frequencies, devices, log.cpu


def duty(figures):
    """Share of each reference cycle in which the pump's sources drive the filter in lock."""
    share = figures.reset_delay * REFERENCE_HZ
    if not 0 < share < 1:
        raise spice.SimulationError(f"the detector's reset overlap of {figures.reset_delay * 1e12:.1f} ps gives no duty")
    return share


def weighted(on, off, share):
    """Mean PSD of a source that is on for the given share of each cycle.

    The pump drives the filter only in the reset overlap, about 1% of a cycle, so its on-state
    density is weighted by that share and the off-state density (leakage and the idle sources)
    by the rest. This holds because the filter and the loop are far slower than a reference cycle."""
    return share * on + (1 - share) * off


def control(setup, lock, figures, code, folder):
    share = duty(figures)
    with ThreadPoolExecutor(WORKERS) as pool:
        idle = pool.submit(control_run, setup, lock, code, folder, "control_off", False)
        steered = pool.submit(control_run, setup, lock, code, folder, "control_on", True)
        (frequencies, off, off_cpu), (on_frequencies, on, on_cpu) = idle.result(), steered.result()
    if not np.allclose(frequencies, on_frequencies):
        raise spice.SimulationError("the pump's two .noise runs have different frequencies")

    # vcm reaches vd only through the pump's common-mode loop, so the references count with the pump.
    pump_on = group_power(on, ["xcp", "xbias"])
    pump_off = group_power(off, ["xcp", "xbias"])
    pump = weighted(pump_on, pump_off, share)
    resistors = group_power(off, ["xlf"])

    def at10(psd):
        return 1e9 * math.sqrt(np.interp(10e6, frequencies, psd))

    filter_source = Source("vd", frequencies, resistors,
                           f"{at10(resistors):.2f} nV/rtHz on vd at 10 MHz, preset off, loop open")
    pump_source = Source("vd", frequencies, pump,
                         f"{at10(pump):.3f} nV/rtHz on vd at 10 MHz at code {code}, on-state "
                         f"{at10(pump_on):.2f} weighted by a duty of {100 * share:.2f}% "
                         f"({figures.reset_delay * 1e12:.1f} ps of {1e9 / REFERENCE_HZ:.1f} ns), off-state "
                         f"{at10(pump_off):.3f}")
    return filter_source, pump_source, off_cpu + on_cpu


# Edge stages

@dataclass(frozen=True)
class Stage:
    """One edge-making stage: its output (a node or a difference), its devices, and the edges it makes."""

    name: str
    output: str
    devices: tuple
    edges: tuple

    def probe(self):
        return f"v({self.output})"


@dataclass(frozen=True)
class Fixture:
    """A deck in which one forced node is set so that target (a node, or two as a difference) sits at its
    threshold, vdd/2 for a node and 0 for a difference, and .noise is taken at each stage."""

    name: str
    body: str
    force: str
    target: str
    stages: tuple
    low: float = 0.0
    high: float = None

    def probe(self):
        first, *second = self.target.split(",")
        return f"v({first})" + (f" - v({second[0]})" if second else "")

    def level(self, vdd):
        return 0.0 if "," in self.target else 0.5 * vdd


# The fixture is swept first and then biased at the threshold from node sets taken off the sweep,
# because a cold operating point near the threshold does not always converge (detector at ss_cold).
SWEEP_STEP = 0.5e-3
SWEEP = """dc vforce {low:.4f} {high:.4f} {step:.2e}
wrdata sweep.txt all"""


def sweep_deck(fixture, vdd):
    high = vdd if fixture.high is None else fixture.high
    lines = [fixture.body.strip(), f"vforce {fixture.force} 0 {{vdd/2}}", CONTROL_HEAD,
             SWEEP.format(low=fixture.low, high=high, step=SWEEP_STEP), ".endc"]
    return "\n".join(lines)


def threshold(path, fixture, vdd):
    """Forced value at which the target crosses its threshold in the sweep, and every node there."""
    forced, columns = sweep_columns(path)
    first, *second = fixture.target.split(",")
    missing = [node for node in [first, *second] if node not in columns]
    if missing:
        raise spice.SimulationError(f"{fixture.name}: the sweep lacks {', '.join(missing)}")
    probe = columns[first] - (columns[second[0]] if second else 0.0)
    level = fixture.level(vdd)
    above = probe > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size == 0:
        raise spice.SimulationError(f"{fixture.name}: {fixture.target} never crosses {level:.3f} V in the sweep")
    start = index[0]
    share = (level - probe[start]) / (probe[start + 1] - probe[start])
    nodes = {name: float(values[start] + share * (values[start + 1] - values[start]))
             for name, values in columns.items()}
    return float(forced[start] + share * (forced[start + 1] - forced[start])), nodes


def sweep_columns(path):
    """Swept values and node voltages of a DC sweep written with all, without branch currents or
    device-internal nodes."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"the sweep wrote no {path.name}")
    with path.open() as handle:
        names = [name.lower() for name in handle.readline().split()]
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path.name} is not a table of numbers: {error}") from None
    if "v-sweep" not in names or data.shape[0] < 2 or data.shape[1] != len(names):
        raise spice.SimulationError(f"{path.name} is not a DC sweep of two points or more")
    columns = {name: data[:, index] for index, name in enumerate(names) if "#" not in name and name != "v-sweep"}
    return data[:, names.index("v-sweep")], columns


# From node sets at the coarse crossing, a fine sweep finds the threshold to 5 uV.
FINE = """dc vforce {low:.6f} {high:.6f} 5u
let probe = {probe}
meas dc fine when probe={level:.6f}
print fine
alter vforce = $&fine
op
let level = {probe}
print level"""


def fixture_deck(fixture, value, nodes, vdd):
    nodeset = " ".join(f"v({name})={voltage:.6f}" for name, voltage in nodes.items() if name != fixture.force)
    lines = [fixture.body.strip(), f"vforce {fixture.force} 0 {value:.7f}", f".nodeset {nodeset}", NOISE_INPUT,
             CONTROL_HEAD, FINE.format(low=value - 2 * SWEEP_STEP, high=value + 2 * SWEEP_STEP,
                                       probe=fixture.probe(), level=fixture.level(vdd))]
    for index, stage in enumerate(fixture.stages):
        lines += noise_lines(stage.probe(), "vnoise", f"{fixture.name}{index}", EDGE_HIGH)
    return "\n".join(lines + [".endc"])


def run_fixture(setup, fixture, folder):
    """Integrated output noise (V rms) of each stage's own devices at the fixture's bias point."""
    folder = Path(folder)
    sweep = run(setup, sweep_deck(fixture, setup.vdd), folder, f"{fixture.name}_sweep")
    value, nodes = threshold(folder / "sweep.txt", fixture, setup.vdd)
    log = run(setup, fixture_deck(fixture, value, nodes, setup.vdd), folder, fixture.name)
    level = spice.values(log, ["level"])["level"]
    if abs(level - fixture.level(setup.vdd)) > LEVEL_TOLERANCE * setup.vdd:
        raise spice.SimulationError(f"{fixture.name}: the bias left {fixture.target} at {level:.4f} V, "
                                    f"off its threshold")
    found = {}
    for index, stage in enumerate(fixture.stages):
        frequencies, _, devices = contributions(folder / f"{fixture.name}{index}.txt")
        found[stage.name] = math.sqrt(float(np.trapezoid(group_power(devices, stage.devices), frequencies)))
    return found, sweep.cpu + log.cpu


def slew(time, wave, vdd, edge, after):
    """Slope (V/s, positive) of the first edge of the given sense after the given time, from 40 to 60% of vdd."""
    start, stop = (0.4, 0.6) if edge == "rise" else (0.6, 0.4)
    middle = crossings(time, wave, 0.5 * vdd, edge)
    middle = middle[middle > after]
    if middle.size == 0:
        raise spice.SimulationError(f"no {edge} edge after {after * 1e12:.0f} ps")
    before = crossings(time, wave, start * vdd, edge)
    later = crossings(time, wave, stop * vdd, edge)
    before, later = before[before <= middle[0]], later[later >= middle[0]]
    if before.size == 0 or later.size == 0 or later[0] <= before[-1]:
        raise spice.SimulationError(f"the {edge} edge after {after * 1e12:.0f} ps is not whole")
    return 0.2 * vdd / float(later[0] - before[-1])


def jitter(rms, slope):
    """Timing noise of one edge from the integrated voltage noise at its threshold and its slope there."""
    if rms <= 0 or slope <= 0:
        raise ValueError("noise and slope must be above 0")
    return rms / slope


def sampled_psd(sigmas, rate):
    """One-sided PSD (s^2/Hz) of white timing noise sampled once a period, from each edge's sigma."""
    sigmas = np.asarray(list(sigmas), dtype=float)
    if sigmas.size == 0 or np.any(sigmas < 0) or rate <= 0:
        raise ValueError("sigmas must be given and not negative, and the rate above 0")
    return 2 * float(np.sum(sigmas ** 2)) / rate


# Detector

# The pump is only the detector's load here, so vcm and its outputs come from sources. At DC the
# pump's current would otherwise drive the control's common mode away once up turns on.
PFD_BODY = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vcommon vcm 0 {{vdd/2}}
xpfd vdd 0 ref fb up upb dn dnb mr_pfd
vfb fb 0 0
{code}
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 vcm en vcp vcn mr_cp
{forces}
"""
# The latches are held open by forcing the node that closes each loop at its level ahead of the edge.
DETECTOR_INPUT = Stage("reference input inverter", "xpfd.refb", ("xpfd.xir",), (("xpfd.refb", "fall"),))
DETECTOR_LATCH = Stage("detector input gate", "xpfd.a1", ("xpfd.xa1",), (("xpfd.a1", "rise"),))
DETECTOR_STATE = Stage("detector state gate", "xpfd.ub", ("xpfd.xau",), (("xpfd.ub", "fall"), ("xpfd.ub", "rise")))
DETECTOR_DRIVER = Stage("detector output driver", "up", ("xpfd.nut1", "xpfd.nut2", "xpfd.xuo3"),
                        (("up", "rise"), ("up", "fall")))


def detector_fixtures(code):
    held = "vholda2 xpfd.a2 0 {vdd}\nvholddb xpfd.db 0 {vdd}\nvcontrolp vcp 0 {vdd/2}\nvcontroln vcn 0 {vdd/2}"
    first = PFD_BODY.format(code=code_sources(code), forces=f"vholdub xpfd.ub 0 {{vdd}}\n{held}")
    second = PFD_BODY.format(code=code_sources(code), forces=f"vref ref 0 0\n{held}")
    return (Fixture("detector_input", first, "ref", "xpfd.a1", (DETECTOR_INPUT, DETECTOR_LATCH)),
            Fixture("detector_output", second, "xpfd.a1", "up", (DETECTOR_STATE, DETECTOR_DRIVER)))


def detector_edges(setup, folder):
    """Slope of every detector edge in the third pair of the block measurement's own deck."""
    nodes = sorted({node for stage in (DETECTOR_INPUT, DETECTOR_LATCH, DETECTOR_STATE, DETECTOR_DRIVER)
                    for node, _ in stage.edges})
    body = blocks.DETECTOR.format(taps=blocks.TAPS, start=blocks.DETECTOR_START, width=0.5 * blocks.DETECTOR_PERIOD - 20e-12,
                                  period=blocks.DETECTOR_PERIOD,
                                  stop=blocks.DETECTOR_START + (blocks.DETECTOR_PAIRS - 0.5) * blocks.DETECTOR_PERIOD)
    written = "wrdata detector.txt v(up) v(dn)"
    if written not in body:
        raise spice.SimulationError("the detector deck no longer writes its outputs as expected")
    body = body.replace(written, "wrdata edges.txt " + " ".join(f"v({node})" for node in nodes))
    log = run(setup, body, folder, "detector_edges")
    data = spice.table(Path(folder) / "edges.txt", ["time"] + [f"v({node})" for node in nodes])
    after = blocks.DETECTOR_START + (blocks.DETECTOR_PAIRS - 1) * blocks.DETECTOR_PERIOD
    slopes = {}
    for node in nodes:
        for edge in ("rise", "fall"):
            try:
                slopes[node, edge] = slew(data["time"], data[f"v({node})"], setup.vdd, edge, after)
            except spice.SimulationError:
                pass
    return slopes, log.cpu


# Divider output flop, the one that sets the fb edge

DIVIDER_BODY = """
vsupply vdd 0 {{vdd}}
vdata d 0 {{vdd}}
{clock}
xdiv vdd 0 d clk fb mr_div_out
xfbload1 0 vdd fb fbload1 INVx1_ASAP7_75t_R
xfbload2 0 vdd fb fbload2 INVx1_ASAP7_75t_R
cwirefb fb 0 {{0.15f*wire}}
"""
DIVIDER_LATCH = Stage("divider output stage", "xdiv.qb", ("xdiv.np4", "xdiv.nn4", "xdiv.nn5"), (("xdiv.qb", "fall"),))
DIVIDER_BUFFER = Stage("divider output inverter", "fb", ("xdiv.np5", "xdiv.nn6"), (("fb", "rise"),))
DIVIDER_EDGE = """.ic v(xdiv.qb)={vdd} v(fb)=0 v(xdiv.y)={vdd} v(xdiv.x)=0
.options method=trap
.tran 1p {stop:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata edges.txt v(xdiv.qb) v(fb)
.endc"""


def divider_fixture():
    # With the clock high and d high the dynamic stage is an inverter of y. Its pull-up is off in
    # the real edge, so this bias counts more noise than the edge sees.
    body = DIVIDER_BODY.format(clock="vclock clk 0 {vdd}")
    return Fixture("divider", body, "xdiv.y", "fb", (DIVIDER_LATCH, DIVIDER_BUFFER))


def divider_edges(setup, folder):
    period = 1 / (RATIO * REFERENCE_HZ)
    clock = "\n".join([f"vclock clocksource 0 pulse(0 {{vdd}} 20p 15p 15p {0.5 * period - 15e-12:.4e} {period:.4e})",
                       "xclock1 0 vdd clocksource clockmid INVx1_ASAP7_75t_R",
                       "xclock2 0 vdd clockmid clk INVx4_ASAP7_75t_R"])
    body = DIVIDER_BODY.format(clock=clock) + DIVIDER_EDGE.format(vdd="{vdd}", stop=20e-12 + 0.9 * period)
    log = run(setup, body, folder, "divider_edges")
    data = spice.table(Path(folder) / "edges.txt", ["time", "v(xdiv.qb)", "v(fb)"])
    slopes = {("xdiv.qb", "fall"): slew(data["time"], data["v(xdiv.qb)"], setup.vdd, "fall", 0.0),
              ("fb", "rise"): slew(data["time"], data["v(fb)"], setup.vdd, "rise", 0.0)}
    return slopes, log.cpu


# Buffer

BUFFER_BODY = """
vsupply vdd 0 {{vdd}}
vrailp vp 0 {vp:.6f}
vrailn vn 0 {vn:.6f}
{drive}
xbuf vdd 0 ph1 vp vn clkp clkn mr_buf
xloadp1 0 vdd clkp loadp1 INVx4_ASAP7_75t_R
xloadp2 0 vdd clkp loadp2 INVx4_ASAP7_75t_R
xloadn1 0 vdd clkn loadn1 INVx4_ASAP7_75t_R
xloadn2 0 vdd clkn loadn2 INVx4_ASAP7_75t_R
cwirep clkp 0 {{0.15f*wire}}
cwiren clkn 0 {{0.15f*wire}}
{divider}
"""
DIVIDER_LOAD = """vselect0 nsel0 0 {vdd}
vselect1 nsel1 0 0
vreset rstb 0 {vdd}
xdiv vdd 0 clkp nsel0 nsel1 rstb fb mr_div
xfbload1 0 vdd fb fbload1 INVx1_ASAP7_75t_R
xfbload2 0 vdd fb fbload2 INVx1_ASAP7_75t_R"""
# The divider's dynamic nodes have no operating point, so the biased decks load clkp with the
# gates that its nine flops hang on the clock instead.
DIVIDER_GATES = """nclockn 0 clkp 0 0 nmos_slvt l=20n nfin=28
nclockp 0 clkp 0 0 pmos_slvt l=20n nfin=27"""


def buffer_devices(*groups):
    return tuple(f"xbuf.{name}" for group in groups for name in group)


def numbered(prefix, count):
    return [f"{prefix}{index}" for index in range(count)]


def lettered(prefix):
    return [f"{prefix}{letter}" for letter in "abcdef"]


BUFFER_PAIR = Stage("buffer input pair", "xbuf.o1,xbuf.o2",
                    buffer_devices(numbered("ni", 24), numbered("nr", 24), lettered("nt1"),
                                   ["rl1", "rl2", "rt", "rb", "rbias", "nbias0", "nbias1"]),
                    (("xbuf.o1,xbuf.o2", "fall"),))
BUFFER_SECOND = Stage("buffer second pair", "xbuf.p1,xbuf.p2",
                      buffer_devices(numbered("nj", 12), numbered("nk", 12), lettered("nt2"), ["rl3", "rl4"]),
                      (("xbuf.p1,xbuf.p2", "fall"),))
BUFFER_FIRST = Stage("buffer first inverters", "xbuf.a1", buffer_devices(["npa1", "nna1", "npka2", "nnka2"]),
                     (("xbuf.a1", "rise"),))
BUFFER_SECOND_INVERTERS = Stage("buffer second inverters", "xbuf.b1", buffer_devices(["npb1", "nnb1", "npkb2", "nnkb2"]),
                                (("xbuf.b1", "fall"),))
BUFFER_DRIVER = Stage("buffer output driver", "clkp", buffer_devices(["npc1", "nnc1", "npkc2", "nnkc2"]),
                      (("clkp", "rise"),))
BUFFER_STAGES = (BUFFER_PAIR, BUFFER_SECOND, BUFFER_FIRST, BUFFER_SECOND_INVERTERS, BUFFER_DRIVER)
# The cross-coupled levels latch at DC over a few millivolts of ph1, so no bias of the whole chain
# sits at its threshold. Each level is biased alone, with its far side and the levels after it held
# at vdd/2, and the far side's noise is then counted as equal to the near side's.
CROSS_COUPLED = (BUFFER_FIRST, BUFFER_SECOND_INVERTERS, BUFFER_DRIVER)
BUFFER_EDGE = """.ic v(xbuf.vmid)={middle:.6f}
.options method=trap
.tran 1p {stop:.4e} 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
let inputpair = v(xbuf.o1) - v(xbuf.o2)
let secondpair = v(xbuf.p1) - v(xbuf.p2)
wrdata edges.txt inputpair secondpair v(xbuf.a1) v(xbuf.b1) v(clkp) v(ph1)
.endc"""
# The tail bias starts from zero in the edge run and takes about a nanosecond to settle.
BUFFER_PERIODS = 10


def rails(lock):
    """VP and VN at the lock swing, about the middle that the regulator held at vd = 0."""
    if "vp" not in lock.references or "vn" not in lock.references:
        raise spice.SimulationError("the vco fit kept no VP and VN for the buffer's rails")
    middle = 0.5 * (lock.references["vp"] + lock.references["vn"])
    return middle + 0.5 * lock.swing, middle - 0.5 * lock.swing


def holds(nodes):
    return "\n".join(f"vhold{index} {node} 0 {{vdd/2}}" for index, node in enumerate(nodes))


def buffer_fixtures(lock):
    vp, vn = rails(lock)

    def body(drive, held):
        return BUFFER_BODY.format(vp=vp, vn=vn, drive=drive, divider=DIVIDER_GATES) + holds(held)

    middle = "vhalf half 0 {vdd/2}"
    return (
        Fixture("buffer_pairs", body("", ["xbuf.a1", "xbuf.a2", "xbuf.b1", "xbuf.b2", "clkp", "clkn"]), "ph1",
                "xbuf.p1,xbuf.p2", (BUFFER_PAIR, BUFFER_SECOND), vn, vp),
        Fixture("buffer_first", body(middle, ["xbuf.a2", "xbuf.b1", "xbuf.b2", "clkp", "clkn"]), "xbuf.p1",
                "xbuf.a1", (BUFFER_FIRST,)),
        Fixture("buffer_second", body(middle, ["xbuf.a2", "xbuf.b2", "clkp", "clkn"]), "xbuf.a1", "xbuf.b1",
                (BUFFER_SECOND_INVERTERS,)),
        Fixture("buffer_driver", body(middle, ["xbuf.a1", "xbuf.a2", "xbuf.b2", "clkn"]), "xbuf.b1", "clkp",
                (BUFFER_DRIVER,)),
    )


def output_frequency(lock):
    return float(np.interp(lock.vd, lock.controls, lock.frequencies))


def buffer_edges(setup, lock, folder):
    """Slope of each buffer stage on a rising edge of clkp, with ph1 a ring-like trapezoid through 500 ohm."""
    vp, vn = rails(lock)
    period = 1 / output_frequency(lock)
    quarter = 0.25 * period
    drive = "\n".join([f"vring ringsource 0 pulse({vn:.6f} {vp:.6f} 20p {quarter:.4e} {quarter:.4e} {quarter:.4e} "
                       f"{period:.4e})", "rring ringsource ph1 500"])
    body = (BUFFER_BODY.format(vp=vp, vn=vn, drive=drive, divider=DIVIDER_LOAD)
            + BUFFER_EDGE.format(middle=0.5 * (vp + vn), stop=20e-12 + BUFFER_PERIODS * period))
    log = run(setup, body, folder, "buffer_edges")
    names = ["inputpair", "secondpair", "v(xbuf.a1)", "v(xbuf.b1)", "v(clkp)"]
    data = spice.table(Path(folder) / "edges.txt", ["time"] + names)

    # The last ph1 rise sets the edges that are measured. The differences cross 0, so they are
    # lifted by vdd/2 to share the nodes' levels.
    after = 20e-12 + (BUFFER_PERIODS - 1) * period
    slopes = {}
    for stage, name in zip(BUFFER_STAGES, names):
        node, edge = stage.edges[0]
        wave = data[name] + (0.5 * setup.vdd if "," in node else 0.0)
        slopes[node, edge] = slew(data["time"], wave, setup.vdd, edge, after)
    return slopes, log.cpu


# Timing sources

def stage_sigmas(rms, slopes, stages):
    """sigma_t of every edge of every stage, by a name that gives the stage and the edge."""
    sigmas = {}
    for stage in stages:
        for node, edge in stage.edges:
            if (node, edge) not in slopes:
                raise spice.SimulationError(f"no {edge} edge of {node} was measured for the {stage.name}")
            label = stage.name if len(stage.edges) == 1 else f"{stage.name} ({edge})"
            sigmas[label] = jitter(rms[stage.name], slopes[node, edge])
    return sigmas


def describe(sigmas):
    return ", ".join(f"{name} {value * 1e15:.1f} fs" for name, value in sigmas.items())


def timing(setup, lock, code, folder):
    fixtures = (*detector_fixtures(code), divider_fixture(), *buffer_fixtures(lock))
    with ThreadPoolExecutor(WORKERS) as pool:
        noise_jobs = [pool.submit(run_fixture, setup, fixture, folder / fixture.name) for fixture in fixtures]
        edge_jobs = [pool.submit(detector_edges, setup, folder / "detector_edges"),
                     pool.submit(divider_edges, setup, folder / "divider_edges"),
                     pool.submit(buffer_edges, setup, lock, folder / "buffer_edges")]
        rms, slopes, cpu = {}, {}, 0.0
        for job in noise_jobs + edge_jobs:
            found, seconds = job.result()
            (rms if job in noise_jobs else slopes).update(found)
            cpu += seconds

    # The detector's two sides are the same circuit, so the fb side's stages count as the ref side's.
    # The reset path ahead of the state gates is common to up and dn and drops out of their difference.
    detector = stage_sigmas(rms, slopes, (DETECTOR_INPUT, DETECTOR_LATCH, DETECTOR_STATE, DETECTOR_DRIVER))
    divider = stage_sigmas(rms, slopes, (DIVIDER_LATCH, DIVIDER_BUFFER))
    rms.update({stage.name: math.sqrt(2) * rms[stage.name] for stage in CROSS_COUPLED})
    buffer = stage_sigmas(rms, slopes, BUFFER_STAGES)
    reference = {"reference input inverter": detector.pop("reference input inverter")}
    sides = [*reference.values(), *reference.values(), *detector.values(), *detector.values(), *divider.values()]
    total = math.sqrt(sum(value ** 2 for value in sides))
    frequencies = grid()
    detail_in = (f"sigma_t {total * 1e15:.1f} fs per reference edge, white up to {REFERENCE_HZ / 2e6:.2f} MHz; "
                 f"{describe(reference)} (and the fb input inverter alike), each side of the detector: "
                 f"{describe(detector)}; divider: {describe(divider)}; mr_cnt sets no fb edge")
    timing_in = Source("timing_in", frequencies, np.full(frequencies.size, sampled_psd(sides, REFERENCE_HZ)), detail_in)
    buffer_total = math.sqrt(sum(value ** 2 for value in buffer.values()))
    rate = output_frequency(lock)
    detail_out = (f"sigma_t {buffer_total * 1e15:.1f} fs per clkp edge at {rate / 1e9:.4f} GHz: {describe(buffer)}")
    timing_out = Source("timing_out", frequencies, np.full(frequencies.size, sampled_psd(buffer.values(), rate)),
                        detail_out)
    return timing_in, timing_out, cpu


def measure(setup, lock, figures, code, folder):
    """Every noise source of the loop but the ring, at the corner that setup's header sets."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(3) as pool:
        regulating = pool.submit(regulator, setup, lock, folder / "regulator")
        controlling = pool.submit(control, setup, lock, figures, code, folder / "control")
        timing_in, timing_out, timing_cpu = timing(setup, lock, code, folder)
        swing, regulator_cpu = regulating.result()
        filter_source, pump_source, control_cpu = controlling.result()
    setup.note(f"noise decks took {(regulator_cpu + control_cpu + timing_cpu) / 60:.2f} minutes of ngspice CPU")
    return dict(zip(ROWS, (swing, filter_source, pump_source, timing_in, timing_out)))


UNITS = {"swing": ("nV/rtHz", 1e9), "vd": ("nV/rtHz", 1e9), "timing_in": ("fs/rtHz", 1e15),
         "timing_out": ("fs/rtHz", 1e15)}
OFFSETS = (1e6, 10e6, 100e6)


def main():
    from mallard.loop import BLOCKS_BAND, Setup

    header, netlist, folder = spice.environment()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise spice.SimulationError("SIGNOFF_VDD is not set to a number: run this through signoff") from None
    setup = Setup(header, netlist, folder, vdd, os.environ.get("SIGNOFF_CORNER", "?"))
    spice.share(WORKERS)
    os.environ["OPENBLAS_NUM_THREADS"] = "1"

    target = RATIO * REFERENCE_HZ
    with ThreadPoolExecutor(2) as pool:
        measuring = pool.submit(blocks.measure, header, netlist, folder / "blocks", vdd, BLOCKS_BAND)
        survey = vco.survey(setup, [target])
        figures = measuring.result()
    lock = survey.locks[target]
    setup.note(f"lock at ratio {RATIO}: band {lock.band}, vd {lock.vd * 1e3:.1f} mV, VP-VN {lock.swing * 1e3:.1f} mV")
    before = spice.spent()
    sources = measure(setup, lock, figures, 7, folder / "noise")
    setup.note(f"ngspice CPU: {before / 60:.1f} minutes for the survey and blocks, "
               f"{(spice.spent() - before) / 60:.2f} for the noise decks")
    for row, source in sources.items():
        unit, scale = UNITS[source.kind]
        values = source.at(OFFSETS)
        shown = ", ".join(f"{scale * math.sqrt(value):.4g}" for value in values)
        setup.note(f"{row} ({source.kind}): {shown} {unit} at 1, 10 and 100 MHz; {source.detail}")
        key = row.split()[0].replace(",", "")
        for offset, value in zip(OFFSETS, values):
            print(f"noise_{key}_{offset / 1e6:.0f}mhz = {value:.6e}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
