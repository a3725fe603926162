import numpy as np
import pytest

from mallard import measure, spice
from mallard.mismatch import (BUFFER_DECK, CENTRED_GUESS, CHARGE_DECK, DUTY_CORNERS, NO_GUESS, buffer_body, charge_body,
                              charge_cases, circuit, duty_cycles, farther, main, phase_sample, spread_periods,
                              static_phase_error)

FREQUENCY = 4.6875e9
PERIOD = 1 / FREQUENCY


def square(duty, periods=10, points=200, delay=20e-12):
    """A clock with 2 ps edges, high for duty of each period, starting low."""
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = ((time - delay) / PERIOD) % 1
    edge = 2e-12 / PERIOD
    value = np.clip(np.minimum(phase / edge, (duty - phase) / edge + 1), 0, 1) * 0.7
    value[time < delay] = 0
    return time, value


def log_of(cases):
    lines = ["Circuit: charge1", "Doing analysis at TEMP = 25.000000"]
    lines += [f"case: vd {control} V, end {end} s, first {first} C, equal {equal} C, lag {lagged} C"
              for control, end, first, equal, lagged in cases]
    return "\n".join(lines) + "\n"


GOOD = [("-0.2", "1.01e-08", "4.5e-17", "4.0e-17", "3.0e-16"), ("0", "1.01e-08", "1.1e-18", "1.3e-18", "2.6e-16"),
        ("0.2", "1.01e-08", "-3.0e-17", "-4.0e-17", "2.2e-16")]


def test_phase_error_from_a_known_charge():
    # 13 uA of gain: 0.26 fC for 20 ps, so 0.039 fC at equal edges is 3 ps of lead
    assert static_phase_error(0.039e-15, 0.299e-15) == pytest.approx(-3e-12, rel=1e-9)
    assert static_phase_error(-0.039e-15, 0.221e-15) == pytest.approx(3e-12, rel=1e-9)
    assert static_phase_error(0.0, 0.26e-15) == 0.0


def test_first_cycle_takes_the_gain_of_the_measured_ones():
    # 13 uA of gain, a first cycle 0.013 fC above the second reads 1 ps further ahead
    error, first = static_phase_error(0.039e-15, 0.299e-15, first=0.052e-15)
    assert error == pytest.approx(-3e-12, rel=1e-9)
    assert first == pytest.approx(-4e-12, rel=1e-9)
    with pytest.raises(ValueError):
        static_phase_error(0.299e-15, 0.039e-15, first=0.0)


def test_phase_error_tells_the_lag_and_a_factor_of_two():
    assert static_phase_error(0.039e-15, 0.299e-15, lag=40e-12) == pytest.approx(-6e-12, rel=1e-9)
    assert static_phase_error(0.078e-15, 0.338e-15) == pytest.approx(-6e-12, rel=1e-9)


def test_a_lag_that_does_not_move_the_charge_up_fails():
    with pytest.raises(ValueError):
        static_phase_error(0.299e-15, 0.039e-15)
    with pytest.raises(ValueError):
        static_phase_error(0.1e-15, 0.1e-15)
    with pytest.raises(ValueError):
        static_phase_error(float("nan"), 0.1e-15)


def test_cases_are_read_for_every_control():
    cases = charge_cases(log_of(GOOD))
    assert list(cases) == [-0.2, 0.0, 0.2]
    assert cases[-0.2] == (4.5e-17, 4.0e-17, 3.0e-16)
    assert cases[0.2] == (-3.0e-17, -4.0e-17, 2.2e-16)


@pytest.mark.parametrize("cases", [
    GOOD[:2],
    GOOD + [GOOD[1]],
    [GOOD[0], ("0", "6.2e-09", "1.1e-18", "1.3e-18", "2.6e-16"), GOOD[2]],
    [GOOD[0], ("0", "1.01e-08", "1.1e-18", "nan", "2.6e-16"), GOOD[2]],
    [GOOD[0], ("0", "1.01e-08", "nan", "1.3e-18", "2.6e-16"), GOOD[2]],
    [GOOD[0], ("0", "1.01e-08", "1.1e-18", "1.3e-1.8", "2.6e-16"), GOOD[2]],
])
def test_a_missing_short_or_garbled_case_fails(cases):
    with pytest.raises(spice.SimulationError):
        charge_cases(log_of(cases))


