"""The oscillator at one corner: regulator, bias and ring on transistors, and the model fitted to them."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from mallard import spice

CONTROLS = (-0.2, -0.1, 0.0, 0.1, 0.2)
FILTER_NODES = ("xpll.vcp", "xpll.vcn", "xpll.xlf.zp", "xpll.xlf.zn")
# References and rails whose values at this corner steer the closed loop's operating point.
REFERENCE_NODES = ("vref0", "nbias", "vcm", "vp", "vn")


@dataclass
class Lock:
    """A band and control at which the ring runs at the target, and the fitted model around it."""

    band: int
    vd: float
    vcm: float
    swings: np.ndarray
    frequencies: np.ndarray
    controls: np.ndarray
    current: float
    current_slope: float
    divider_delay: float = 40e-12
    swing_offset: float = 0.0
    references: dict = field(default_factory=dict)

    @property
    def swing(self):
        return float(np.interp(self.vd, self.controls, self.swings))

    @property
    def kvco(self):
        slope = np.gradient(self.frequencies, self.controls)
        return float(np.interp(self.vd, self.controls, slope))

    @property
    def ring_gain(self):
        slope = np.gradient(self.frequencies, self.swings)
        return float(np.interp(self.swing, self.swings, slope))

    def ring_parameters(self):
        """The model's table, with its swings moved by swing_offset: the difference between the rails
        that the regulator holds for the ring and for the model's DC load at the same control."""
        order = np.argsort(self.swings)
        shifted = self.swings - self.swing_offset
        words = [f"s{index + 1}={shifted[point]:.6f} f{index + 1}={self.frequencies[point]:.6e}"
                 for index, point in enumerate(order)]
        return " ".join(words) + f" i0={self.current:.6e} gi={self.current_slope:.6e}"

    def oscillator_parameters(self, ratio):
        return self.ring_parameters() + f" ratio={ratio} delay={self.divider_delay:.4e}"

    def filter_conditions(self):
        high, low = self.vcm + 0.5 * self.vd, self.vcm - 0.5 * self.vd
        return dict(zip(FILTER_NODES, (high, low, high, low)))


def nominal(target, vdd=0.7):
    """A model with the plan's figures, for closing the loop before the transistors are fitted."""
    controls = np.array(CONTROLS)
    swings = 0.45 + 0.13 * controls
    frequencies = target * (1 + 4.0 * (swings - 0.45) + 0.02)
    vd = float(np.interp(target, frequencies, controls))
    return Lock(4, vd, 0.5 * vdd, swings, frequencies, controls, 0.6e-3, 3e-3)


SWEEP = """
vsupply vdd 0 {{vdd}}
vsupplyx vddx 0 {{vdd}}
ven en 0 {{vdd}}
vpreset preset 0 0
{bands}

* references and control about the bias block's common mode
xbias vdd 0 en preset vcm vref0 nbias vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_bias
vcontrol vd 0 {control}
ecp vcp half vcm 0 1
ehalf half 0 vd 0 0.5
ecn vcn 0 vcm half 1

* regulator, ring and buffer with its output loads
xreg vdd 0 vcp vcn vref0 vcm nbias en vp vn mr_reg
vsense vp vpload 0
xring vdd 0 vpload vn band0 band1 band2 ph1 ph2 ph3 mr_ring
{buffer}
xloadp1 0 vddx clkp loadp1 INVx4_ASAP7_75t_R
xloadp2 0 vddx clkp loadp2 INVx4_ASAP7_75t_R
xloadn1 0 vddx clkn loadn1 INVx4_ASAP7_75t_R
xloadn2 0 vddx clkn loadn2 INVx4_ASAP7_75t_R
cwirep clkp 0 {{0.15f*wire}}
cwiren clkn 0 {{0.15f*wire}}
{conditions}
{analysis}
"""
BUFFER = "xbuf vdd 0 ph1 vpload vn clkp clkn mr_buf"
# The buffer's clocked stages have no operating point of their own, so the state is found without
# them, with kit inverters as the ring's load, and the runs start from it.
STAND_IN = """xopstand1 0 vddx ph1 opstand1 INVx1_ASAP7_75t_R
xopstand2 0 vddx ph1 opstand2 INVx1_ASAP7_75t_R
ropstandp clkp 0 1meg
ropstandn clkn 0 1meg"""
# Node sets steer the references past their start-up states for the operating point.
GUESSES = ".nodeset v(vref0)=0.456 v(nbias)=0.29 v(vcm)=0.35 v(vp)=0.555 v(vn)=0.1"
# With the ring held, which start solves moves with small changes to the circuit: with the band
# weights of 45:94:196 the typical node set failed at ss_cold with every ring hold, and no node set,
# or gmin stepping from the typical one, solved (note on the loop's operating point).
STATE_NODESETS = (GUESSES, "", GUESSES + "\n.option noopiter")
# A run starts from the operating point with the buffer discharged, which upsets the rails for a few
# nanoseconds, so the first point is held through a lead-in that is not measured.
LEAD = 6e-9
SEGMENT = 6e-9
SETTLE = 2e-9
CYCLES = 10
# The band scan only picks bands, so it counts fewer cycles in shorter segments.
SCAN_CYCLES = 5
SCAN_SEGMENT = 4.2e-9
# Lowest frequency in a band's sweep, as a share of its middle, that a segment must hold
SWEEP_FLOOR = 0.8
# The fit steps at 3 ps, 53 steps a cycle at 6.3 GHz. Against 2 ps it moved the frequencies of a
# sweep at tt by 0.04% at most and the swings by less than 0.01 mV.
FIT_STEP = "3p"
# Runs side by side: the scan's two halves, or the sweeps of up to three bands (one for each ratio).
WORKERS = 3


