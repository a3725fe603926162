"""Static phase error of detector, pump and filter, and the buffer's duty cycle, over fixed mismatch seeds."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mallard import measure, spice
from mallard.decks import DETECTOR_HOLD, REFERENCE_HZ
from mallard.loop import Setup
from mallard.spread import SEEDS, SIGMA_VT, seeded, with_mismatch

BLOCKS = ("mr_pfd", "mr_cp", "mr_lf", "mr_buf")
WORKERS = 4
CHARGE_DECK = spice.ROOT / "bench" / "charge.sp"
BUFFER_DECK = spice.ROOT / "bench" / "buf.sp"

# detector and pump
CONTROLS = (-0.2, 0.0, 0.2)
# Code 0 has the least pump current against the same offsets, so its phase error bounds that of
# every higher code, the typical loop's code 5 included. The deck's bits parameter sets all four
# trim bits at once.
CODE = 0
BITS = 0
LAG = 20e-12
FIRST_WINDOW = (0.4e-9, 3.6e-9)
EQUAL_WINDOW = (3.6e-9, 6.8e-9)
LAG_WINDOW = (6.8e-9, 10.0e-9)
# Steps are set by truncation error, at most 10 ps, with a charge tolerance that fits femtofarad
# nodes (the default of 10 fC never acts on them, so the step sat at its ceiling). Against 0.5 ps
# fixed steps this lies closer than 1 ps fixed steps did, on a third of the CPU (note on the
# mismatch bench's start, section on truncation-error steps). A case that aborts is made again with
# every step at CHARGE_STEP.
CHARGE_STEP = 1e-12
CHARGE_CEILING = 10e-12
CHARGE_OPTIONS = ".option chgtol=1e-18 trtol=3"
CHARGE_STOP = 10.1e-9
# A run shorter than this stopped early, even if ngspice said nothing.
CHARGE_END = 10.09e-9
# The same floor as the charge bench, a gain under it means the lagged edge did not act.
LEAST_GAIN = 1e-6
# With ref and fb both low the detector has no defined state at DC, and a seed whose solution has
# up and dn low leaves the pump's common-mode loop open. Every case therefore solves its operating
# point in the reset overlap, with both latches and the NANDs that take the reset held low, and is
# released at time zero. Held at 0 V rather than vdd, since an .ic does not follow the supply down
# in source stepping.
LOCKED_START = ".ic " + " ".join(f"v({node})=0" for node in DETECTOR_HOLD)
# A case that finds no operating point from the deck's own guess is run again from outputs and
# dumps guessed at mid-supply, and then with no guess at all.
CENTRED_GUESS = (".nodeset v(vcp)={vdd/2} v(vcn)={vdd/2} v(xcp.pbias)={vdd-0.3} v(xcp.dumpp)={vdd/2} "
                 "v(xcp.dumpn)={vdd/2}")
NO_GUESS = ""

# buffer
# The duty cycle row is judged at tt alone, so the buffer runs are made only there.
DUTY_CORNERS = ("tt",)
RATIO = 15
# The loop bench's lock point at ratio 15 at tt has VP-VN at 364.5 mV, with VN at 0.27 VP.
SWING = 0.3645
MIDDLE = 0.5 * SWING * (1 + 0.27) / (1 - 0.27)
PERIODS = 10
# The divider and counter load clkp differently from one clock to the next, so its duty cycle
# moves by about 0.1% from period to period. The period farthest from 50% is kept.
MEASURED_PERIODS = 4
# Each measured period must be within this share of the drive's, so that a missed edge fails.
PERIOD_TOLERANCE = 0.05

CASE_LINE = re.compile(r"^case:.*$", re.MULTILINE)
CASE = re.compile(r"case: vd (\S+) V, end (\S+) s, first (\S+) C, equal (\S+) C, lag (\S+) C")

CHARGE_CONTROL = """
.control
foreach vdiff {controls}
  alterparam vdiff = $vdiff
  reset
  tran {step} {stop} 0 {ceiling}
  let tend = time[length(time)-1]
  meas tran qfirst integ i(vd) from={first_from} to={first_to}
  meas tran qequal integ i(vd) from={equal_from} to={equal_to}
  meas tran qlag integ i(vd) from={lag_from} to={lag_to}
  echo "case: vd $vdiff V, end $&tend s, first $&qfirst C, equal $&qequal C, lag $&qlag C"
  destroy all
