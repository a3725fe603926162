import ast
import itertools
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "analog" / "mr_div.sp"
BENCH = ROOT / "bench" / "div.sp"

RATIOS = (14, 15, 16)
NAMES = {f"q{bit}" for bit in range(1, 9)} | {"s14", "s16"}
TWISTED_RING = "not((q7 or s16) and (q8 or s14))"
RECOVERY_LIMIT = 16
STATES = list(itertools.product((0, 1), repeat=8))


def feedback(expression):
    """Compiles a d1 equation over q1..q8, s14 and s16, allowing only and, or, not and names."""
    tree = ast.parse(expression.strip(), mode="eval")
    for node in ast.walk(tree):
        if isinstance(node, ast.Name):
            if node.id not in NAMES:
                raise ValueError(f"unknown name {node.id} in the feedback equation")
        elif not isinstance(node, (ast.Expression, ast.BoolOp, ast.And, ast.Or, ast.UnaryOp, ast.Not, ast.Load)):
            raise ValueError(f"{type(node).__name__} is not allowed in the feedback equation")
    code = compile(tree, "feedback", "eval")
    return lambda values: bool(eval(code, {"__builtins__": {}}, values))


def netlist_equation(text):
    found = re.findall(r"(?m)^\*\s*feedback, d1 = (.+)$", text)
    if len(found) != 1:
        raise ValueError(f"expected one feedback equation in the netlist, found {len(found)}")
    return found[0]


def selects(ratio):
    # decode with rstb high: s16 drops q7, s14 drops q8
    if ratio not in RATIOS:
        raise ValueError(f"no ratio {ratio}")
    return {"s16": ratio == 16, "s14": ratio == 14}


def step(d1, state, ratio):
    values = {f"q{bit + 1}": bool(level) for bit, level in enumerate(state)}
    values.update(selects(ratio))
    return (int(d1(values)),) + state[:-1]


def trajectory(d1, state, ratio, clocks):
    states = [state]
    for _ in range(clocks):
        states.append(step(d1, states[-1], ratio))
    return states


def fb_edges(states):
    """Clock numbers at which fb rises, fb being q1 retimed by one clock and starting as q2."""
    fb = [states[0][1]] + [state[0] for state in states[:-1]]
    return [clock for clock in range(1, len(fb)) if fb[clock] and not fb[clock - 1]]


def steady_sequence(d1, ratio):
    """The sequence the divider runs after reset, which flushes the chain to all zeros."""
    states = trajectory(d1, (0,) * 8, ratio, 64)
    cycle = [states[-1]]
    while True:
        following = step(d1, cycle[-1], ratio)
        if following == cycle[0]:
            return cycle
        if len(cycle) > 256:
            raise ValueError("no repeating sequence")
        cycle.append(following)


def recovery(d1, ratio, steady, state, clocks=64):
    """Clocks until the state is on the steady sequence, or None if it never gets there."""
    for clock, current in enumerate(trajectory(d1, state, ratio, clocks)):
        if current in steady:
            return clock
    return None


def slowest(recoveries):
    worst = max(recoveries.values())
    return sorted(state for state, clocks in recoveries.items() if clocks == worst), worst


def faults(d1):
    """Every way the feedback breaks the divider, empty for a good one."""
    found = []
    for ratio in RATIOS:
        cycle = steady_sequence(d1, ratio)
        edges = fb_edges(cycle + cycle + cycle[:1])
        if len(cycle) != ratio or len(edges) != 2 or edges[1] - edges[0] != ratio:
            found.append(f"the steady sequence at {ratio} lasts {len(cycle)} clocks with fb edges at {edges}")
            continue
        steady = set(cycle)
        for state in STATES:
            clocks = recovery(d1, ratio, steady, state)
            if clocks is None or clocks > RECOVERY_LIMIT:
                found.append(f"{word(state)} at {ratio} reaches the steady sequence after {clocks} clocks")
    return found


def word(state):
    return "".join(str(level) for level in state)