def band_sources(bands, times=None):
    """Band bits, static for one band or stepped at the given times for several."""
    if times is None:
        return "\n".join(f"vband{bit} band{bit} 0 {{{(bands >> bit) & 1}*vdd}}" for bit in range(3))
    lines = []
    for bit in range(3):
        levels = [(band >> bit) & 1 for band in bands]
        points = [f"0 {{{levels[0]}*vdd}}"]
        for time, before, after in zip(times[1:], levels, levels[1:]):
            points += [f"{time:.4e} {{{before}*vdd}}", f"{time + 100e-12:.4e} {{{after}*vdd}}"]
        lines.append(f"vband{bit} band{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def deck(bands, control, buffer, conditions, analysis):
    return SWEEP.format(bands=bands, control=control, buffer=buffer, conditions=conditions, analysis=analysis)


def operating_state(setup, band):
    """Node voltages of bias, regulator and ring at the start of a run, found without the buffer."""
    analysis = ".tran 1p 1p 0 1p\n.control\nset filetype=ascii\nrun\nwrite state.raw\n.endc"

    def body(pins, nodeset):
        return deck(band_sources(band), 0.0, STAND_IN, f"{nodeset}\n.ic {pins}", analysis)

    state, pins = spice.operating_state(body, setup.folder, "vco_state", setup.header, setup.netlist, nodesets=STATE_NODESETS,
                                        band=band)
    setup.note(f"vco operating point found with the ring held at {pins}")
    return {node: value for node, value in state.items() if "opstand" not in node}


def measure_points(setup, name, points, state, segment=SEGMENT, cycles=CYCLES, step="2p"):
    """Frequency, VP-VN, ring current and common mode at each (band, control) point, one segment a point."""
    starts = [LEAD + index * segment for index in range(len(points))]
    bands = [band for band, _ in points]
    controls = [control for _, control in points]
    shape = ["0 {:.4f}".format(controls[0])]
    for index, (start, control) in enumerate(zip(starts, controls)):
        shape += [f"{start + (100e-12 if index else 0):.4e} {control:.4f}", f"{start + segment:.4e} {control:.4f}"]
    sources = band_sources(bands[0]) if len(set(bands)) == 1 else band_sources(bands, [0.0] + starts[1:])
    conditions = ".ic " + " ".join(f"{node}={value:.6g}" for node, value in state.items())
    # The kit's gate currents fail the default 1 pA test at the control's breakpoints now and then.
    lines = [".option abstol=1e-10", f".tran {step} {starts[-1] + segment:.4e} 0 {step} uic", ".control", "run",
             "let railswing = v(vpload) - v(vn)"]
    for index, start in enumerate(starts):
        begin, end = start + SETTLE, start + segment
        lines += [f"meas tran first{index} when v(clkp)={{0.5*vdd}} rise=1 from={begin:.4e} to={end:.4e}",
                  f"meas tran edges{index} when v(clkp)={{0.5*vdd}} rise={cycles + 1} from={begin:.4e} to={end:.4e}",
                  f"let frequency{index} = {cycles}/(edges{index}-first{index})",
                  f"meas tran swing{index} avg railswing from=$&first{index} to=$&edges{index}",
                  f"meas tran ring{index} avg i(vsense) from=$&first{index} to=$&edges{index}",
                  f"meas tran common{index} avg v(vcm) from=$&first{index} to=$&edges{index}",
                  f"print frequency{index} swing{index} ring{index} common{index}"]
    lines.append(".endc")
    body = deck(sources, f"pwl({' '.join(shape)})", BUFFER, conditions, "\n".join(lines))
    log = spice.run(body, setup.folder, name, setup.header, setup.netlist)
    setup.note(f"run {name}: {(starts[-1] + segment) * 1e9:.1f} ns simulated in {log.cpu:.0f} s of ngspice CPU")
    names = [f"{kind}{index}" for index in range(len(points)) for kind in ("frequency", "swing", "ring", "common")]
    found = spice.values(log, names)
    return [tuple(found[f"{kind}{index}"] for kind in ("frequency", "swing", "ring", "common")) for index in range(len(points))]


def measure_segments(setup, name, band, controls, state):
    """Frequency, VP-VN, ring current and common mode at each control of one band."""
    return measure_points(setup, name, [(band, control) for control in controls], state)


def scan(setup, state, bands=range(8)):
    """Every band at vd = 0, in two runs side by side that step through the bands."""
    bands = list(bands)
    halves = [bands[:len(bands) // 2], bands[len(bands) // 2:]]
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = pool.map(lambda part: measure_points(setup, f"vco_scan{part[0]}", [(band, 0.0) for band in part], state,
                                                    SCAN_SEGMENT, SCAN_CYCLES, FIT_STEP), [part for part in halves if part])
        middle = dict(zip(bands, [point for row in rows for point in row]))
    for band, (frequency, swing, ring, _) in middle.items():
        setup.note(f"vco band {band} at vd 0: {frequency / 1e9:.4f} GHz, VP-VN {swing * 1e3:.1f} mV, ring {ring * 1e3:.3f} mA")
    return middle


def lock_point(band, results, target, state):
    """The lock voltage for target in a swept band, and the model's table over that band."""
    controls = np.array(CONTROLS)
    frequencies, swings, ring, common = (np.array(column) for column in zip(*results))
    if np.any(np.diff(frequencies) <= 0) or np.any(np.diff(swings) <= 0):
        raise spice.SimulationError(f"band {band}: frequency or VP-VN does not rise with the control")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise spice.SimulationError(f"band {band} spans {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz, "
                                    f"which misses the target {target / 1e9:.4f} GHz")
    vd = float(np.interp(target, frequencies, controls))
    slope, _ = np.polyfit(swings, ring, 1)
    middle_index = len(CONTROLS) // 2
    references = {node: state[f"v({node})"] for node in REFERENCE_NODES if f"v({node})" in state}
    return Lock(band, vd, float(common[middle_index]), swings, frequencies, controls, float(ring[middle_index]),
                float(slope), references=references)


@dataclass
class Survey:
    """Every band at vd = 0 (frequency, VP-VN, ring current, common mode), and the swept bands at each control."""

    middle: dict
    sweeps: dict
    locks: dict


def fit(setup, targets, bands=range(8)):
    """For each target, the band whose middle lies nearest it, with frequency and current fitted over its control range."""
    return survey(setup, targets, bands).locks


def survey(setup, targets, bands=range(8)):
    """The band scan and the sweeps of the bands that fit() chooses, with fit()'s lock points."""
    state = operating_state(setup, 0)
    middle = scan(setup, state, bands)
    chosen = {target: min(middle, key=lambda code: abs(middle[code][0] - target)) for target in targets}
    swept = sorted(set(chosen.values()))

    def sweep(band):
        # Segments hold CYCLES cycles at the bottom of the band's control range, with a margin.
        segment = SETTLE + (CYCLES + 1.5) / (SWEEP_FLOOR * middle[band][0])
        return measure_points(setup, f"vco_b{band}_sweep", [(band, control) for control in CONTROLS], state, segment,
                              step=FIT_STEP)

    with ThreadPoolExecutor(WORKERS) as pool:
        sweeps = dict(zip(swept, pool.map(sweep, swept)))
    for band in swept:
        for vd, (frequency, swing, _, _) in zip(CONTROLS, sweeps[band]):
            setup.note(f"vco band {band} at vd {vd * 1e3:+.0f} mV: {frequency / 1e9:.4f} GHz, VP-VN {swing * 1e3:.1f} mV")
    locks = {target: lock_point(chosen[target], sweeps[chosen[target]], target, state) for target in targets}
    return Survey(middle, sweeps, locks)
