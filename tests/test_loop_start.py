"""The order in which the loop bench tries to start a closed-loop run's operating point."""

from pathlib import Path

from mallard import loop
from mallard.loop import Blocks, Setup

GUESSES = (".nodeset v(xpll.vp)=0.5", ".nodeset v(xpll.vp)=0.55")
HELD = {"v(xpll.vcp)": 0.32, "v(xpll.vcn)": 0.34}


def starts(*args):
    """The node sets and start options that loop.starts yields, without their descriptions."""
    return (way[:2] for way in loop.starts(*args))


def setup(tmp_path):
    return Setup(Path("header.spice"), Path("cells.spice"), tmp_path, 0.7, "tt")


def test_whole_nodeset_leaves_out_held_nodes():
    line = loop.whole_nodeset({"v(xpll.vp)": 0.5, "v(XPLL.VCP)": 0.3, "v(ref)": 0.0}, HELD)
    assert line == ".nodeset v(xpll.vp)=0.5 v(ref)=0"


def test_without_a_state_the_node_sets_go_first_and_the_free_deck_is_solved_only_when_they_fail(tmp_path, monkeypatch):
    solved = []
    run_setup = setup(tmp_path)
    blocks = Blocks(guesses=GUESSES)

    def free(*args):
        # as free_state does, the state found becomes the corner's whole state
        solved.append(1)
        run_setup.known[loop.topology(blocks)] = {"v(xpll.vp)": 0.51}

    monkeypatch.setattr(loop, "free_state", free)
    ways = starts(run_setup, "run", blocks, None, loop.EDGES, HELD)
    assert [next(ways), next(ways)] == [(GUESSES[0], ""), (GUESSES[1], "")]
    assert not solved
    assert next(ways) == (".nodeset v(xpll.vp)=0.51", "")
    assert solved == [1]
    assert list(ways) == [(nodeset, ".option noopiter") for nodeset in GUESSES]


def test_a_known_state_goes_first_and_is_not_tried_twice(tmp_path, monkeypatch):
    state = {"v(xpll.vp)": 0.52, "v(xpll.vcp)": 0.33}
    run_setup = setup(tmp_path)
    blocks = Blocks(guesses=GUESSES)
    run_setup.known[loop.topology(blocks)] = state
    monkeypatch.setattr(loop, "free_state", lambda *args: state)
    ways = list(starts(run_setup, "run", blocks, None, loop.EDGES, HELD))
    assert ways[0] == (".nodeset v(xpll.vp)=0.52", "")
    assert ways.count(ways[0]) == 1
    assert ways[1:3] == [(nodeset, "") for nodeset in GUESSES]


def test_a_state_found_meanwhile_by_another_run_is_tried_next_and_once(tmp_path, monkeypatch):
    run_setup = setup(tmp_path)
    blocks = Blocks(guesses=GUESSES)
    monkeypatch.setattr(loop, "free_state", lambda *args: None)
    ways = starts(run_setup, "run", blocks, None, loop.EDGES, HELD)
    assert next(ways) == (GUESSES[0], "")
    run_setup.known[loop.topology(blocks)] = {"v(xpll.vp)": 0.53}
    assert next(ways) == (".nodeset v(xpll.vp)=0.53", "")
    assert list(ways) == [(GUESSES[1], "")] + [(nodeset, ".option noopiter") for nodeset in GUESSES]


def test_a_state_found_while_the_free_deck_is_solved_comes_before_gmin_stepping(tmp_path, monkeypatch):
    run_setup = setup(tmp_path)
    blocks = Blocks(guesses=GUESSES)

    def meanwhile(*args):
        run_setup.known[loop.topology(blocks)] = {"v(xpll.vp)": 0.54}

    monkeypatch.setattr(loop, "free_state", meanwhile)
    ways = list(starts(run_setup, "run", blocks, None, loop.EDGES, HELD))
    assert ways[2:] == [(".nodeset v(xpll.vp)=0.54", ""), (GUESSES[0], ".option noopiter"), (GUESSES[1], ".option noopiter")]


def test_states_are_kept_apart_by_the_kind_of_deck():
    assert loop.topology(Blocks(oscillator="x")) != loop.topology(Blocks(behavioural={"ring": ""}))


def test_the_transistor_runs_state_comes_after_a_known_state_and_before_the_node_sets(tmp_path, monkeypatch):
    run_setup = setup(tmp_path)
    run_setup.seed = {"v(xpll.xreg.po)": 0.4}
    blocks = Blocks(guesses=GUESSES)
    monkeypatch.setattr(loop, "free_state", lambda *args: None)
    ways = starts(run_setup, "run", blocks, None, loop.EDGES, HELD)
    assert next(ways) == (".nodeset v(xpll.xreg.po)=0.4", "")
    assert next(ways) == (GUESSES[0], "")


def test_shared_nodes_leave_out_the_clock_chain():
    state = {"v(xpll.xreg.po)": 0.4, "v(xpll.xring.xs1.x)": 0.3, "v(xpll.vp)": 0.5, "v(fb)": 0.0,
             "v(xpll.vtap3)": 0.33, "v(xpll.xdiv.q)": 0.7, "v(XPLL.XPFD.UT)": 0.1}
    assert loop.shared_nodes(state) == {"v(xpll.xreg.po)": 0.4, "v(xpll.vp)": 0.5, "v(xpll.vtap3)": 0.33,
                                        "v(XPLL.XPFD.UT)": 0.1}


def test_each_way_says_what_it_is(tmp_path, monkeypatch):
    run_setup = setup(tmp_path)
    run_setup.seed = {"v(xpll.xreg.po)": 0.4}
    blocks = Blocks(guesses=GUESSES[:1])
    run_setup.known[loop.topology(blocks)] = {"v(xpll.vp)": 0.52}
    monkeypatch.setattr(loop, "free_state", lambda *args: None)
    described = [way[2] for way in loop.starts(run_setup, "run", blocks, None, loop.EDGES, HELD)]
    assert described == ["every node of a whole state", "the transistor runs' operating point", GUESSES[0],
                         f"{GUESSES[0]} and .option noopiter"]


def test_the_settling_runs_hold_the_detector_as_the_mismatch_bench_does():
    from mallard import mismatch
    assert mismatch.LOCKED_START == ".ic v(xpfd.ub)=0 v(xpfd.db)=0 v(xpfd.a3)=0 v(xpfd.b3)=0"
    assert loop.DETECTOR_HOLD == {"xpll.xpfd.ub": 0.0, "xpll.xpfd.db": 0.0, "xpll.xpfd.a3": 0.0, "xpll.xpfd.b3": 0.0}
