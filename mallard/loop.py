"""Closed-loop bench of mallard-ring at one corner: the settling run and the ten-cycle transistor runs."""

import argparse
import dataclasses
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mallard import blocks, decks, measure, model, spice, vco
from mallard.decks import REFERENCE_HZ, Stimulus

PERIOD = 1 / REFERENCE_HZ
PHASE_STEP = 50e-12
SETTLED_WINDOW = 24
SETTLED_SPREAD = 2e-12
SETTLE_RATIOS = (14, 15, 16)
TRANSISTOR_RATIO = 15
# The model's blocks are measured with the ring in its middle band, since the fit is not known yet.
BLOCKS_BAND = 4
# ngspice runs that go on at once, unless --jobs says otherwise
JOBS = 5


@dataclass
class Run:
    """What a closed-loop run wrote, as arrays."""

    name: str
    time: np.ndarray
    ref: np.ndarray
    fb: np.ndarray
    vcp: np.ndarray
    vcn: np.ndarray
    vp: np.ndarray
    vn: np.ndarray
    supply: np.ndarray
    clkp: np.ndarray = None
    seconds: float = 0.0

    def edges(self, signal, vdd):
        return measure.crossings(self.time, getattr(self, signal), 0.5 * vdd, "rise")


@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str
    notes: list = field(default_factory=list)
    # the last whole operating point found at this corner, by the kind of deck
    known: dict = field(default_factory=dict)
    # nodes of the transistor runs' operating point that every closed-loop deck shares
    seed: dict = None

    def note(self, text):
        self.notes.append(text)
        print(f"note: {text}", flush=True)


# Node sets steer the references past their start-up states for the operating point. The values
# that the vco fit found at this corner go first; at ss_cold the typical ones below fail to converge.
GUESSES = ".nodeset v(xpll.vref0)=0.456 v(xpll.nbias)=0.29 v(xpll.vcm)=0.35 v(xpll.vp)=0.555 v(xpll.vn)=0.1"


def guesses(lock):
    """Node sets to try in turn: this corner's references and rails, then the typical corner's."""
    ways = [GUESSES]
    if lock.references:
        ways.insert(0, ".nodeset " + " ".join(f"v(xpll.{node})={value:.4f}" for node, value in lock.references.items()))
    return ways


@dataclass(frozen=True)
class Stepping:
    """How a transient picks its steps: step and ceiling as in .tran, with options and control lines."""

    step: str
    ceiling: str
    options: tuple = ()
    trtol: int = None
    pacing: bool = False
    fallback: "Stepping" = None

    @property
    def controls(self):
        """Control lines ahead of run; without trtol, ngspice keeps its own for XSPICE decks (1)."""
        return () if self.trtol is None else (f"set xtrtol={self.trtol}",)

    def describe(self):
        solver = " with KLU" if any("klu" in option.split() for option in self.options) else ""
        if self.step == self.ceiling:
            return f"a fixed {self.step}s step{solver}"
        return (f"steps of at most {self.ceiling}s set by truncation error (trtol {self.trtol or 1}), "
                "fine at every edge")


# The settling run steps by its own edges. Truncation error sets the step once the charge
# tolerance fits femtofarad nodes (the default of 10 fC never acts on them). The kit's devices abort
# when a step that is too long meets an edge, so xtrtol stays at 7 (10 aborted at ss_cold, at the
# detector's reset), and breakpoints come through the start and ahead of every edge. abstol is raised
# because the kit's gate currents fail the default 1 pA test at a breakpoint, however short the step.
# A run that still aborts is made again with the tolerance that ngspice itself sets for XSPICE decks.
EDGES = Stepping("10p", "200p", (".option chgtol=1e-18 abstol=1e-10",), trtol=7, pacing=True,
                 fallback=Stepping("10p", "200p", (".option chgtol=1e-18 abstol=1e-10",), pacing=True))
RING_RATE = Stepping("3p", "3p")
# The transistor runs keep a fixed 2 ps step. At 2.5 and 3 ps they abort, and where truncation
# error picked the steps it needed as many Newton iterations, because the ring never rests. KLU
# halves the factor time at the same time points; a run that aborts is made again without it.
TRANSISTORS = Stepping("2p", "2p", (".option abstol=1e-10 klu",),
                       fallback=Stepping("2p", "2p", (".option abstol=1e-10",)))