def test_a_case_after_an_error_is_left_out_for_another_run():
    lines = log_of(GOOD).split("\n")
    lines.insert(3, "Error: Transient op failed, timestep too small")
    log = "\n".join(lines)
    with pytest.raises(spice.SimulationError):
        charge_cases(log)
    assert list(charge_cases(log, complete=False)) == [-0.2, 0.2]
    assert list(charge_cases(log_of(GOOD[:2]), complete=False)) == [-0.2, 0.0]


def test_an_empty_case_line_after_an_error_taints_only_its_own_case():
    lines = log_of(GOOD).split("\n")
    lines[2:3] = ["Error: Transient op failed, timestep too small", "case: vd -0.2 V, end  s, first  C, equal  C, lag  C"]
    log = "\n".join(lines)
    assert list(charge_cases(log, complete=False)) == [0.0, 0.2]
    with pytest.raises(spice.SimulationError):
        charge_cases(log)


def test_an_empty_log_fails():
    with pytest.raises(spice.SimulationError):
        charge_cases("")


@pytest.mark.parametrize("duty", [0.47, 0.5, 0.535])
def test_duty_cycle_of_a_known_clock(duty):
    time, value = square(duty)
    duties = duty_cycles(time, value, 0.35, FREQUENCY)
    assert len(duties) == 4
    assert duties == pytest.approx([100 * duty] * 4, abs=0.05)


def test_an_inverted_clock_reads_the_other_share():
    time, value = square(0.47)
    assert duty_cycles(time, 0.7 - value, 0.35, FREQUENCY) == pytest.approx([53] * 4, abs=0.05)


def test_each_period_keeps_its_own_duty():
    time, value = square(0.5)
    rise = 8 * PERIOD + 21e-12
    late = (time > rise + 20e-12) & (time < rise + 0.6 * PERIOD)
    value = value.copy()
    value[late] = 0.7
    duties = duty_cycles(time, value, 0.35, FREQUENCY)
    assert duties[:3] == pytest.approx([50, 50, 50], abs=0.05)
    assert duties[3] == pytest.approx(60, abs=0.6)


def test_a_clock_at_half_or_twice_the_drive_fails():
    time, value = square(0.5)
    with pytest.raises(measure.MeasureError):
        duty_cycles(time, value, 0.35, FREQUENCY / 2)
    with pytest.raises(measure.MeasureError):
        duty_cycles(time, value, 0.35, 2 * FREQUENCY)


def test_a_missed_edge_or_a_short_waveform_fails():
    time, value = square(0.5)
    gap = (time > 7.2 * PERIOD) & (time < 8.2 * PERIOD)
    value = value.copy()
    value[gap] = 0
    with pytest.raises(measure.MeasureError):
        duty_cycles(time, value, 0.35, FREQUENCY)
    time, value = square(0.5, periods=3)
    with pytest.raises(measure.MeasureError):
        duty_cycles(time, value, 0.35, FREQUENCY)
    with pytest.raises(measure.MeasureError):
        duty_cycles(time[:10], np.full(10, np.nan), 0.35, FREQUENCY)


def test_the_duty_farther_from_half_is_kept_in_either_order():
    assert farther([49.2, 51.1]) == 51.1
    assert farther([51.1, 49.2]) == 51.1
    assert farther([48.7, 50.9]) == 48.7
    assert farther([50.9, 48.7]) == 48.7


def test_periods_are_spread_over_the_four_segments():
    assert spread_periods(10) == [3, 3, 2, 2]
    assert sum(spread_periods(13)) == 13
    with pytest.raises(ValueError):
        spread_periods(3)


