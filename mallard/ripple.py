"""Ring frequency under 1% ripple on VDD and on ground, the runs of both rails side by side."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mallard import measure, spice, vco
from mallard.spice import ROOT

DECK = ROOT / "bench/ripple.sp"
RAILS = {"vdd": 0, "gnd": 1}
BAND = 4
VDCTL = 0.03
# Both runs start from the operating point with the ring held at one node, so the ripple can start
# after a short lead. From a power-up, V0 was still drifting by 0.01% in 20 ns after 0.3 us.
LEAD = 20e-9
# mr_reg's sense divider (Rd1 17.54k, Rd2 146k, Rd3 60.4k): the vp amplifier holds k = vrefp, so VP's
# target is vrefp / K_VP, and the vn amplifier holds VN at m + vosn, with m = M_VP VP. Both are ratios.
K_VP = (146 + 60.4) / (17.54 + 146 + 60.4)
M_VP = 60.4 / (17.54 + 146 + 60.4)
# Below this frequency a ripple period is long against the regulator's settling, and the response
# is read from a rising and a falling 1% step on each rail, all four runs from the same state (note
# on the ripple bench's step response). Half their difference is the ring's linear response, without
# the part that a one-sided step rectifies and without the regulator's start tail, which both carry.
# STEP_SPAN is the run after the step; the response must be settled in its second half, where its
# final value is read.
STEP_READ_HZ = 5e6
STEP_SPAN = 60e-9
# The step rises over 0.2 ns from tup, so the response's time runs from the ramp's middle.
STEP_RAMP = 0.2e-9
# The two runs of a rail are one run until the step, so their edges then agree to this.
SAME_EDGE = 1e-14
# Over the span's last two quarters the response may move by this much (0.005 points, a quarter of
# what the 1 MHz figures may differ by between methods), or it has not settled.
SETTLED = 5e-5
# A 1% DC step is read against a run without it from the same state, over the same cycles. After
# the held operating point is released the ring's frequency still drifts and rings, at ss and -40 C
# with fast passives near 550 MHz for some 40 ns, which a 20-cycle window of one run read as up to
# 0.58% (note on the regulator's grid); both runs carry that alike, so their difference is the step's.
DC_SETTLE = 20e-9
DC_CYCLES = 20
OPERATING = ("op_vp", "op_vn", "op_vdd", "op_vss", "op_vrefp", "op_po", "op_pta", "op_no", "op_nta", "op_nls")


def operating_figures(op, vosn):
    """The regulator's operating point before the ripple, in mV: each rail against its target, each pass
    device's drain-source voltage, and each amplifier's output against the nodes that bound its range."""
    vp_target = op["op_vrefp"] / K_VP
    vn_target = M_VP * vp_target + vosn
    return {
        "vp_mv": 1e3 * op["op_vp"],
        "vp_target_mv": 1e3 * vp_target,
        "vn_mv": 1e3 * op["op_vn"],
        "vn_target_mv": 1e3 * vn_target,
        "vp_pass_vds_mv": 1e3 * (op["op_vdd"] - op["op_vp"]),
        "vn_pass_vds_mv": 1e3 * (op["op_vn"] - op["op_vss"]),
        "po_top_mv": 1e3 * (op["op_vdd"] - op["op_po"]),
        "po_bottom_mv": 1e3 * (op["op_po"] - op["op_pta"]),
        "no_top_mv": 1e3 * (op["op_nta"] - op["op_no"]),
        "no_bottom_mv": 1e3 * (op["op_no"] - op["op_nls"]),
    }


def setting(name, default=None):
    """A number from SIGNOFF_<NAME>, or the default when there is one."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None or not text.strip():
        if default is None:
            raise spice.SimulationError(f"SIGNOFF_{name.upper()} is not set")
        return default
    try:
        return float(text)
    except ValueError:
        raise spice.SimulationError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None


def body(rail, ripple_hz, band, vdctl, state, offsets=(0.0, 0.0), span=None, polarity=1):
    """bench/ripple.sp for one rail, started from state, without its title line and .end. With span,
    the deck's ripple_hz is 0 (a 1% step, falling for polarity -1), the run goes on for span after the
    step, and it writes ph1 and the crossing level for the step response. A DC run (ripple_hz 0)
    writes them too, and polarity 0 makes it the run without a step."""
    lines = DECK.read_text().split("\n")[1:]
    text = "\n".join(lines)
    parameters = (f".param rail={RAILS[rail]} ripple_hz={0 if span else ripple_hz:.6g} band={band} vdctl={vdctl:.6g} "
                  f"vosp={offsets[0]:.6g} vosn={offsets[1]:.6g} tramp=0 tup={LEAD:.6g} polarity={polarity:d}")
    text, count = re.subn(r"(?m)^\.param rail=.*$", parameters, text)
    if count != 1:
        raise spice.SimulationError(f"{DECK.name} holds {count} lines that set rail, not one")
    settle = span if span else DC_SETTLE if ripple_hz == 0 else None
    if settle:
        text, count = re.subn(r"(?m)^\.param tsettle=.*$", f".param tsettle={settle:.6g}", text)
        if count != 1:
            raise spice.SimulationError(f"{DECK.name} holds {count} lines that set tsettle, not one")
    if span or ripple_hz == 0:
        text, count = re.subn(r"(?m)^run$", f"run\nset wr_singlescale\nset wr_vecnames\n"
                              f"wrdata {run_name(rail, span, polarity)}_edges.dat v(ph1) v(mid)", text, count=1)
        if count != 1:
            raise spice.SimulationError(f"{DECK.name} has no run line in its control section")
    text, count = re.subn(r"(?m)^\.end\s*\Z", "", text.rstrip() + "\n")
    if count != 1:
        raise spice.SimulationError(f"{DECK.name} does not end with .end")
    conditions = ".ic " + " ".join(f"{node}={value:.6g}" for node, value in state.items())
    text, count = re.subn(r"(?m)^(\.tran .* uic)$", lambda match: f"{conditions}\n{match.group(1)}", text)
    if count != 1:
        raise spice.SimulationError(f"{DECK.name} holds {count} .tran lines with uic, not one")
    return text