# Breakpoints through the start, while the detector leaves its operating point, and this far
# ahead of each reference edge
START_PACING = 0.5e-9
HERALD = 30e-12
# The transistor runs release the divider's reset once the ring has started from its held state.
RESET_RELEASE = 3e-9
# With ref and fb both low the detector's operating point is its metastable reset, up and dn high
# with the reset NAND at mid-rail, and a settling run resolved it either way from one run to the
# next: into both latches clear, or into one that stayed set and pumped vd 37 mV off before the
# first reference edge (note on the loop's operating point, section on the detector's start). The
# settling runs therefore hold the detector in its reset overlap while the operating point is
# solved, as the mismatch bench does, and release it at time zero.
DETECTOR_HOLD = {f"xpll.{node}": 0.0 for node in decks.DETECTOR_HOLD}


@dataclass
class Blocks:
    """Which blocks a run holds as models: behavioural maps a block to its model's instance
    parameters, and oscillator, if given, stands for ring, buffer, divider and counter at once."""

    behavioural: dict = field(default_factory=dict)
    oscillator: str = None
    stepping: Stepping = TRANSISTORS
    model: str = decks.OSCILLATOR_MODELS[0]
    clock: bool = False
    drop: tuple = ()
    state: dict = None
    guesses: tuple = (GUESSES,)

    def describe(self):
        models = sorted(self.behavioural) + ([f"ring, buf, div and cnt as one oscillator model ({self.model})"]
                                             if self.oscillator else [])
        held = "every block as transistors" if not models else "transistors but for " + ", ".join(models)
        return f"{held}, at {self.stepping.describe()}"


def pacing(stimulus):
    """Sources whose corners are breakpoints through the start and just ahead of every reference edge."""
    start = " ".join(f"{index * 5}p 0" for index in range(round(START_PACING / 5e-12) + 1))
    return [
        "* breakpoints only",
        f"vpace pace 0 pwl({start})",
        f"vrefherald refherald 0 pulse(0 {{vdd}} {stimulus.reference_delay - HERALD:.6e} 25p 25p "
        f"{PERIOD / 2 - 25e-12:.6e} {PERIOD:.6e})",
    ]


def simulate(setup, name, blocks, stimulus, initial, stop, capture=False):
    """One closed-loop transient, made again with the fallback stepping if it aborts after its start."""
    stepping = blocks.stepping
    while True:
        try:
            log, data = transient(setup, name, blocks, stepping, stimulus, initial, stop, capture)
            break
        except spice.StartError:
            raise
        except spice.SimulationError as error:
            if stepping.fallback is None or "Timestep too small" not in str(error):
                raise
            setup.note(f"run {name} aborted at {stepping.describe()}, so it is made again at "
                       f"{stepping.fallback.describe()}: {error}")
            stepping = stepping.fallback
    setup.note(f"run {name}: {stop * 1e9:.1f} ns simulated in {log.cpu:.0f} s of ngspice CPU, {data['time'].size} time points")
    return Run(name, data["time"], data["v(ref)"], data["v(fb)"], data["v(xpll.vcp)"], data["v(xpll.vcn)"],
               data["v(xpll.vp)"], data["v(xpll.vn)"], -data["i(vsupply)"], data.get("v(clkp)"), log.cpu)


def whole_nodeset(state, held):
    """A node set of every node of a state but those held by .ic."""
    held = {node.lower() for node in held}
    return ".nodeset " + " ".join(f"{node}={value:.6g}" for node, value in state.items() if node.lower() not in held)


def topology(blocks):
    """What decides which nodes a closed-loop deck has, so that a state is only reused on its own kind."""
    return tuple(sorted(blocks.behavioural)), bool(blocks.oscillator), blocks.model, tuple(blocks.drop)


# Blocks that are transistors in every closed-loop deck, and the nets between them
SHARED_BLOCKS = ("xbias.", "xreg.", "xcp.", "xlf.", "xpfd.")
SHARED_NETS = ("vcm", "vref0", "nbias", "up", "upb", "dn", "dnb", "vcp", "vcn", "vp", "vn") + tuple(f"vtap{tap}" for tap in range(8))


def shared_nodes(state):
    """The nodes of a whole-loop state that a deck with the clock chain as models also has."""
    names = {f"v(xpll.{net})" for net in SHARED_NETS}
    return {node: value for node, value in state.items()
            if node.lower() in names or any(node.lower().startswith(f"v(xpll.{block}") for block in SHARED_BLOCKS)}


