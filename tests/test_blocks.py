import math
from pathlib import Path

import numpy as np
import pytest

from mallard import blocks, spice, vco


def test_filter_fit_recovers_its_elements():
    frequencies = np.geomspace(blocks.FILTER_LOW, blocks.FILTER_HIGH, 51)
    impedance = blocks.filter_impedance(2j * np.pi * frequencies, 6.5e3, 23.1e-12, 0.96e-12)
    r, c1, c2, worst = blocks.fit_filter(frequencies, impedance)
    assert (r, c1, c2) == pytest.approx((6.5e3, 23.1e-12, 0.96e-12), rel=1e-6, abs=0)
    assert worst < 1e-6


def test_filter_fit_sees_a_resistor_at_a_tenth():
    frequencies = np.geomspace(blocks.FILTER_LOW, blocks.FILTER_HIGH, 51)
    impedance = blocks.filter_impedance(2j * np.pi * frequencies, 650.0, 23.1e-12, 0.96e-12)
    r, _, _, _ = blocks.fit_filter(frequencies, impedance)
    assert r == pytest.approx(650.0, rel=1e-6)


def test_filter_fit_reports_a_misfit():
    # a leak across C1 that the three elements can't show
    frequencies = np.geomspace(blocks.FILTER_LOW, blocks.FILTER_HIGH, 51)
    s = 2j * np.pi * frequencies
    leaky = 1 / (s * 23.1e-12 + 1 / 1e6)
    series = 6.5e3 + leaky
    impedance = 2 * series / (1 + s * 0.96e-12 * series)
    *_, worst = blocks.fit_filter(frequencies, impedance)
    assert worst > blocks.FILTER_FIT_LIMIT


def test_pole_fit_recovers_a_time_constant_through_ring_ripple():
    step = 3e-12
    period = 210e-12
    time = np.arange(0, 12e-9, step)
    drive = np.where(time < 1.5e-9, 0.0, 0.02)
    drive = np.where(time < 7.5e-9, drive, -0.02)
    tau = 0.4e-9
    settled = blocks.first_order(time, drive, tau)
    swing = 0.368 + 0.0975 * settled + 0.03 * np.sin(2 * np.pi * time / period)
    found, gain = blocks.fit_pole(time, drive, swing, period, shortest=2 * period / 10, longest=6e-9)
    assert found == pytest.approx(tau, rel=0.01)
    assert gain == pytest.approx(0.0975, rel=0.01)


def test_pole_fit_fails_at_its_bound():
    time = np.arange(0, 6e-9, 3e-12)
    drive = np.where(time < 1e-9, 0.0, 0.02)
    swing = 0.368 + 0.0975 * blocks.first_order(time, drive, 20e-9)
    with pytest.raises(spice.SimulationError):
        blocks.fit_pole(time, drive, swing, 210e-12, shortest=42e-12, longest=6e-9)


def test_first_order_settles_on_a_step():
    time = np.linspace(0, 10e-9, 10001)
    response = blocks.first_order(time, np.ones_like(time), 1e-9)
    assert response[-1] == pytest.approx(1.0)
    stepped = blocks.first_order(time, np.where(time < 1e-9, 0.0, 1.0), 1e-9)
    assert np.interp(2e-9, time, stepped) == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_time_constant_of_an_exponential():
    time = np.linspace(0, 50e-9, 5001)
    error = np.where(time < 1e-9, 1.0, np.exp(-(time - 1e-9) / 4.8e-9))
    assert blocks.time_constant(time, error) == pytest.approx(4.8e-9, rel=1e-3)


def test_time_constant_needs_a_settled_move():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(spice.SimulationError):
        blocks.time_constant(time, np.exp(-time / 4.8e-9))


def test_moving_average_removes_whole_periods():
    time = np.arange(0, 5e-9, 1e-12)
    wave = 0.4 + 0.05 * np.sin(2 * np.pi * time / 200e-12)
    averaged = blocks.moving_average(time, wave, 200e-12)
    inner = (time > 200e-12) & (time < 4.8e-9)
    assert np.max(np.abs(averaged[inner] - 0.4)) < 1e-6


def test_detector_overlap():
    time = np.linspace(0, 1e-9, 1001)
    up = np.where((time > 0.50e-9) & (time < 0.55e-9), 0.7, 0.0)
    down = np.where((time > 0.51e-9) & (time < 0.56e-9), 0.7, 0.0)
    assert blocks.overlap(time, up, down, 0.35, 0.45e-9) == pytest.approx(40e-12, abs=2e-12)