def bench_starts(text):
    starts = {}
    for name, value in re.findall(r"\bstart(\d+)=(\S+)", text):
        if int(name) in starts or not re.fullmatch(r"[01]{8}", value):
            raise ValueError(f"bad or repeated start state start{name}={value}")
        starts[int(name)] = tuple(int(level) for level in value)
    if sorted(starts) != list(RATIOS):
        raise ValueError(f"the bench starts ratios {sorted(starts)}")
    return starts


@pytest.fixture(scope="module")
def d1():
    return feedback(netlist_equation(NETLIST.read_text()))


@pytest.fixture(scope="module")
def worst(d1):
    found = {}
    for ratio in RATIOS:
        steady = set(steady_sequence(d1, ratio))
        recoveries = {state: recovery(d1, ratio, steady, state) for state in STATES}
        assert None not in recoveries.values()
        found[ratio] = slowest(recoveries)
    return found


# equation reading

def test_equation_reads_from_the_netlist_comment():
    text = "* mr_div\n* feedback, d1 = not q8\nNp7 n4 q7 vdd vdd pmos_slvt l=20n nfin=2\n"
    assert netlist_equation(text) == "not q8"


@pytest.mark.parametrize("text", [
    "* mr_div\nNp7 n4 q7 vdd vdd pmos_slvt l=20n nfin=2\n",
    "* feedback, d1 = not q8\n* feedback, d1 = not q7\n",
])
def test_missing_or_repeated_equation_fails(text):
    with pytest.raises(ValueError):
        netlist_equation(text)


@pytest.mark.parametrize("expression", [
    "not q9",
    "not (q8 or rstb)",
    "__import__('os')",
    "q1 + q2",
    "q1 if q2 else q3",
    "not (q8 or",
    "",
])
def test_garbled_equation_fails(expression):
    with pytest.raises((ValueError, SyntaxError)):
        feedback(expression)


def test_equation_evaluates_known_values():
    d1 = feedback("not((q7 or s16) and (q8 or s14))")
    state = (0, 0, 0, 0, 0, 0, 1, 0)
    assert step(d1, state, 14) == (0, 0, 0, 0, 0, 0, 0, 1)
    assert step(d1, state, 15) == (1, 0, 0, 0, 0, 0, 0, 1)
    assert step(d1, state, 16) == (1, 0, 0, 0, 0, 0, 0, 1)


# measures on known sequences

def test_twisted_ring_repeats_the_review_case():
    # 10100000 at 16 with rstb high gave fb gaps of 7, 2 and 7 clocks on transistors
    edges = fb_edges(trajectory(feedback(TWISTED_RING), (1, 0, 1, 0, 0, 0, 0, 0), 16, 60))
    gaps = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert gaps[:6] == [7, 7, 2, 7, 7, 2]


def test_fb_edge_follows_q1_by_one_clock():
    states = [(0, 0), (1, 0), (1, 1), (0, 1), (1, 0), (0, 1)]
    assert fb_edges(states) == [2, 5]
    assert fb_edges([(1, 0), (1, 1)]) == [1]
    assert fb_edges([(1, 1), (1, 1)]) == []


def test_recovery_counts_clocks_to_the_steady_sequence():
    # 00000100 is held back twice, by q6 and then q7, and lands on 00000001
    d1 = feedback(TWISTED_RING + " and (q1 or not (q4 or q5 or q6 or q7))")
    steady = set(steady_sequence(d1, 16))
    assert recovery(d1, 16, steady, (0, 0, 0, 0, 0, 0, 0, 1)) == 0
    assert recovery(d1, 16, steady, (0, 0, 0, 0, 0, 0, 1, 0)) == 1
    assert recovery(d1, 16, steady, (0, 0, 0, 0, 0, 1, 0, 0)) == 2
    twisted = feedback(TWISTED_RING)
    assert recovery(twisted, 16, set(steady_sequence(twisted, 16)), (0, 0, 0, 0, 0, 1, 0, 0)) is None
    assert recovery(twisted, 14, set(steady_sequence(twisted, 14)), (0, 0, 0, 0, 0, 0, 0, 0)) == 1


def test_slowest_picks_the_largest_in_either_order():
    assert slowest({(0,): 3, (1,): 5}) == ([(1,)], 5)
    assert slowest({(0,): 5, (1,): 3}) == ([(0,)], 5)
    assert slowest({(1,): 5, (0,): 5, (2,): 1}) == ([(0,), (1,)], 5)