def head(top_name, blocks, stimulus, stepping):
    """The lines that every closed-loop deck of a run starts with: top level, stimulus, breakpoints."""
    return [decks.top(top_name, blocks.behavioural, blocks.oscillator, blocks.drop, blocks.model),
            stimulus.lines(top_name), *(pacing(stimulus) if stepping.pacing else [])]


def free_state(setup, name, blocks, stimulus, stepping):
    """Every node voltage of the same deck with the filter left free, or None if it does not solve.

    With the filter's nodes held a few tens of millivolts apart, Newton fails at some differences and
    not at others on one deck, while from every node of a neighbouring operating point the held deck
    solves at once (note on the loop's operating point). The free deck is tried from the last whole
    state found at this corner, if any, then from each node set."""
    top_name = f"pll_{name}"
    known = setup.known.get(topology(blocks))
    tries = ([whole_nodeset(known, ())] if known else []) + list(blocks.guesses)
    for index, nodeset in enumerate(tries):
        body = "\n".join([
            *head(top_name, blocks, stimulus, stepping),
            nodeset,
            *stepping.options,
            ".control", "set filetype=ascii", "op", f"write {name}_free.raw", ".endc",
        ])
        (setup.folder / f"{name}_free.raw").unlink(missing_ok=True)
        try:
            spice.run(body, setup.folder, f"{name}_free{index}", setup.header, setup.netlist,
                      decks.behavioural_files(blocks.behavioural, blocks.oscillator, blocks.model))
            state = spice.first_point(setup.folder / f"{name}_free.raw")
        except spice.SimulationError as error:
            described = "the last whole state" if known and index == 0 else nodeset
            setup.note(f"run {name}: the deck with the filter free found no operating point from {described}: {error}")
            continue
        setup.known[topology(blocks)] = state
        return state
    return None


def starts(setup, name, blocks, stimulus, stepping, held):
    """Node sets, start options and what each is, for a run that solves its operating point, in
    the order tried: the shared nodes of the transistor runs' operating point, the references and
    rails alone, every node of this deck with the filter free, then the references and rails with
    gmin stepping. Runs at the other ratios go on side by side, and the free deck's state is kept
    as the corner's whole state, so before each way a whole state not tried yet goes first."""
    tried = []

    def ways():
        if setup.seed:
            yield whole_nodeset(setup.seed, held), "", "the transistor runs' operating point"
        yield from ((nodeset, "", nodeset) for nodeset in blocks.guesses)
        free_state(setup, name, blocks, stimulus, stepping)
        # Some operating points that Newton cannot start from any guess are found by gmin stepping
        # from one of them, so those are tried last.
        yield from ((nodeset, ".option noopiter", f"{nodeset} and .option noopiter") for nodeset in blocks.guesses)

    for way in ways():
        known = setup.known.get(topology(blocks))
        if known is not None and not any(known is state for state in tried):
            tried.append(known)
            yield whole_nodeset(known, held), "", "every node of a whole state"
        yield way


def transient(setup, name, blocks, stepping, stimulus, initial, stop, capture=False):
    """The deck of one closed-loop transient, tried with each way to start in turn until one starts.
    With capture, the run also writes every node, and its first point becomes the whole state that
    later runs of this corner start from; only a run of a few points should capture."""
    top_name = f"pll_{name}"
    columns = ["v(ref)", "v(fb)", "v(xpll.vcp)", "v(xpll.vcn)", "v(xpll.vp)", "v(xpll.vn)", "i(vsupply)"]
    if blocks.clock:
        columns.append("v(clkp)")
    start = dict(blocks.state or {})
    start.update({f"v({node})": value for node, value in initial.items()})
    conditions = " ".join(f"{node}={value:.6g}" for node, value in start.items())
    reasons = []
    ways = [("", "", "")] if blocks.state is not None else starts(setup, name, blocks, stimulus, stepping, start)
    for nodeset, start_option, described in ways:
        body = "\n".join([
            *head(top_name, blocks, stimulus, stepping),
            f".ic {conditions}" if conditions else "",
            nodeset,
            start_option,
            *stepping.options,
            f".tran {stepping.step} {stop:.6e} 0 {stepping.ceiling}" + (" uic" if blocks.state is not None else ""),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            *stepping.controls,
            # Only the written columns are kept, which saves 5 to 10% of the run's CPU; a capture keeps every node.
            *(() if capture else (f"save {' '.join(columns)}",)),
            "run",
            f"wrdata {name}.dat {' '.join(columns)}",
            *(("set filetype=ascii", f"write {name}_whole.raw") if capture else ()),
            ".endc",
        ])
        try:
            log = spice.run(body, setup.folder, name, setup.header, setup.netlist,
                            decks.behavioural_files(blocks.behavioural, blocks.oscillator, blocks.model))
            data = spice.table(setup.folder / f"{name}.dat", ["time"] + columns)
            if capture:
                setup.known[topology(blocks)] = spice.first_point(setup.folder / f"{name}_whole.raw")
            return log, data
        except spice.StartError as error:
            reasons.append(str(error))
            setup.note(f"run {name} found no initial solution with {described or 'no node set'}: {error}")
    raise spice.StartError(f"{name}: no initial solution with any node set: " + "; ".join(reasons))