def test_buffer_delay_pairs_each_ring_edge_with_the_next_clock_edge():
    time = np.arange(0, 3e-9, 1e-12)
    ph1 = 0.18 * np.sin(2 * np.pi * time / 200e-12)
    clock = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (time - 30e-12) / 200e-12))
    delay, spread, count = blocks.buffer_delay(time, ph1, np.zeros_like(time), clock, 0.35, 0.5e-9)
    assert delay == pytest.approx(30e-12, abs=1.5e-12)
    assert count >= 10


def test_edge_delay():
    time = np.linspace(0, 1e-9, 1001)
    clock = np.where((time % 200e-12) < 100e-12, 0.0, 0.7)
    feedback = np.where(time > 512e-12, 0.7, 0.0)
    assert blocks.edge_delay(time, clock, feedback, 0.35) == pytest.approx(12e-12, abs=1.5e-12)


def test_control_waves_step_about_mid_rail():
    positive, negative = blocks.control_waves([0.0, 6e-9], [0.0, 0.02])
    assert positive.split() == ["0.0000e+00", "{vdd/2+0.00000}", "6.0000e-09", "{vdd/2+0.00000}",
                                "6.0200e-09", "{vdd/2+0.01000}"]
    assert negative.split()[-1] == "{vdd/2-0.01000}"


def test_figures_print_one_line_a_figure():
    figures = blocks.Figures(reset_delay=5e-11, icp=np.full(16, 2e-5), mismatch=0.0, r=6.5e3, c1=2.31e-11, c2=9.6e-13,
                             preset_tau=4.9e-9, gain=0.0975, regulator_pole=3e8, v0=0.368, v0_tau=4.5e-9,
                             divider_delay=4e-11)
    lines = figures.lines()
    assert len(lines) == 16 + 11
    assert all(spice.VALUE.fullmatch(line) for line in lines)


# block runs on synthetic output

VDD = 0.7
PUMP_UP = 12e-6 * 1.06 ** np.arange(blocks.CODES)
FILTER = (6.5e3, 23.1e-12, 0.96e-12)
RING_PERIOD = 200e-12
REGULATOR = {"gain": 0.0975, "v0": 0.368, "tau": 0.5e-9, "buffer": 25e-12}


def write_table(path, columns):
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


def pulses(time, starts, width):
    """0 to VDD pulses of the given width from each start, with 10 ps ramps that cross VDD/2 5 ps in."""
    value = np.zeros_like(time)
    for start in starts:
        value = np.maximum(value, np.clip((time - start) / 10e-12, 0, 1) * np.clip((start + width - time) / 10e-12, 0, 1))
    return VDD * value


def detector_output(folder, late="v(dn)"):
    # up and dn overlap 40 ps on the first two pairs and 30 ps on the measured third, where one starts late
    time = np.arange(0, blocks.DETECTOR_START + 2.5 * blocks.DETECTOR_PERIOD, 1e-12)
    starts = blocks.DETECTOR_START + np.arange(blocks.DETECTOR_PAIRS) * blocks.DETECTOR_PERIOD + 20e-12
    lags = np.array([0.0, 0.0, 10e-12])
    early = pulses(time, starts, 50e-12)
    lagging = np.max([pulses(time, [start + lag], 50e-12 - lag) for start, lag in zip(starts, lags)], axis=0)
    other = "v(up)" if late == "v(dn)" else "v(dn)"
    write_table(folder / "detector.txt", {"time": time, other: early, late: lagging})
    return ""


def pump_output(down):
    return "".join(f"up{code} = {float(current)!r}\n" for code, current in enumerate(PUMP_UP)) + f"down = {down!r}\n"


def filter_output(folder):
    hertz = np.geomspace(blocks.FILTER_LOW, blocks.FILTER_HIGH, 41)
    impedance = blocks.filter_impedance(2j * np.pi * hertz, *FILTER)
    write_table(folder / "filter.txt", {"hertz": hertz, "zreal": impedance.real, "zimag": impedance.imag})
    return ""


def settling(time, start, begin, final, tau):
    return np.where(time < start, begin, final + (begin - final) * np.exp(-np.clip(time - start, 0, None) / tau))