end
rusage time
.endc
"""

BUFFER_CONTROL = """
.control
tran 1p $&tstop uic
set wr_singlescale
set wr_vecnames
wrdata {table} v(clkp) v(clkn)
rusage time
.endc
"""


def circuit(path, values):
    """The deck's circuit, without its title line and control section, with .param values replaced.

    Each name must stand exactly once on a .param line."""
    text = path.read_text()
    if len(re.findall(r"(?m)^\.control\b", text)) != 1:
        raise spice.SimulationError(f"{path.name} does not hold exactly one control section")
    text = text.split("\n", 1)[1]
    text = re.split(r"(?m)^\.control\b", text)[0]
    for name, value in values.items():
        text, found = re.subn(rf"(?m)^(\.param\b.*?\s){name}=\S+", rf"\g<1>{name}={value}", text)
        if found != 1:
            raise spice.SimulationError(f"{path.name} sets {name} on {found} .param lines, not one")
    return text


def charge_body(controls=CONTROLS, guess=None, step=CHARGE_STEP, ceiling=CHARGE_CEILING, options=CHARGE_OPTIONS):
    """The charge deck for the given controls. With ceiling equal to step and no options, every step
    is the fixed step."""
    deck = circuit(CHARGE_DECK, {"tref": f"{1 / REFERENCE_HZ:.6g}", "lag": f"{LAG:.6g}", "bits": BITS})
    if guess is not None:
        deck, found = re.subn(r"(?m)^\.nodeset\b.*(\n\+.*)*", guess, deck)
        if found != 1:
            raise spice.SimulationError(f"{CHARGE_DECK.name} holds {found} .nodeset lines, not one")
    if re.search(r"(?m)^\.ic\b", deck):
        raise spice.SimulationError(f"{CHARGE_DECK.name} holds an .ic line of its own")
    deck = deck.rstrip() + "\n\n" + LOCKED_START + "\n" + (options + "\n" if options else "")
    control = CHARGE_CONTROL.format(controls=" ".join(f"{control:g}" for control in controls), step=f"{step:.6g}",
                                    stop=f"{CHARGE_STOP:.6g}", ceiling=f"{ceiling:.6g}", first_from=f"{FIRST_WINDOW[0]:.6g}", first_to=f"{FIRST_WINDOW[1]:.6g}",
                                    equal_from=f"{EQUAL_WINDOW[0]:.6g}", equal_to=f"{EQUAL_WINDOW[1]:.6g}",
                                    lag_from=f"{LAG_WINDOW[0]:.6g}", lag_to=f"{LAG_WINDOW[1]:.6g}")
    return deck + control


def buffer_body(table):
    frequency = RATIO * REFERENCE_HZ
    # The deck's four frequency segments all run at the lock frequency, so they join into one train.
    segments = {f"f{segment}": f"{frequency:.6g}" for segment in range(1, 5)}
    counts = {f"n{segment}": count for segment, count in zip(range(1, 5), spread_periods(PERIODS))}
    deck = circuit(BUFFER_DECK, {"swing": f"{SWING:.6g}", "vmid": f"{MIDDLE:.6g}", **segments, **counts})
    return deck + BUFFER_CONTROL.format(table=table)


def spread_periods(total):
    """Periods of the four segments, as even as they come, every segment at least one."""
    if total < 4:
        raise ValueError("the buffer run needs four periods or more")
    return [total // 4 + (1 if segment < total % 4 else 0) for segment in range(4)]


def static_phase_error(equal, lagged, lag=LAG, first=None):
    """Feedback delay at which the net charge per reference cycle is zero, positive when fb lags.

    equal is the charge at equal edges and lagged that with fb late by lag. Given the charge of the
    first equal cycle as well, the phase error that cycle alone gives follows with the same gain."""
    gain = (lagged - equal) / lag
    if not gain >= LEAST_GAIN:
        raise ValueError(f"the charge moves by {gain * 1e6:.4g} uA for a lagging fb, under {LEAST_GAIN * 1e6:g} uA")
    if first is None:
        return -equal / gain
    return -equal / gain, -first / gain


def charge_cases(log, controls=CONTROLS, end=CHARGE_END, complete=True):
    """Charges of the first and second equal cycles and the lagged one for each control, from the log of one seed.

    With complete false, a case that is missing, short, garbled or preceded by an error is left out
    rather than failing, so that it can be run again."""
    cases, since = {}, 0
    for line in CASE_LINE.finditer(log):
        text = line.group(0).strip()
        # An error printed since the last case line belongs to this case.
        failure = spice.FAILURES.search(log, since, line.start())
        since = line.end()
        reason = case_fault(text, failure and spice.whole_line(log, failure), end)
        if reason:
            if complete:
                raise spice.SimulationError(reason)
            continue
        control, _, first, equal, lagged = (float(value) for value in CASE.fullmatch(text).groups())
        key = round(control, 6)
        if key in cases:
            raise spice.SimulationError(f"the charge run printed vd {control:g} V twice")
        cases[key] = (first, equal, lagged)
    missing = [control for control in controls if round(control, 6) not in cases]
    if missing and complete:
        raise spice.SimulationError(f"the charge run printed no case at vd {', '.join(f'{value:g}' for value in missing)} V")
    return {control: cases[round(control, 6)] for control in controls if control not in missing}


def case_fault(text, failure, end):
    """Why a case line of the charge run can't be used, or None."""
    if failure:
        return f"the charge run failed before {text}: {failure}"
    found = CASE.fullmatch(text)
    try:
        control, stopped, first, equal, lagged = (float(value) for value in found.groups())
    except (AttributeError, ValueError):
        return f"a case line of the charge run is garbled: {text}"
    if not all(np.isfinite((control, stopped, first, equal, lagged))):
        return f"the charge run at vd {control:g} V printed a value that is not finite"
    if stopped < end:
        return f"the charge run at vd {control:g} V stopped at {stopped * 1e9:.3f} ns"
    return None