def first_feedback_edge(setup, name, blocks, stimulus, initial, stop, after=0.0):
    """Time of the first fb edge after a given time, in a run with the reference held low."""
    held = Stimulus(**{**stimulus.__dict__, "reference_delay": 1.0})
    run = simulate(setup, name, blocks, held, initial, stop)
    edges = run.edges("fb", setup.vdd)
    edges = edges[edges > after]
    if edges.size == 0:
        raise spice.SimulationError(f"{name}: no fb edge by {stop * 1e9:.1f} ns")
    return float(edges[0])


def reference_delay(setup, name, blocks, stimulus, initial, feedback_edge, step):
    """Source delay that brings the first reference edge to the detector step ahead of the fb edge.

    A short run finds how late the reference drivers deliver the edge, since the detector's
    input load sets their delay."""
    wanted = feedback_edge - step
    trial = Stimulus(**{**stimulus.__dict__, "reference_delay": wanted})
    run = simulate(setup, name, blocks, trial, initial, wanted + 0.1e-9)
    arrived = run.edges("ref", setup.vdd)
    if arrived.size == 0:
        raise spice.SimulationError(f"{name}: the reference edge did not reach the detector")
    return wanted - (float(arrived[0]) - wanted)


def align(setup, name, blocks, stimulus, initial, stop, after=0.0, step=PHASE_STEP):
    """Reference delay that puts the first reference edge step ahead of the first fb edge at the detector."""
    edge = first_feedback_edge(setup, f"{name}_feedback", blocks, stimulus, initial, stop, after)
    return reference_delay(setup, f"{name}_reference", blocks, stimulus, initial, edge, step)


def judge_settling(setup, run, lock):
    """Lock, static phase error and spur from the last reference cycles of a settling run."""
    ref = run.edges("ref", setup.vdd)
    fb = run.edges("fb", setup.vdd)
    errors = measure.phase_errors(ref, fb)
    if errors.size < SETTLED_WINDOW + 8:
        raise measure.MeasureError(f"{run.name}: only {errors.size} reference cycles were compared")
    tail = errors[-SETTLED_WINDOW:]
    spread = float(tail.max() - tail.min())
    settled = spread < SETTLED_SPREAD
    setup.note(f"{run.name}: phase error {errors[0] * 1e12:+.1f} ps at the first edge, mean {tail.mean() * 1e12:+.2f} ps "
               f"and spread {spread * 1e12:.2f} ps over the last {SETTLED_WINDOW} cycles")

    begin = ref[-SETTLED_WINDOW - 1]
    window = run.time >= begin
    swing = run.vp[window] - run.vn[window]
    ripple = measure.tone_amplitude(run.time[window], swing, REFERENCE_HZ, periods=SETTLED_WINDOW)
    spur = measure.spur_dbc(ripple, lock.ring_gain, REFERENCE_HZ)
    setup.note(f"{run.name}: VP-VN ripple {ripple * 1e6:.2f} uV at the reference frequency, ring gain "
               f"{lock.ring_gain / 1e9:.2f} GHz/V, spur {spur:.1f} dBc")
    return settled, float(tail.mean()), spur, errors


def step_error_pct(measured, modelled, step):
    """Largest difference between two phase-error responses to the same step, as a share of the step.

    Both responses run from the reference edge that carries the step, one value a reference cycle."""
    count = min(len(measured), len(modelled))
    if count < SETTLED_WINDOW + 8:
        raise measure.MeasureError(f"only {count} reference cycles of the two responses can be compared")
    difference = np.abs(np.asarray(measured[:count]) - np.asarray(modelled[:count]))
    return 100 * float(difference.max()) / abs(step)


