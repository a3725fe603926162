"""Logic bench of mr_ctrl closed around the loop model."""

import math
import sys
from pathlib import Path

import cocotb
import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cases import CASES, CHOICE_NUDGE, EDGE_MARGIN, FAIL_MARGIN, RAIL_SHORT  # noqa: E402
from harness import (BAND_OVERRIDE, CONTROL, FB_COUNT, FIGURES, FAIL, GAIN, GAIN_HIGH, HOLD, ICP_OVERRIDE, KVCO_HIGH,  # noqa: E402
                     KVCO_LOW, PLACE, PRESET_OVERRIDE, RATIO, RUN, SEARCH, STATUS, TRIM, Analog, Checks)

from mallard import cosim  # noqa: E402

PERIOD = 1 / FIGURES["f_ref"]
PHASE_LIMIT = 10e-12
COLD_START = 3e-6
HOLD_CYCLES = 32
WINDOW_CYCLES = 68
ENABLE, RECALIBRATE = 0x01, 0x02
MANUAL = 0x80


# Ring of each case

def case_ring(case):
    ring = cosim.make_ring(FIGURES)
    ratio = case["ratio"]
    target = ratio * FIGURES["f_ref"]
    kind = case["kind"]

    if kind in ("kvco", "kvco_beyond"):
        for _ in range(4):
            band = cosim.expected_calibration(ring, ratio, PERIOD)["band"]
            ring.slope = ring.slope_for(band, case["kvco"])
    elif kind == "cal_fail":
        if case["side"] == "slow":
            ring.scale = target / ((1 + FAIL_MARGIN) * ring.frequency(7, cosim.tap_vd(7)))
        else:
            ring.scale = target / ((1 - FAIL_MARGIN) * ring.frequency(0, cosim.tap_vd(0)))
    elif kind == "band_edge":
        if case["edge"] == "low":
            ring.scale = target / ((1 + EDGE_MARGIN) * ring.frequency(case["band"], -cosim.CONTROL_RANGE))
        else:
            ring.scale = target / ((1 - EDGE_MARGIN) * ring.frequency(case["band"], cosim.CONTROL_RANGE))
    elif kind == "band_choice":
        # sums of bands b and b + 1 at taps 3 and 4 meet 32 N from either side
        band = case["band"]

        def balance(scale):
            ring.scale = scale
            return sum(cosim.window_count(ring, choice, tap, cosim.BAND_WINDOW, PERIOD)
                       for choice in (band, band + 1) for tap in (3, 4)) - 2 * cosim.BAND_WINDOW * ratio

        middle = brentq(balance, 0.5, 2.0)
        ring.scale = middle * (1 + CHOICE_NUDGE if case["side"] == "below" else 1 - CHOICE_NUDGE)
    elif kind == "reference_step":
        # The step takes the target past the top of the band, where the control stops.
        ring.rail = cosim.CONTROL_RANGE
    elif kind == "railed":
        # Tap 7 still reaches 0.3% past the target, so calibration passes, but the closed loop
        # stops at a rail where the ring runs 0.5% short of it.
        ring.scale = 1.003 * target / ring.frequency(7, cosim.tap_vd(7))
        ring.rail = brentq(lambda vd: ring.frequency(7, vd) - (1 - RAIL_SHORT) * target, 0.0, cosim.tap_vd(7))
    return ring


# Shared checks

def calibration_checks(checks, bench, ratio, period=PERIOD, band=None):
    """Band, counts, pump code and release tap of the last calibration against the rules."""
    expected = cosim.expected_calibration(bench.ring, ratio, period)
    low = [window for window in bench.windows if window["state"] == KVCO_LOW]
    high = [window for window in bench.windows if window["state"] == KVCO_HIGH]
    places = [cycle for cycle in bench.cycles if cycle.state == PLACE]
    if not checks.check("Kvco windows counted", low and high and places):
        return expected
    low, high, last = low[-1], high[-1], places[-1]

    chosen = expected["band"] if band is None else band
    checks.check("band by the nearest-sum rule" if band is None else "band held by the override",
                 last.band == chosen, f"band {last.band}, expected {chosen}, sums {expected['sums']}")
    checks.check("Kvco counts in the chosen band", low["band"] == high["band"] == last.band
                 and low["tap"] == 0 and high["tap"] == 7, f"{low} {high}")
    settled = (math.floor(cosim.window_count(bench.ring, last.band, 0, cosim.KVCO_WINDOW, period)),
               math.floor(cosim.window_count(bench.ring, last.band, 7, cosim.KVCO_WINDOW, period)))
    checks.check("counts settled at the taps", (low["count"], high["count"]) == settled,
                 f"counted {low['count']} and {high['count']}, settled {settled}")

    span = high["count"] - low["count"]
    code, limit = cosim.trim_code(span, ratio)
    checks.check("pump code by the trim rule", last.icp == code and last.trim_limit == limit,
                 f"D {span}, icp {last.icp} limit {last.trim_limit}, rule {code} limit {int(limit)}")
    tap = cosim.release_tap(low["count"], high["count"], ratio)
    checks.check("release tap by the rule", last.psel == tap, f"tap {last.psel}, rule {tap}")
    return dict(expected, low=low["count"], high=high["count"], span=span, code=last.icp, band_used=last.band)