def duty_cycles(time, value, level, frequency, periods=MEASURED_PERIODS):
    """Duty cycle in percent of each of the last whole periods, each from a rising edge to the next."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    if rises.size < periods + 1:
        raise measure.MeasureError(f"{rises.size} rising edges, not the {periods + 1} that {periods} periods need")
    rises = rises[-periods - 1:]
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        if abs((stop - start) * frequency - 1) > PERIOD_TOLERANCE:
            raise measure.MeasureError(f"a period of {(stop - start) * 1e12:.2f} ps against {1e12 / frequency:.2f} ps driven")
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges in the period from {start * 1e9:.4f} ns")
        duties.append(100 * (inside[0] - start) / (stop - start))
    return duties


def farther(duties):
    """The duty cycle farthest from 50%."""
    return max(duties, key=lambda duty: abs(duty - 50))


def phase_sample(setup, base, netlist, seed):
    header = setup.folder / f"charge{seed}.header.spice"
    header.write_text(seeded(base, seed))
    cases, reasons = {}, []
    fixed = {"ceiling": CHARGE_STEP, "options": ""}
    tries = ((f"charge{seed}", None, {}, None),
             (f"charge{seed}_centred", CENTRED_GUESS, {}, "outputs guessed at mid-supply"),
             (f"charge{seed}_unguessed", NO_GUESS, {}, "no node set"),
             (f"charge{seed}_fixed", None, fixed, f"the deck's own guess at fixed {CHARGE_STEP * 1e12:g} ps steps"))
    for name, guess, stepping, way in tries:
        missing = [control for control in CONTROLS if control not in cases]
        if not missing:
            break
        if way is not None:
            setup.note(f"seed {seed}: vd {', '.join(f'{control:+g}' for control in missing)} V run again from {way}")
        try:
            log = spice.run(charge_body(missing, guess, **stepping), setup.folder, name, header, netlist)
        except spice.SimulationError as error:
            reasons.append(str(error))
            log = (setup.folder / f"{name}.log").read_text()
        cases.update(charge_cases(log, missing, complete=False))
    try:
        cases = {control: cases[control] for control in CONTROLS}
    except KeyError as missing:
        raise spice.SimulationError(f"seed {seed} has no charge case at vd {missing} V: " + "; ".join(reasons)) from None
    return {control: static_phase_error(equal, lagged, first=first) for control, (first, equal, lagged) in cases.items()}


def duty_sample(setup, base, netlist, seed):
    name = f"buffer{seed}"
    header = setup.folder / f"{name}.header.spice"
    header.write_text(seeded(base, seed))
    table = f"{name}.txt"
    log = spice.run(buffer_body(table), setup.folder, name, header, netlist)
    waves = spice.table(setup.folder / table, ["time", "v(clkp)", "v(clkn)"])
    frequency = RATIO * REFERENCE_HZ
    return [duty_cycles(waves["time"], waves[output], 0.5 * setup.vdd, frequency) for output in ("v(clkp)", "v(clkn)")], log.cpu


def main():
    header, netlist, folder = spice.environment()
    spice.share(WORKERS, "mismatch")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise spice.SimulationError("SIGNOFF_CORNER is not set: run this through signoff")
    setup = Setup(header, netlist, folder, float(os.environ["SIGNOFF_VDD"]), corner)
    with_duty = corner in DUTY_CORNERS
    base = header.read_text()
    mismatched, devices = with_mismatch(netlist.read_text(), blocks=BLOCKS)
    netlist_copy = folder / "mismatch.cells.spice"
    netlist_copy.write_text(mismatched)
    setup.note(f"every one of {devices} transistor lines of {', '.join(BLOCKS)} draws its own threshold offset, "
               f"{SIGMA_VT * 1e3:.0f} mV sigma, in each of seeds {SEEDS[0]} to {SEEDS[-1]}")
    setup.note(f"phase error from the net charge per reference cycle at pump code {CODE}, vd "
               f"{', '.join(f'{control:+g}' for control in CONTROLS)} V, each case started in the detector's reset overlap")
    if with_duty:
        setup.note(f"duty cycle of clkp and clkn at {RATIO * REFERENCE_HZ / 1e9:.4f} GHz, {SWING * 1e3:.1f} mV swing "
                   f"about {MIDDLE * 1e3:.1f} mV")
    else:
        setup.note(f"no buffer runs at {corner}, since the duty cycle row is judged at {', '.join(DUTY_CORNERS)} alone")

    with ThreadPoolExecutor(WORKERS) as pool:
        phases = [pool.submit(phase_sample, setup, base, netlist_copy, seed) for seed in SEEDS]
        duties = [pool.submit(duty_sample, setup, base, netlist_copy, seed) for seed in SEEDS] if with_duty else []
        # The first failure ends the bench, so the runs still queued are dropped.
        try:
            phases = [job.result() for job in phases]
            duties = [job.result() for job in duties]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    for seed, errors in zip(SEEDS, phases):
        setup.note(f"seed {seed}: phase error " + ", ".join(f"{error * 1e12:+.2f} ps at vd {control:+g} V"
                                                             for control, (error, _) in errors.items())
                   + f", first cycle within {max(abs(first - error) for error, first in errors.values()) * 1e12:.2f} ps")
    for seed, ((clkp, clkn), _) in zip(SEEDS, duties):
        setup.note(f"seed {seed}: clkp {min(clkp):.2f} to {max(clkp):.2f}%, clkn {min(clkn):.2f} to {max(clkn):.2f}% "
                   f"over the last {MEASURED_PERIODS} periods")
    every_error = [error for errors in phases for error, _ in errors.values()]
    setup.note(f"phase error {min(every_error) * 1e12:+.2f} to {max(every_error) * 1e12:+.2f} ps")
    if with_duty:
        every_duty = [duty for pair, _ in duties for output in pair for duty in output]
        setup.note(f"duty cycle {min(every_duty):.2f} to {max(every_duty):.2f}%")
    spent = f"ngspice CPU {spice.spent() / 60:.1f} min"
    if with_duty:
        spent += f", {sum(cpu for _, cpu in duties) / 60:.1f} min of it in the buffer runs"
    setup.note(spent)

    for errors in phases:
        for error, _ in errors.values():
            print(f"spe_ps = {error * 1e12:.4f}")
    for (clkp, clkn), _ in duties:
        print(f"duty_pct = {farther(clkp + clkn):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