def model_parameters(lock, figures, ratio, code):
    """The loop model at this corner: the ring as the settling run's oscillator model sees it, the
    other blocks as measured.

    The regulator's gain and V0 are read off the vco sweep's VP-VN at the lock voltage, so the model
    locks at the swing where the settling run does."""
    swings = np.asarray(lock.swings) - lock.swing_offset
    gain = float(np.interp(lock.vd, lock.controls, np.gradient(swings, lock.controls)))
    v0 = float(np.interp(lock.vd, lock.controls, swings)) - gain * lock.vd
    return model.LoopParameters(
        f_ref=REFERENCE_HZ, ratio=ratio, reset_delay=figures.reset_delay, icp=figures.icp, icp_code=code,
        mismatch=figures.mismatch, r=figures.r, c1=figures.c1, c2=figures.c2, preset_tau=figures.preset_tau,
        gain=gain, regulator_pole=figures.regulator_pole, v0=v0, v0_tau=figures.v0_tau, swings=swings,
        frequencies=np.asarray(lock.frequencies), divider_delay=figures.divider_delay)


def start_offset(run, setup):
    """vd at the start of a settling run less its mean over the settled window.

    The run starts at the fit's lock voltage, which lies a fraction of a millivolt from where the
    run's own loop settles. That offset is a small frequency step on top of the phase step, so the
    model starts the same distance from its own lock."""
    ref = run.edges("ref", setup.vdd)
    swing = run.vcp - run.vcn
    settled = swing[run.time >= ref[-SETTLED_WINDOW - 1]]
    return float(swing[0] - settled.mean())


def model_agreement(setup, lock, figures, ratio, code, errors, offset):
    """step_error_pct of the model with this corner's parameters against a settling run's response."""
    params = model_parameters(lock, figures, ratio, code)
    modelled = model.step_response(params, PHASE_STEP, len(errors), offset).error
    error = step_error_pct(errors, modelled, PHASE_STEP)
    setup.note(f"model at ratio {ratio}: bandwidth {model.bandwidth(params) / 1e6:.2f} MHz, phase margin "
               f"{model.phase_margin(params):.1f} deg; its step response lies within {error:.2f}% of the step of "
               f"run settle{ratio} (first error {modelled[0] * 1e12:+.1f} ps, last {modelled[-1] * 1e12:+.2f} ps)")
    return error


def transistor_summary(setup, run, ratio):
    """Divide counts, and the change of phase error and control over the ten-cycle transistor run."""
    ref = run.edges("ref", setup.vdd)
    fb = run.edges("fb", setup.vdd)
    clock = run.edges("clkp", setup.vdd)
    fb = fb[fb > ref[0] - 0.5 * PERIOD]
    counts = [int(np.count_nonzero((clock > start) & (clock <= stop))) for start, stop in zip(fb[:-1], fb[1:])]
    count_ok = len(counts) >= 9 and all(count == ratio for count in counts)
    errors = measure.phase_errors(ref, fb)
    before = [float(np.interp(edge - 20e-12, run.time, run.vcp - run.vcn)) for edge in ref]
    setup.note(f"{run.name}: {len(counts)} fb periods of {sorted(set(counts))} clkp cycles (ratio {ratio}); "
               f"phase error {errors[0] * 1e12:+.1f} ps to {errors[-1] * 1e12:+.1f} ps; "
               f"vd {before[0] * 1e3:.2f} mV to {before[-1] * 1e3:.2f} mV")
    return count_ok, errors[-1] - errors[0], before[-1] - before[0]


def judge_transistors(setup, lagging, leading, ratio):
    """Right count in both runs, and a correction of the right sign.

    The two runs start with fb lagging and leading the reference by the same step. Any frequency
    error of the start is common to both, so the sign is read from their difference: the lagging
    run must raise vd more, and pull its fb edge earlier, than the leading one."""
    count_lag, moved_lag, rise_lag = transistor_summary(setup, lagging, ratio)
    count_lead, moved_lead, rise_lead = transistor_summary(setup, leading, ratio)
    sign_ok = rise_lag - rise_lead > 0 and moved_lag - moved_lead < 0
    setup.note(f"correction: vd rose {(rise_lag - rise_lead) * 1e3:+.2f} mV more, and the phase error moved "
               f"{(moved_lag - moved_lead) * 1e12:+.2f} ps more, with fb lagging than with fb leading")
    return count_lag and count_lead, sign_ok


