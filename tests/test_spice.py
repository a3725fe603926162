import numpy as np
import pytest

from mallard import spice, vco
from mallard.spice import SimulationError


def test_values_takes_the_last_print_of_each_name():
    log = "frequency = 4.6e9\nswing = 4.4e-01\nfrequency = 4.7e9\n"
    assert spice.values(log, ["frequency", "swing"]) == {"frequency": 4.7e9, "swing": 0.44}


@pytest.mark.parametrize("log", ["", "frequency = nan\n", "frequency = \n", "frequency = 4e9 Hz extra\n"])
def test_values_missing_or_garbled_fails(log):
    with pytest.raises(SimulationError):
        spice.values(log, ["frequency"])


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(fb)\n 0 0\n 1e-12 0.7\n 2e-12 0.0\n")
    data = spice.table(path, ["time", "v(fb)"])
    assert np.allclose(data["v(fb)"], [0, 0.7, 0])


@pytest.mark.parametrize("text", [" time v(fb)\n 0 0\n", " time v(fb)\n 0 0 1\n 1 1 1\n", " time v(ref)\n 0 0\n 1 1\n"])
def test_table_short_ragged_or_unnamed_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises((SimulationError, ValueError)):
        spice.table(path, ["time", "v(fb)"])


@pytest.mark.parametrize("row", [" 1e-12 nan\n", " 1e-12 -nan\n", " nan 0.7\n", " 1e-12 inf\n", " 1e-12 0.7x\n"])
def test_table_with_a_garbled_or_not_finite_row_fails(tmp_path, row):
    path = tmp_path / "run.dat"
    path.write_text(" time v(fb)\n 0 0\n" + row + " 2e-12 0.0\n")
    with pytest.raises(SimulationError):
        spice.table(path, ["time", "v(fb)"])


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.table(tmp_path / "absent.dat", ["time"])


def test_lock_gains_from_a_known_line():
    controls = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    swings = 0.45 + 0.1 * controls
    frequencies = 4.6875e9 + 2e9 * controls
    lock = vco.Lock(3, 0.05, 0.35, swings, frequencies, controls, 6e-4, 3e-3)
    assert lock.kvco == pytest.approx(2e9)
    assert lock.ring_gain == pytest.approx(2e10)
    assert lock.swing == pytest.approx(0.455)
    conditions = lock.filter_conditions()
    assert conditions["xpll.vcp"] - conditions["xpll.vcn"] == pytest.approx(0.05)


RAW = """Title: * state
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vp)\tvoltage
\t2\ti(vsupply)\tcurrent
\t3\tv(n.xring.xn1.nlp#di)\tvoltage
Values:
 0\t0.000000e+00
\t5.550000e-01
\t-1.2e-03
\t1.0e-01
 1\t1.000000e-12
\t5.560000e-01
\t-1.2e-03
\t1.0e-01
"""


def test_first_point_keeps_node_voltages_only(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert spice.first_point(path) == {"v(vp)": 0.555}


def test_first_point_truncated_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(SimulationError):
        spice.first_point(path)


def test_run_returns_the_log_and_its_cpu(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    body = "v1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet middle = v(b)\nprint middle\n.endc"
    log = spice.run(body, tmp_path, "divider", header, netlist)
    assert spice.values(log, ["middle"]) == {"middle": pytest.approx(0.525)}
    assert log.cpu >= 0.0
    assert (tmp_path / "divider.log").read_text() == log


def test_run_with_an_undefined_parameter_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no parameters\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(spice.SimulationError):
        spice.run("v1 a 0 {vdd}\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc", tmp_path, "broken", header, netlist)


def test_open_plates_follow_the_band_code():
    assert spice.open_plates(0) == {}
    held = spice.open_plates(5)
    assert len(held) == 12
    assert held["xring.xn2.b0"] == spice.OPEN_PLATES["b"]
    assert held["xring.xn3.c2"] == spice.OPEN_PLATES["c"]
    assert not any(node.endswith("1") for node in held)
    assert len(spice.open_plates(7)) == 18


def test_operating_state_holds_the_open_plates(tmp_path, monkeypatch):
    bodies = []

    def fake_run(body, folder, name, *args):
        bodies.append(body)
        (tmp_path / "state.raw").write_text(RAW)

    monkeypatch.setattr(spice, "run", fake_run)
    state, pins = spice.operating_state(lambda pins, nodeset: f".ic {pins}", tmp_path, "state", "h", "n",
                                        prefix="xpll.", band=1)
    assert pins == spice.RING_PINS[0]
    assert "v(xpll.xring.xn1.b0)=0.2" in bodies[0] and "v(xpll.xring.xn3.c0)=0.4" in bodies[0]
    assert "xn1.b1" not in bodies[0]


@pytest.mark.parametrize("analysis, expected", [(".tran 1p 10p", spice.StartError),
                                                 (".tran 1p 10p uic", spice.SimulationError)])
def test_a_failed_transient_is_a_start_failure_only_without_uic(tmp_path, analysis, expected):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    body = f"v1 a 0 {{vdd}}\nr1 a 0 {{nosuch}}\n{analysis}"
    with pytest.raises(SimulationError) as raised:
        spice.run(body, tmp_path, "broken", header, netlist)
    assert type(raised.value) is expected