def preset_output(folder, control=3e-9, capacitor=4.9e-9):
    time = np.arange(0, blocks.PRESET_START + blocks.PRESET_WINDOW, 10e-12)
    columns = {"time": time,
               "v(vcp)": settling(time, blocks.PRESET_START, 0.25, 0.43, control),
               "v(vcn)": settling(time, blocks.PRESET_START, 0.45, 0.27, control),
               "v(xlf.zp)": settling(time, blocks.PRESET_START, 0.25, 0.42, capacitor),
               "v(xlf.zn)": settling(time, blocks.PRESET_START, 0.45, 0.28, capacitor)}
    write_table(folder / "preset.txt", columns)
    return "finalp = 0.43\nfinaln = 0.27\nfinalzp = 0.42\nfinalzn = 0.28\n"


def v0_output(folder):
    time = np.arange(0, blocks.V0_START + blocks.V0_WINDOW, 20e-12)
    write_table(folder / "v0.txt", {"time": time, "v(vref0)": settling(time, blocks.V0_START, 0.0, 0.456, 4.5e-9),
                                    "v(xbias.vout)": np.full_like(time, 0.456)})
    return ""


def divider_output(folder):
    # fb rises 38 ps after the second clock edge
    period = 1 / blocks.DIVIDER_CLOCK
    time = np.arange(0, 20e-12 + 2.75 * period, 1e-12)
    edges = 20e-12 + np.arange(3) * period
    write_table(folder / "divider.txt", {"time": time, "v(clk)": pulses(time, edges, 0.5 * period),
                                         "v(fb)": pulses(time, [edges[1] + 38e-12], 1.0)})
    return ""


def regulator_output(folder):
    step = float(blocks.REGULATOR_STEP[:-1]) * 1e-12
    first = vco.LEAD + vco.SETTLE
    stop = first + 2 * blocks.HOLD
    time = np.arange(0, stop + step, step)
    control = np.interp(time, [0, first, first + blocks.EDGE, first + blocks.HOLD, first + blocks.HOLD + blocks.EDGE, stop],
                        [0, 0, blocks.STEP, blocks.STEP, -blocks.STEP, -blocks.STEP])
    swing = REGULATOR["v0"] + REGULATOR["gain"] * blocks.first_order(time, control, REGULATOR["tau"])
    # The ring's edges fall clear of the control's steps, so no level's window ends on a step.
    phase = 2 * math.pi * (time - 70e-12) / RING_PERIOD
    columns = {"time": time, "v(vp)": 0.35 + swing / 2, "v(vn)": 0.35 - swing / 2, "v(vcp)": 0.35 + control / 2,
               "v(vcn)": 0.35 - control / 2, "v(ph1)": 0.35 + 0.15 * np.sin(phase),
               "v(clkp)": 0.35 + 0.35 * np.sin(phase - 2 * math.pi * REGULATOR["buffer"] / RING_PERIOD)}
    write_table(folder / "regulator.txt", columns)
    return ""


@pytest.fixture
def block_runs(monkeypatch):
    """spice.run writing each block's synthetic output, and the names of the runs made."""
    made = []
    outputs = {"detector": detector_output, "pump": lambda folder: pump_output(19e-6), "filter": filter_output,
               "preset": preset_output, "v0": v0_output, "divider": divider_output, "regulator": regulator_output}

    def run(body, folder, name, header, netlist, includes=()):
        Path(folder).mkdir(parents=True, exist_ok=True)
        made.append(name)
        return spice.Log(outputs[name](Path(folder)))

    state = {"v(vp)": 0.55, "v(vn)": 0.15, "v(xopstand1.a)": 0.3}
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "operating_state", lambda *args, **kwargs: (state, {"ph1": 0.3}))
    return outputs, made


@pytest.mark.parametrize("late", ["v(up)", "v(dn)"])
def test_detector_measures_the_third_pair(block_runs, tmp_path, late):
    outputs, _ = block_runs
    outputs["detector"] = lambda folder: detector_output(folder, late)
    width, _ = blocks.detector("h", "n", tmp_path, VDD)
    assert width == pytest.approx(30e-12, abs=0.5e-12)


def test_pump_reads_every_code_and_dn(block_runs, tmp_path):
    up, down, _ = blocks.pump("h", "n", tmp_path, VDD)
    assert up == pytest.approx(PUMP_UP, rel=1e-9, abs=0)
    assert down == pytest.approx(19e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", [pump_output(-19e-6), pump_output(19e-6).replace("up5", "up 5"),
                                  pump_output(19e-6).replace("down = 1.9e-05", "down = nan")])
def test_pump_of_a_wrong_sign_or_missing_current_fails(block_runs, tmp_path, text):
    outputs, _ = block_runs
    outputs["pump"] = lambda folder: text
    with pytest.raises(spice.SimulationError):
        blocks.pump("h", "n", tmp_path, VDD)