def holds_target(checks, bench, band, ratio, period=PERIOD):
    target = ratio / period
    ends = bench.ring.frequency(band, np.array([-cosim.CONTROL_RANGE, cosim.CONTROL_RANGE]))
    checks.check("chosen band holds the target", ends[0] <= target <= ends[1],
                 f"band {band} {ends[0] / 1e9:.4f} to {ends[1] / 1e9:.4f} GHz, target {target / 1e9:.4f} GHz")


async def lock_checks(checks, bench, limit_cycles, label="locked"):
    """Waits for locked, then one window more, and judges the phase error from the lock on."""
    waited = await bench.until(lambda cycle: cycle.locked, limit_cycles)
    if not checks.check(label, waited is not None, f"within {limit_cycles} cycles"):
        return None
    locked_at = bench.now
    await bench.run(WINDOW_CYCLES)
    references, errors = bench.errors()
    after = errors[references >= locked_at]
    worst = float(np.max(np.abs(after))) if after.size else math.inf
    checks.check("phase error under 10 ps from the lock on", worst < PHASE_LIMIT, f"{worst * 1e12:.3f} ps")
    checks.check("lock held", all(cycle.locked for cycle in bench.cycles if cycle.time >= locked_at))
    return locked_at


def released(bench, after=0):
    return any(cycle.running for cycle in bench.cycles[after:])


# Scenarios

async def calibrate_and_lock(checks, bench, case):
    ratio = case["ratio"]
    if ratio != 15:
        await bench.write(RATIO, ratio - 14)
    await bench.until(lambda cycle: cycle.state == RUN, 1200)
    result = calibration_checks(checks, bench, ratio)
    checks.note(f"release at {(bench.now - bench.reset_time) * 1e6:.3f} us, band {result.get('band_used')}, "
                f"D {result.get('span')}, icp {result.get('code')}")
    holds_target(checks, bench, result.get("band_used", result["band"]), ratio)
    locked_at = await lock_checks(checks, bench, 1000)
    if locked_at is not None:
        checks.note(f"locked at {(locked_at - bench.reset_time) * 1e6:.3f} us after reset")
    return result, locked_at


async def cold(checks, bench, case):
    result, _ = await calibrate_and_lock(checks, bench, case)
    remaining = bench.reset_time + COLD_START + HOLD_CYCLES * PERIOD - bench.now
    if remaining > 0:
        await bench.run(math.ceil(remaining / PERIOD))
    references, errors = bench.errors() if bench.runs else (np.zeros(0), np.zeros(0))
    late = errors[references >= bench.reset_time + COLD_START]
    worst = float(np.max(np.abs(late))) if late.size else math.inf
    checks.check("phase error under 10 ps from 3 us after reset", worst < PHASE_LIMIT, f"{worst * 1e12:.3f} ps")

    # cold start time: the first reference edge from which every phase error stays under 10 ps
    outside = np.nonzero(np.abs(errors) >= PHASE_LIMIT)[0]
    first = outside[-1] + 1 if outside.size else 0
    if errors.size - first >= HOLD_CYCLES:
        checks.figure("coldstart_s", float(references[first] - bench.reset_time))
    checks.figure("run_s", float(bench.now - bench.reset_time))
    checks.figure("band", result.get("band_used"))
    checks.figure("code", result.get("code"))


async def jittered(checks, bench, case):
    await calibrate_and_lock(checks, bench, case)
    start = len(bench.cycles)
    await bench.run(8 * WINDOW_CYCLES)
    checks.check("lock held over eight windows with jitter on fb", all(cycle.locked for cycle in bench.since(start)))


async def kvco(checks, bench, case):
    result, _ = await calibrate_and_lock(checks, bench, case)
    ratio, band = case["ratio"], result.get("band_used", result["band"])
    checks.check("band Kvco as set", abs(bench.ring.kvco(band) - case["kvco"]) < 1e6,
                 f"{bench.ring.kvco(band) / 1e9:.4f} GHz/V")
    span = cosim.KVCO_WINDOW * PERIOD / 2 * (bench.ring.frequency(band, cosim.tap_vd(7))
                                              - bench.ring.frequency(band, cosim.tap_vd(0)))
    steps = cosim.bandwidth_error(FIGURES["icp"], result.get("code", 8), span, ratio)
    checks.check("icp x Kvco / N within one trim step of the centre", abs(steps) <= 1, f"{steps:+.3f} steps")
    checks.check("trim_limit low inside the Kvco window", not bench.cycles[-1].trim_limit)