def power_mw(setup, run, cycles=8):
    stop = run.time[-1]
    window = run.time >= stop - cycles * PERIOD
    if np.count_nonzero(window) < 2 or not np.all(np.isfinite(run.supply[window])):
        raise spice.SimulationError(f"{run.name}: the supply current of the last {cycles} cycles can't be read")
    current = np.trapezoid(run.supply[window], run.time[window]) / (run.time[window][-1] - run.time[window][0])
    return current * setup.vdd * 1e3


def settling_run(setup, args, lock, ratio, figures):
    """The settling run at one ratio: the lock voltage with a phase step, until the step has settled,
    and the loop model with this corner's measured blocks on the same step."""
    name = f"settle{ratio}" + ("_ring" if args.ring_rate else "")
    lock = dataclasses.replace(lock)  # its swing offset is this run's own
    oscillator = lock.oscillator_parameters(ratio)
    behavioural = {block: "" for block in filter(None, args.behavioural.split(","))}
    stepping, model = EDGES, decks.OSCILLATOR_MODELS[0]
    if args.ring_rate:
        stepping, model = RING_RATE, decks.OSCILLATOR_MODELS[1]
    if args.full_rate_models:
        behavioural.update(ring=lock.ring_parameters(), buf="", div=f"ratio={ratio} delay={lock.divider_delay:.4e}", cnt="")
        oscillator, stepping = None, RING_RATE
    blocks = Blocks(behavioural, oscillator, stepping, model, guesses=tuple(guesses(lock)))
    # The models drive no transistor clock chain, so the kit loads would only slow the run.
    stimulus = Stimulus(band=lock.band, ratio=ratio, loads=False)
    initial = {**lock.filter_conditions(), **DETECTOR_HOLD}
    if oscillator is not None:
        held = Stimulus(**{**stimulus.__dict__, "reference_delay": 1.0})
        start = simulate(setup, f"{name}_rails", blocks, held, initial, 10e-12, capture=True)
        lock.swing_offset = lock.swing - float(start.vp[0] - start.vn[0])
        blocks.oscillator = lock.oscillator_parameters(ratio)
        setup.note(f"{name}: the regulator holds VP-VN {lock.swing_offset * 1e3:+.2f} mV off the vco sweep's value with "
                   f"the model's DC load, so the model's table is moved by that much")
    stimulus.reference_delay = align(setup, f"{name}_align", blocks, stimulus, initial, 8e-9)
    run = simulate(setup, name, blocks, stimulus, initial, stimulus.reference_delay + args.settle)
    setup.note(f"run {name} holds {blocks.describe()}; it gives spe_ps, spur_dbc and the settling part of "
               f"locked at ratio {ratio}")
    settled, spe, spur, errors = judge_settling(setup, run, lock)
    offset = start_offset(run, setup)
    setup.note(f"{name}: vd starts {offset * 1e3:+.3f} mV from its settled value, and the model starts as far "
               "from its own lock")
    agreement = model_agreement(setup, lock, figures.result(), ratio, stimulus.icp, errors, offset)
    return settled, spe, spur, agreement


def transistor_state(setup, lock, stimulus):
    """Node voltages to start the transistor run from.

    The clocked stages of buffer, divider and counter have no operating point, so it is found
    without them and with one ring node pinned, and the run starts from it with those stages
    discharged; the divider's reset then sets their state."""
    blocks = Blocks(drop=("buf", "div", "cnt"))
    top_name = "pll_state"
    conditions = " ".join(f"v({node})={value:.6g}" for node, value in lock.filter_conditions().items())

    def body(pins, nodeset):
        return "\n".join([
            decks.top(top_name, {}, None, blocks.drop),
            stimulus.lines(top_name),
            f".ic {conditions} {pins}",
            nodeset,
            ".tran 1p 1p 0 1p",
            ".control", "set filetype=ascii", "run", "write state.raw", ".endc",
        ])

    state, pins = spice.operating_state(body, setup.folder, "cycles_state", setup.header, setup.netlist,
                                        prefix="xpll.", nodesets=guesses(lock), band=lock.band)
    setup.note(f"transistor run starts from an operating point with the ring held at {pins}")
    return state