def test_filter_values_from_the_run(block_runs, tmp_path):
    r, c1, c2, _ = blocks.filter_values("h", "n", tmp_path)
    assert (r, c1, c2) == pytest.approx(FILTER, rel=1e-6, abs=0)


@pytest.mark.parametrize("control, capacitor", [(3e-9, 4.9e-9), (4.9e-9, 3e-9)])
def test_preset_takes_the_slower_of_control_and_capacitors(block_runs, tmp_path, control, capacitor):
    outputs, _ = block_runs
    outputs["preset"] = lambda folder: preset_output(folder, control, capacitor)
    tau, _ = blocks.preset("h", "n", tmp_path, VDD)
    assert tau == pytest.approx(4.9e-9, rel=1e-3, abs=0)


def test_v0_settling_against_the_core_output(block_runs, tmp_path):
    tau, _ = blocks.v0_settling("h", "n", tmp_path)
    assert tau == pytest.approx(4.5e-9, rel=1e-3, abs=0)


def test_divider_delay_from_the_launching_edge(block_runs, tmp_path):
    delay, _ = blocks.divider("h", "n", tmp_path, VDD)
    assert delay == pytest.approx(38e-12, abs=0.5e-12)


def test_a_nan_in_a_block_run_fails(block_runs, tmp_path):
    outputs, _ = block_runs

    def broken(folder):
        divider_output(folder)
        lines = (folder / "divider.txt").read_text().split("\n")
        lines[40] = " ".join(lines[40].split()[:2] + ["nan"])
        (folder / "divider.txt").write_text("\n".join(lines))
        return ""

    outputs["divider"] = broken
    with pytest.raises(spice.SimulationError):
        blocks.divider("h", "n", tmp_path, VDD)


def test_regulator_gain_pole_v0_and_buffer(block_runs, tmp_path):
    gain, pole, v0, delay, _ = blocks.regulator("h", "n", tmp_path, VDD, blocks.BAND)
    assert gain == pytest.approx(REGULATOR["gain"], rel=1e-6)
    assert v0 == pytest.approx(REGULATOR["v0"], rel=1e-6)
    assert pole == pytest.approx(1 / (2 * math.pi * REGULATOR["tau"]), rel=0.02)
    assert delay == pytest.approx(REGULATOR["buffer"], abs=0.2e-12)


def test_measure_gathers_every_figure(block_runs, tmp_path):
    _, made = block_runs
    figures = blocks.measure("h", "n", tmp_path, VDD, blocks.BAND)
    assert sorted(made) == ["detector", "divider", "filter", "preset", "pump", "regulator", "v0"]
    assert figures.reset_delay == pytest.approx(30e-12, abs=0.5e-12)
    assert figures.icp == pytest.approx(PUMP_UP, rel=1e-9, abs=0)
    assert figures.mismatch == pytest.approx((PUMP_UP[blocks.NOMINAL_CODE] - 19e-6) / PUMP_UP[blocks.NOMINAL_CODE])
    assert (figures.r, figures.c1, figures.c2) == pytest.approx(FILTER, rel=1e-6, abs=0)
    assert figures.preset_tau == pytest.approx(4.9e-9, rel=1e-3, abs=0)
    assert figures.v0_tau == pytest.approx(4.5e-9, rel=1e-3, abs=0)
    assert figures.gain == pytest.approx(REGULATOR["gain"], rel=1e-6)
    assert figures.v0 == pytest.approx(REGULATOR["v0"], rel=1e-6)
    assert figures.divider_delay == pytest.approx(REGULATOR["buffer"] + 38e-12, abs=1e-12)


@pytest.mark.parametrize("down, sign", [(18e-6, 1), (22e-6, -1)])
def test_a_stronger_up_current_is_a_positive_mismatch(monkeypatch, tmp_path, down, sign):
    # the loop model takes a positive mismatch as up the stronger
    up = np.full(blocks.CODES, 20e-6)
    results = {"regulator": (0.1, 3e8, 0.37, 25e-12, 0.0), "divider": (38e-12, 0.0), "detector": (20e-12, 0.0),
               "pump": (up, down, 0.0), "filter_values": (*FILTER, 0.0), "preset": (4.9e-9, 0.0),
               "v0_settling": (4.5e-9, 0.0)}
    for name, result in results.items():
        monkeypatch.setattr(blocks, name, lambda *args, result=result: result)
    figures = blocks.measure("h", "n", tmp_path, VDD, blocks.BAND)
    assert np.sign(figures.mismatch) == sign
    assert figures.mismatch == pytest.approx((20e-6 - down) / 20e-6)