def run_name(rail, span=None, polarity=1):
    if polarity == 0:
        return "ripple_quiet"
    if not span:
        return f"ripple_{rail}"
    return f"ripple_{rail}_{'rise' if polarity > 0 else 'fall'}"


def agreeing_edges(first, second, start, what):
    """Two runs' rising edges as arrays, checked finite, and their common count; the runs are one run
    until start, so their edges before it must agree to SAME_EDGE."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise measure.MeasureError("an edge time is not finite")
    count = min(first.size, second.size)
    before = second[:count] < start
    if not before.any() or np.max(np.abs(first[:count][before] - second[:count][before])) > SAME_EDGE:
        raise measure.MeasureError(f"the runs {what} differ before it")
    return first, second, count


def response_from_steps(rising, falling, ripple_hz, start=LEAD, span=STEP_SPAN):
    """Ring frequency change in % at ripple_hz for 1% ripple, from the rising edges of a run with a
    rising 1% step at start and of the same run with a falling one.

    From the step the rising run's edges lead the falling run's by 2 D(t), where D is the integral of
    the relative frequency change y(t) that is linear in the step (in time, since both run at the same
    frequency before it). The final value y_inf is the slope of D over the span's second half, and with
    E = D - y_inf t the response is H = y_inf + jw (E(T) e^-jwT + jw integral_0^T E e^-jwt dt), exact
    for a response settled by T."""
    rising, falling, count = agreeing_edges(rising, falling, start, "with a rising and a falling step")
    origin = start + STEP_RAMP / 2
    first = np.searchsorted(falling, start - 1e-9)
    if first >= count or min(rising[count - 1], falling[count - 1]) < origin + span:
        raise measure.MeasureError(f"the runs' edges stop before the step's span of {span * 1e9:.0f} ns")
    ahead = 0.5 * (falling[first:count] - rising[first:count])
    time = 0.5 * (falling[first:count] + rising[first:count]) - origin
    keep = (time >= 0) & (time <= span)
    time, ahead = time[keep], ahead[keep]
    late = time >= span / 2
    if late.sum() < 20:
        raise measure.MeasureError(f"only {late.sum()} edges in the span's second half")
    final, _ = np.polyfit(time[late], ahead[late], 1)
    quarter = time >= 3 * span / 4
    early_slope = np.polyfit(time[late & ~quarter], ahead[late & ~quarter], 1)[0]
    late_slope = np.polyfit(time[quarter], ahead[quarter], 1)[0]
    if abs(early_slope - late_slope) > SETTLED:
        raise measure.MeasureError(f"the step response has not settled in {span * 1e9:.0f} ns: its slope is "
                                   f"{early_slope:.3g} and then {late_slope:.3g}")
    excess = ahead - final * time

    # the response's integral from 0: E is 0 at the step's middle
    time = np.concatenate(([0.0], time))
    excess = np.concatenate(([0.0], excess))
    omega = 2 * np.pi * ripple_hz
    settled = float(np.mean(excess[1:][late]))
    integral = np.trapezoid(excess * np.exp(-1j * omega * time), time)
    response = final + 1j * omega * (settled * np.exp(-1j * omega * time[-1]) + 1j * omega * integral)
    return 100 * abs(response)


def step_against_quiet(stepped, quiet, start=LEAD, settle=DC_SETTLE, cycles=DC_CYCLES):
    """Ring frequency change in % for a 1% DC step at start: the mean frequency over cycles whole cycles
    from the first rising edge settle after the step, in the run with the step, against the same
    cycles of the run without it. The two runs are one run until the step."""
    stepped, quiet, count = agreeing_edges(stepped, quiet, start, "with and without the step")
    first = int(np.searchsorted(stepped, start + settle))
    if first + cycles >= count:
        raise measure.MeasureError(f"the runs' edges stop before {cycles} cycles after {settle * 1e9:.0f} ns of settling")
    with_step = cycles / (stepped[first + cycles] - stepped[first])
    without = cycles / (quiet[first + cycles] - quiet[first])
    return 100 * abs(with_step - without) / without


def state_body(band, vdctl, offsets, pins, nodeset):
    """The deck with its supply up from the start, solved once with the ring held at pins."""
    text = body("vdd", 0, band, vdctl, {}, offsets)
    text = re.sub(r"(?m)^\.ic\s*$", "", text)
    text = re.sub(r"(?m)^\.tran .*$", f"{nodeset}\n.ic {pins}\n.tran 1p 1p 0 1p", text)
    return re.sub(r"(?s)\.control.*\.endc", ".control\nset filetype=ascii\nrun\nwrite state.raw\n.endc", text)


def main():
    header, netlist, folder = spice.environment()
    ripple_hz = setting("ripple_hz")
    band = setting("band", BAND)
    vdctl = setting("vdctl", VDCTL)
    offsets = (setting("vosp", 0.0), setting("vosn", 0.0))
    if ripple_hz < 0 or band != int(band) or not 0 <= band <= 7:
        raise spice.SimulationError(f"ripple_hz {ripple_hz:g} must be 0 or more and band {band:g} a code from 0 to 7")
    band = int(band)
    span = STEP_SPAN if 0 < ripple_hz < STEP_READ_HZ else None
    dc = ripple_hz == 0
    runs = [(rail, polarity) for rail in RAILS for polarity in ((1, -1) if span else (1,))]
    if dc:
        runs.append(("vdd", 0))
    spice.share(len(runs), "ripple")
    case = "1% step" if ripple_hz == 0 else "1% sine, read from 1% steps" if span else "1% sine"
    print(f"note: band {band}, vd {vdctl * 1e3:+.0f} mV, ripple at {ripple_hz:g} Hz ({case}), reference offsets "
          f"{offsets[0] * 1e3:+.1f} mV on VP and {offsets[1] * 1e3:+.1f} mV on VN, "
          f"{'a rising and a falling step on each rail' if span else 'one run for each rail'}", flush=True)

    state, pins = spice.operating_state(lambda pins, nodeset: state_body(band, vdctl, offsets, pins, nodeset), folder,
                                        "ripple_state", header, netlist, nodesets=vco.STATE_NODESETS,
                                        band=band)
    print(f"note: every run starts from the operating point with the ring held at {pins}", flush=True)

    if dc:
        print(f"note: each 1% step is read against a run without it from the same state, over the same "
              f"{DC_CYCLES} cycles from {DC_SETTLE * 1e9:.0f} ns after the step, which leaves out the ring's drift "
              "and ringing after its start (note on the regulator's grid)", flush=True)
    if span:
        print(f"note: the response at {ripple_hz:g} Hz is half the difference of a rising and a falling 1% step on "
              f"each rail, over {span * 1e9:.0f} ns after the step (note on the ripple bench's step response)",
              flush=True)

    def one(run):
        rail, polarity = run
        name = run_name(rail, span, polarity)
        log = spice.run(body(rail, ripple_hz, band, vdctl, state, offsets, span, polarity), folder, name, header,
                        netlist)
        print(f"note: run {name} took {log.cpu:.0f} s of ngspice CPU", flush=True)
        found = spice.values(log, ["pct", "f_ghz", *OPERATING])
        if span or dc:
            data = spice.table(folder / f"{name}_edges.dat", ["time", "v(ph1)", "v(mid)"])
            found["edges"] = measure.crossings(data["time"], data["v(ph1)"] - data["v(mid)"], 0.0, "rise")
        return found

    with ThreadPoolExecutor(len(runs)) as pool:
        found = dict(zip(runs, pool.map(one, runs)))
    if span:
        for rail in RAILS:
            try:
                found[rail, 1]["pct"] = response_from_steps(found[rail, 1]["edges"], found[rail, -1]["edges"],
                                                            ripple_hz)
            except measure.MeasureError as error:
                raise spice.SimulationError(f"ripple on {rail}: {error}") from None
    if dc:
        for rail in RAILS:
            own = found[rail, 1]["pct"]
            try:
                found[rail, 1]["pct"] = step_against_quiet(found[rail, 1]["edges"], found["vdd", 0]["edges"])
            except measure.MeasureError as error:
                raise spice.SimulationError(f"step on {rail}: {error}") from None
            print(f"note: the {rail} run read {own:.6g}% before and after its own step", flush=True)
    found = {rail: found[rail, 1] for rail in RAILS}
    for rail in RAILS:
        print(f"{rail}_pct = {found[rail]['pct']:.6g}")
    for rail in RAILS:
        print(f"f_{rail}_ghz = {found[rail]['f_ghz']:.6g}")
    # Both runs hold the same circuit until the ripple starts, so the VDD run gives the operating point.
    print("note: the figures in mV are the regulator's operating point over the 6 ns before the ripple starts, "
          "from the VDD run: each rail and its target, each pass device's drain-source voltage, and each amplifier's "
          "output against the nodes that bound its range (po: vdd above, the pair's tail below; no: the pair's tail "
          "above, the load's source below)")
    for name, value in operating_figures(found["vdd"], offsets[1]).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