def feedback_and_drivers(setup, run, after, source_edge):
    """First fb edge after a given time, and how late the reference drivers deliver an edge of the
    reference source, from one run whose only source edge comes after that fb edge."""
    feedback = run.edges("fb", setup.vdd)
    feedback = feedback[feedback > after]
    if feedback.size == 0 or feedback[0] >= source_edge:
        raise spice.SimulationError(f"{run.name}: no fb edge between {after * 1e9:.2f} and {source_edge * 1e9:.2f} ns")
    arrived = run.edges("ref", setup.vdd)
    arrived = arrived[arrived > source_edge]
    if arrived.size == 0:
        raise spice.SimulationError(f"{run.name}: the reference edge did not reach the detector")
    return float(feedback[0]), float(arrived[0] - source_edge)


def transistor_runs(setup, args, lock, stop_cycles, steps=(PHASE_STEP,), state=None):
    """Every block as transistors, started at the lock voltage with each phase step, side by side.

    One run finds the first fb edge after the divider's reset, which comes a few clocks after it,
    and then times the reference drivers on a source edge half a reference period after the reset.
    The drivers' delay does not depend on the detector's state, so each run with a phase step only
    moves the source edge."""
    stimulus = Stimulus(band=lock.band, ratio=args.ratio, reset_release=RESET_RELEASE)
    blocks = Blocks(stepping=TRANSISTORS, clock=True, state=state or transistor_state(setup, lock, stimulus))
    initial = lock.filter_conditions()
    timing = RESET_RELEASE + PERIOD / 2
    probe = Stimulus(**{**stimulus.__dict__, "reference_delay": timing})
    run = simulate(setup, "cycles_feedback", blocks, probe, initial, timing + 0.1e-9)
    edge, lateness = feedback_and_drivers(setup, run, RESET_RELEASE, timing)
    setup.note(f"run cycles_feedback: first fb edge at {edge * 1e9:.4f} ns, reference drivers {lateness * 1e12:.2f} ps late")

    def one(step):
        tag = "lag" if step > 0 else "lead"
        delay = edge - step - lateness
        timed = Stimulus(**{**stimulus.__dict__, "reference_delay": delay})
        return simulate(setup, f"cycles_{tag}", blocks, timed, initial, delay + stop_cycles * PERIOD + 0.2e-9)

    with ThreadPoolExecutor(len(steps)) as pool:
        return list(pool.map(one, steps))