def test_bench_starts_read_and_garbled_fail():
    assert bench_starts(".param start14=10000100 start15=10000110 start16=10000010\n") == {
        14: (1, 0, 0, 0, 0, 1, 0, 0), 15: (1, 0, 0, 0, 0, 1, 1, 0), 16: (1, 0, 0, 0, 0, 0, 1, 0)}
    for text in [".param start14=10000100 start15=10000110\n",
                 ".param start14=10000100 start15=1000011 start16=10000010\n",
                 ".param start14=10000100 start15=10000120 start16=10000010\n",
                 ".param start14=1 start14=10000100 start15=10000110 start16=10000010\n"]:
        with pytest.raises(ValueError):
            bench_starts(text)


# the divider's feedback

def test_reset_holds_d1_low(d1):
    for state in STATES:
        values = {f"q{bit + 1}": bool(level) for bit, level in enumerate(state)}
        assert not d1(values | {"s14": True, "s16": True})


@pytest.mark.parametrize("ratio", RATIOS)
def test_steady_sequence_keeps_exactly_the_ratio(d1, ratio):
    cycle = steady_sequence(d1, ratio)
    assert len(cycle) == ratio
    edges = fb_edges(cycle * 4)
    assert len(edges) >= 3
    assert {later - earlier for earlier, later in zip(edges, edges[1:])} == {ratio}
    assert all(len(re.findall("1+", word(state))) <= 1 for state in cycle)


@pytest.mark.parametrize("ratio", RATIOS)
def test_every_state_reaches_the_ratio_within_16_clocks(d1, ratio):
    steady = set(steady_sequence(d1, ratio))
    for state in STATES:
        clocks = recovery(d1, ratio, steady, state)
        assert clocks is not None and clocks <= RECOVERY_LIMIT, word(state)
        edges = [edge for edge in fb_edges(trajectory(d1, state, ratio, 80)) if edge > RECOVERY_LIMIT]
        assert len(edges) >= 3
        assert {later - earlier for earlier, later in zip(edges, edges[1:])} == {ratio}, word(state)


def test_feedback_passes_the_fault_check(d1):
    assert faults(d1) == []


def test_fault_check_catches_the_twisted_ring():
    found = faults(feedback(TWISTED_RING))
    assert any(" at 14 " in line for line in found)
    assert any(" at 15 " in line for line in found)
    assert any("10100000 at 16 reaches the steady sequence after None clocks" == line for line in found)


def test_fault_check_catches_a_slow_blocking_term():
    # without q7 the term leaves states at 16 that need 19 clocks
    found = faults(feedback(TWISTED_RING + " and (q1 or not (q4 or q5 or q6))"))
    assert found and all(" at 16 " in line for line in found)
    assert "10001001 at 16 reaches the steady sequence after 19 clocks" in found


# the transistor bench

def test_bench_starts_from_the_slowest_states(worst):
    starts = bench_starts(BENCH.read_text())
    for ratio in RATIOS:
        states, clocks = worst[ratio]
        assert clocks <= RECOVERY_LIMIT
        # the lowest of tied states
        assert starts[ratio] == states[0], (ratio, [word(state) for state in states])


def test_bench_reads_the_state_q1_first():
    text = BENCH.read_text()
    bits = dict(re.findall(r"(?m)^\.param (b\d)=\{(.+)\}$", text))
    assert sorted(bits) == [f"b{bit}" for bit in range(1, 9)]
    for state in [(1, 0, 0, 0, 0, 1, 1, 0), (0, 1, 1, 0, 1, 0, 0, 1)]:
        start = int(word(state))
        decoded = tuple(round(eval(bits[f"b{bit}"], {"__builtins__": {}}, {"floor": math.floor, "start": start}))
                        for bit in range(1, 9))
        assert decoded == state
    for bit in range(1, 9):
        assert f"v(xdiv.q{bit})={{vdd*b{bit}}}" in text
        assert f"v(xdiv.x{bit}.qb)={{vdd*(1-b{bit})}}" in text