def test_decks_keep_their_circuits_and_take_their_own_control():
    charge = charge_body()
    assert charge.count(".control") == 1 and "spe_ps" not in charge
    assert "\n.param bits=0\n" in charge and "\n.param lag=2e-11\n" in charge
    assert "Xcp vdd 0 up upb dn dnb" in charge and "foreach vdiff -0.2 0 0.2" in charge
    assert "tran 1e-12 1.01e-08 0 1e-11" in charge and "from=4e-10 to=3.6e-09" in charge
    assert "\n.option chgtol=1e-18 trtol=3\n" in charge and charge.index(".option") < charge.index(".control")
    buffer = buffer_body("buffer1.txt")
    assert buffer.count(".control") == 1 and "duty_pct" not in buffer
    assert ".param f1=4.6875e+09 f2=4.6875e+09 f3=4.6875e+09 f4=4.6875e+09" in buffer
    assert "\n.param swing=0.3645\n" in buffer and "Xdiv vdd 0 clkp" in buffer
    assert not buffer.lstrip().startswith("mr_buf duty cycle")


def test_a_parameter_the_deck_does_not_set_once_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param a=1\n.param b=2 a=3\n.control\n.endc\n")
    with pytest.raises(spice.SimulationError):
        circuit(deck, {"a": 5})
    with pytest.raises(spice.SimulationError):
        circuit(deck, {"c": 5})
    assert circuit(deck, {"b": 7}) == ".param a=1\n.param b=7 a=3\n"
    assert CHARGE_DECK.exists() and BUFFER_DECK.exists()


def test_every_charge_deck_starts_in_the_reset_overlap():
    for guess in (None, CENTRED_GUESS, NO_GUESS):
        charge = charge_body(guess=guess)
        held = [line for line in charge.split("\n") if line.startswith(".ic")]
        assert held == [".ic v(xpfd.ub)=0 v(xpfd.db)=0 v(xpfd.a3)=0 v(xpfd.b3)=0"]
        assert charge.index(".ic") < charge.index(".control")
    assert ".nodeset" not in charge_body(guess=NO_GUESS)
    assert "v(xcp.pbias)={vdd-0.3}" in charge_body(guess=CENTRED_GUESS)


def test_a_charge_deck_with_its_own_start_fails(tmp_path, monkeypatch):
    deck = tmp_path / "charge.sp"
    deck.write_text(CHARGE_DECK.read_text().replace(".control", ".ic v(up)=0\n.control", 1))
    monkeypatch.setattr("mallard.mismatch.CHARGE_DECK", deck)
    with pytest.raises(spice.SimulationError):
        charge_body()


def test_a_bench_without_its_corner_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice.SimulationError):
        main()
    assert "tt" in DUTY_CORNERS and "ss_cold" not in DUTY_CORNERS and "ff_hot" not in DUTY_CORNERS


def test_fixed_steps_take_no_truncation_options():
    fixed = charge_body(step=1e-12, ceiling=1e-12, options="")
    assert "tran 1e-12 1.01e-08 0 1e-12" in fixed and ".option" not in fixed


class Setup:
    def __init__(self, folder):
        self.folder = folder
        self.notes = []

    def note(self, text):
        self.notes.append(text)


def test_a_case_that_aborts_at_every_guess_is_made_again_at_fixed_steps(tmp_path, monkeypatch):
    decks = []

    def run(body, folder, name, header, netlist):
        decks.append((name, body))
        if "chgtol" in body:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise spice.SimulationError("Timestep too small")
        return log_of(GOOD)

    monkeypatch.setattr(spice, "run", run)
    errors = phase_sample(Setup(tmp_path), ".option seed=1\n", tmp_path / "cells.spice", 3)
    assert [name for name, _ in decks] == ["charge3", "charge3_centred", "charge3_unguessed", "charge3_fixed"]
    assert "tran 1e-12 1.01e-08 0 1e-12" in decks[-1][1] and ".option" not in decks[-1][1]
    assert sorted(errors) == [-0.2, 0.0, 0.2]


def test_a_case_that_runs_is_not_made_again(tmp_path, monkeypatch):
    decks = []

    def run(body, folder, name, header, netlist):
        decks.append(name)
        return log_of(GOOD)

    monkeypatch.setattr(spice, "run", run)
    phase_sample(Setup(tmp_path), ".option seed=1\n", tmp_path / "cells.spice", 3)
    assert decks == ["charge3"]