async def kvco_beyond(checks, bench, case):
    await bench.until(lambda cycle: cycle.state in (RUN, FAIL), 1200)
    result = calibration_checks(checks, bench, case["ratio"])
    span = result.get("span", 0)
    code, limit = cosim.trim_code(span, case["ratio"])
    checks.check("rule saturates", limit, f"D {span}")
    last = bench.cycles[-1]
    checks.check("trim_limit raised", last.trim_limit == 1)
    checks.check("icp at the end code", last.icp == code, f"icp {last.icp}")
    status = await bench.read(STATUS)
    checks.check("trim_limit in the status register", status >> 3 & 1, f"status 0x{status:02x}")
    waited = await bench.until(lambda cycle: cycle.locked, 1000)
    checks.note("the loop locks at the saturated code" if waited is not None else "no lock at the saturated code")


async def cal_fail(checks, bench, case):
    waited = await bench.until(lambda cycle: cycle.state == FAIL, 1200)
    checks.check("calibration ends in fail", waited is not None)
    await bench.run(200)
    last = bench.cycles[-1]
    slow = case["side"] == "slow"
    checks.check("cal_fail raised", last.cal_fail == 1)
    checks.check("end band", last.band == (7 if slow else 0), f"band {last.band}")
    checks.check("preset held at the end tap nearer the target", last.preset and last.psel == (7 if slow else 0),
                 f"preset {last.preset} tap {last.psel}")
    checks.check("loop left open", not released(bench) and not last.rstb)
    checks.check("no lock", not any(cycle.locked for cycle in bench.cycles))
    status = await bench.read(STATUS)
    checks.check("cal_fail in the status register", status >> 2 & 1, f"status 0x{status:02x}")


async def band_edge(checks, bench, case):
    result, _ = await calibrate_and_lock(checks, bench, case)
    band = result.get("band_used", result["band"])
    target = case["ratio"] * FIGURES["f_ref"]
    vd = brentq(lambda control: bench.ring.frequency(band, control) - target, -1.0, 1.0)
    checks.note(f"target at vd {vd * 1e3:+.1f} mV in band {band}")


async def railed(checks, bench, case):
    await bench.until(lambda cycle: cycle.state == RUN, 1200)
    calibration_checks(checks, bench, case["ratio"])
    await bench.run(4)
    if not checks.check("loop released", released(bench)):
        return
    start = len(bench.cycles)
    await bench.run(24 * WINDOW_CYCLES)
    checks.check("no lock declared", not any(cycle.locked for cycle in bench.since(start)))
    references, _ = bench.errors()
    edges = np.array(bench.runs[-1]["edges"])
    late = references[-12 * WINDOW_CYCLES:]
    counted = np.count_nonzero((edges > late[0]) & (edges <= late[-1]))
    share = counted / (late.size - 1)
    checks.check("loop railed 0.5% short", abs(share - (1 - RAIL_SHORT)) < 0.002, f"fb/ref {share:.4f}")


async def reference_step(checks, bench, case):
    result, locked_at = await calibrate_and_lock(checks, bench, case)
    if locked_at is None:
        return
    bench.period_fs = round(bench.period_fs / (1 + case["step"]))
    step_index = len(bench.cycles)
    waited = await bench.until(lambda cycle: cycle.lol, 8 * WINDOW_CYCLES)
    references, errors = bench.errors()
    after = np.abs(errors[references > bench.cycles[step_index].time])
    checks.note(f"largest phase error after the step {np.max(after) * 1e12:.0f} ps, "
                f"{np.max(after) / (bench.period_fs / 1e15):.2f} of a period")
    checks.check("lol after the step", waited is not None)
    checks.check("locked cleared", not bench.cycles[-1].locked)
    await bench.run(4 * WINDOW_CYCLES)
    checks.check("lol sticky", all(cycle.lol for cycle in bench.cycles[step_index + (waited or 0) + 2:]))

    await bench.write(CONTROL, ENABLE | RECALIBRATE)
    restart = len(bench.cycles)
    await bench.run(4)
    checks.check("recalibration clears lol", not bench.cycles[-1].lol)
    await bench.until(lambda cycle: cycle.state == RUN, 1200)
    checks.check("search runs again", any(cycle.state == SEARCH for cycle in bench.since(restart)))
    period = bench.period_fs / 1e15
    recalibrated = calibration_checks(checks, bench, case["ratio"], period)
    holds_target(checks, bench, recalibrated.get("band_used", recalibrated["band"]), case["ratio"], period)
    checks.note(f"band {result.get('band_used')} before the step, {recalibrated.get('band_used')} after")
    await lock_checks(checks, bench, 1000, "locked again")