def ratios(text):
    values = tuple(sorted({int(word) for word in text.split(",") if word.strip()}))
    if not values or set(values) - set(decks.RATIOS):
        raise argparse.ArgumentTypeError(f"ratios must be some of {sorted(decks.RATIOS)}, comma-separated")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--ratio", type=int, default=TRANSISTOR_RATIO, choices=sorted(decks.RATIOS),
                        help="ratio of the transistor runs and of --full")
    parser.add_argument("--settle-ratios", type=ratios, default=SETTLE_RATIOS, help="ratios of the settling runs")
    parser.add_argument("--behavioural", default="", help="blocks also held behavioural in the settling run, comma-separated")
    parser.add_argument("--ring-rate", action="store_true",
                        help="settling runs on the oscillator model at the ring's rate, at a fixed 3 ps step")
    parser.add_argument("--full-rate-models", action="store_true",
                        help="ring, buffer, divider and counter as separate models at the ring's rate")
    parser.add_argument("--skip-transistors", action="store_true", help="settling runs only, while blocks are built")
    parser.add_argument("--skip-settle", action="store_true", help="transistor run only, while blocks are built")
    parser.add_argument("--nominal-oscillator", action="store_true", help="oscillator model from nominal figures, not fitted")
    parser.add_argument("--full", action="store_true", help="the whole loop on transistors until settled, in place of both runs")
    parser.add_argument("--settle", type=float, default=0.45e-6, help="length of the settling run, s")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs that go on at once")
    args = parser.parse_args(argv)

    header, netlist, folder = spice.environment()
    setup = Setup(header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?"))
    spice.share(args.jobs, "loop")
    settle_ratios = () if args.skip_settle or args.full else args.settle_ratios
    needed = sorted(set(settle_ratios) | {args.ratio})

    # the other blocks for the loop model, measured while the oscillator is fitted
    measuring = ThreadPoolExecutor(1)
    figures = None
    if settle_ratios:
        figures = measuring.submit(blocks.measure, header, netlist, folder / "blocks", setup.vdd, BLOCKS_BAND)

    # oscillator at this corner, a lock point for each ratio
    if args.nominal_oscillator:
        locks = {ratio: vco.nominal(ratio * REFERENCE_HZ, setup.vdd) for ratio in needed}
        setup.note("oscillator model: nominal figures, not fitted to transistors")
    else:
        fits = vco.fit(setup, [ratio * REFERENCE_HZ for ratio in needed])
        locks = {ratio: fits[ratio * REFERENCE_HZ] for ratio in needed}
    for ratio, lock in locks.items():
        setup.note(f"lock point at ratio {ratio}: band {lock.band}, vd {lock.vd * 1e3:+.1f} mV, VP-VN {lock.swing * 1e3:.1f} mV, "
                   f"Kvco {lock.kvco / 1e9:.2f} GHz/V, ring gain {lock.ring_gain / 1e9:.2f} GHz/V")

    if args.full:
        run, = transistor_runs(setup, args, locks[args.ratio], round(args.settle / PERIOD))
        settled, spe, spur, _ = judge_settling(setup, run, locks[args.ratio])
        count_ok, _, _ = transistor_summary(setup, run, args.ratio)
        print("note: run cycles holds every block as transistors for the whole settling")
        print(f"locked = {int(settled and count_ok)}")
        print(f"spe_ps = {spe * 1e12:.3f}")
        print(f"spur_dbc = {spur:.2f}")
        print(f"power_mw = {power_mw(setup, run):.4f}")
        print(f"cpu_minutes = {spice.spent() / 60:.1f}")
        return 0

    # The transistor runs' operating point comes first: its nodes of bias, regulator, pump, filter and
    # detector also start the settling runs (note on the loop's operating point).
    state = None
    if not args.skip_transistors:
        lock = locks[args.ratio]
        state = transistor_state(setup, lock, Stimulus(band=lock.band, ratio=args.ratio, reset_release=RESET_RELEASE))
        setup.seed = shared_nodes(state)

    # The settling runs and the transistor runs all start from the fit, so they go on side by side.
    with ThreadPoolExecutor(len(settle_ratios) + 2) as pool:
        cycles = None
        if not args.skip_transistors:
            cycles = pool.submit(transistor_runs, setup, args, locks[args.ratio], 10, (PHASE_STEP, -PHASE_STEP), state)
        settles = {ratio: pool.submit(settling_run, setup, args, locks[ratio], ratio, figures) for ratio in settle_ratios}
        settles = {ratio: future.result() for ratio, future in settles.items()}
        transistors_ok = False
        if cycles is not None:
            lagging, leading = cycles.result()
            count_ok, sign_ok = judge_transistors(setup, lagging, leading, args.ratio)
            transistors_ok = count_ok and sign_ok

    if cycles is None:
        setup.note("the ten-cycle transistor runs were not made, so locked is 0")
    else:
        print(f"note: runs cycles_lag and cycles_lead hold every block as transistors at ratio {args.ratio}; they give "
              "the count and sign part of locked at every ratio, and cycles_lag gives power_mw")
        print(f"power_mw = {power_mw(setup, lagging):.4f}")
    if not settles:
        setup.note("the settling runs were not made, so locked is 0 and spe_ps and spur_dbc are not given")
        print("locked = 0")
    for ratio, (settled, spe, spur, _) in settles.items():
        setup.note(f"ratio {ratio}: {'settled' if settled else 'not settled'} in run settle{ratio}, static phase error "
                   f"{spe * 1e12:+.3f} ps, spur {spur:.2f} dBc")
    for settled, _, _, _ in settles.values():
        print(f"locked = {int(settled and transistors_ok)}")
    for _, spe, _, _ in settles.values():
        print(f"spe_ps = {spe * 1e12:.3f}")
    for _, _, spur, _ in settles.values():
        print(f"spur_dbc = {spur:.2f}")
    if settles:
        print("note: step_error_pct compares the loop model, with this corner's blocks measured by mallard.blocks, "
              "with each settling run on its 50 ps step")
    for _, _, _, agreement in settles.values():
        print(f"step_error_pct = {agreement:.3f}")
    if figures is not None:
        for line in figures.result().lines():
            setup.note(f"measured by mallard.blocks: {line}")
    measuring.shutdown()
    setup.note(f"ngspice CPU of the bench: {spice.spent() / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