async def ratio_change(checks, bench, case):
    _, locked_at = await calibrate_and_lock(checks, bench, case)
    if locked_at is None:
        return
    ratio = case["new_ratio"]
    await bench.write(RATIO, ratio - 14)
    await bench.run(8)
    checks.check("nsel follows the register", cosim.ratio_of(bench.cycles[-1].nsel) == ratio)
    await bench.write(CONTROL, ENABLE | RECALIBRATE)
    restart = len(bench.cycles)
    await bench.until(lambda cycle: cycle.state == RUN, 1200)
    checks.check("search runs again", any(cycle.state == SEARCH for cycle in bench.since(restart)))
    result = calibration_checks(checks, bench, ratio)
    holds_target(checks, bench, result.get("band_used", result["band"]), ratio)
    await lock_checks(checks, bench, 1000, "locked at the new ratio")
    count = await bench.read(FB_COUNT)
    checks.check("fb count of the last window", count == 64, f"{count}")


async def band_override(checks, bench, case):
    await bench.write(BAND_OVERRIDE, MANUAL | case["band"])
    start = len(bench.cycles)
    await bench.until(lambda cycle: cycle.state == RUN, 1200)
    checks.check("band held from the write", all(cycle.band == case["band"] for cycle in bench.since(start + 1)))
    checks.check("search skipped", not any(cycle.state == SEARCH for cycle in bench.cycles))
    result = calibration_checks(checks, bench, case["ratio"], band=case["band"])
    holds_target(checks, bench, case["band"], case["ratio"])
    checks.note(f"D {result.get('span')}, icp {result.get('code')}")
    await lock_checks(checks, bench, 1000)


async def icp_override(checks, bench, case):
    await bench.write(ICP_OVERRIDE, MANUAL | case["code"])
    start = len(bench.cycles)
    await bench.until(lambda cycle: cycle.state == RUN, 1200)
    checks.check("icp held from the write", all(cycle.icp == case["code"] for cycle in bench.since(start + 1)))
    await lock_checks(checks, bench, 1000)
    trim = await bench.read(TRIM)
    checks.check("pump code in the trim register", trim & 0xF == case["code"], f"trim 0x{trim:02x}")
    checks.check("trim_limit low", not bench.cycles[-1].trim_limit)


async def preset_override(checks, bench, case):
    _, locked_at = await calibrate_and_lock(checks, bench, case)
    if locked_at is None:
        return
    await bench.write(PRESET_OVERRIDE, MANUAL | case["tap"])
    await bench.run(64)
    last = bench.cycles[-1]
    checks.check("hold at the override tap", last.state == HOLD and last.preset and last.psel == case["tap"]
                 and last.rstb, f"state {last.state} preset {last.preset} tap {last.psel}")
    checks.check("lock detector off in hold", not last.locked)
    checks.check("control at the tap", abs(last.vd - cosim.tap_vd(case["tap"])) < 1e-3, f"vd {last.vd * 1e3:.2f} mV")

    await bench.write(PRESET_OVERRIDE, case["tap"])
    await bench.run(4)
    checks.check("released again", bench.cycles[-1].state == RUN and bench.cycles[-1].running)
    await lock_checks(checks, bench, 1000, "locked again")


SCENARIOS = dict(cold=cold, jittered=jittered, kvco=kvco, kvco_beyond=kvco_beyond, cal_fail=cal_fail,
                 band_edge=band_edge, band_choice=band_edge,
                 railed=railed, reference_step=reference_step, ratio_change=ratio_change,
                 band_override=band_override, icp_override=icp_override, preset_override=preset_override)


def make_case(name, case):
    async def body(dut):
        checks = Checks(name, dut._log)
        try:
            bench = Analog(dut, case_ring(case), case.get("jitter", 0.0))
            await bench.start(cocotb)
            await SCENARIOS[case["kind"]](checks, bench, case)
            checks.check("fb edges on time", bench.late_edges == 0, f"{bench.late_edges} late")
        except Exception as error:
            checks.check("case ran to its end", False, repr(error))
            raise
        finally:
            checks.write()
        assert not checks.failed, f"{len(checks.failed)} failed checks"

    body.__name__ = body.__qualname__ = name
    return cocotb.test(name=name)(body)


for _name, _case in CASES.items():
    globals()[_name] = make_case(_name, _case)
