import re

import numpy as np
import pytest

from mallard import measure, ripple, spice


def parameters(text):
    line = re.search(r"(?m)^\.param rail=.*$", text).group(0)
    return dict(word.split("=") for word in line.split()[1:])


STATE = {"v(vp)": 0.52, "v(vn)": 0.13}

# an operating point with every node apart, in volts
OP = {"op_vp": 0.54, "op_vn": 0.15, "op_vdd": 0.665, "op_vss": 0.0, "op_vrefp": 0.49, "op_po": 0.495,
      "op_pta": 0.2, "op_no": 0.12, "op_nta": 0.4, "op_nls": 0.03}


def op_lines(op):
    return "".join(f"{name} = {value}\n" for name, value in op.items())


def bench_environment(monkeypatch, tmp_path, ripple_hz):
    """What signoff gives the bench, with the operating point found at once."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RIPPLE_HZ", ripple_hz)
    monkeypatch.setattr(spice, "operating_state", lambda *args, **kwargs: (STATE, {"ph1": 0.3}))


def test_body_sets_the_rail_and_the_case():
    lead = {"tramp": "0", "tup": "2e-08", "polarity": "1"}
    assert parameters(ripple.body("vdd", 1e6, 4, 0.03, STATE)) == {
        "rail": "0", "ripple_hz": "1e+06", "band": "4", "vdctl": "0.03", "vosp": "0", "vosn": "0", **lead}
    assert parameters(ripple.body("gnd", 0, 6, 0.2, STATE, (0.03, -0.015))) == {
        "rail": "1", "ripple_hz": "0", "band": "6", "vdctl": "0.2", "vosp": "0.03", "vosn": "-0.015", **lead}


def test_body_starts_from_the_state_and_drops_the_title_and_end():
    text = ripple.body("vdd", 1e7, 4, 0.03, STATE)
    assert not text.startswith("mr_reg")
    assert not re.search(r"(?m)^\.end\s*$", text)
    assert re.search(r"(?m)^\.endc\s*$", text)
    assert re.search(r"(?m)^\.ic v\(vp\)=0.52 v\(vn\)=0.13\n\.tran .* uic$", text)


def test_state_body_solves_one_point_and_writes_it():
    text = ripple.state_body(4, 0.03, (0.0, 0.0), "v(ph1)=0.3", ".nodeset v(vp)=0.55")
    assert re.search(r"(?m)^\.nodeset v\(vp\)=0.55\n\.ic v\(ph1\)=0.3\n\.tran 1p 1p 0 1p$", text)
    assert "write state.raw" in text and "uic" not in text and "meas " not in text


def test_setting_reads_defaults_and_rejects_garble(monkeypatch):
    monkeypatch.delenv("SIGNOFF_BAND", raising=False)
    assert ripple.setting("band", 4) == 4
    monkeypatch.setenv("SIGNOFF_BAND", "6")
    assert ripple.setting("band", 4) == 6
    monkeypatch.setenv("SIGNOFF_BAND", "six")
    with pytest.raises(spice.SimulationError):
        ripple.setting("band", 4)
    monkeypatch.delenv("SIGNOFF_RIPPLE_HZ", raising=False)
    with pytest.raises(spice.SimulationError):
        ripple.setting("ripple_hz")


@pytest.mark.parametrize("vdd, gnd", [(0.03, 0.05), (0.05, 0.03)])
def test_each_rail_prints_its_own_run(monkeypatch, tmp_path, capsys, vdd, gnd):
    bench_environment(monkeypatch, tmp_path, "1e7")
    figures = {"vdd": (vdd, 4.70), "gnd": (gnd, 4.71)}

    def run(body, folder, name, header, netlist):
        rail = "vdd" if parameters(body)["rail"] == "0" else "gnd"
        assert name == f"ripple_{rail}"
        # the ground run's operating point is off, so the printed one must be the VDD run's
        op = OP if rail == "vdd" else {name: value + 0.1 for name, value in OP.items()}
        return spice.Log(f"pct = {figures[rail][0]}\nf_ghz = {figures[rail][1]}\n" + op_lines(op))

    monkeypatch.setattr(spice, "run", run)
    assert ripple.main() == 0
    out = capsys.readouterr().out
    printed = spice.values(out, ["vdd_pct", "gnd_pct", "f_vdd_ghz", "f_gnd_ghz"])
    assert printed == {"vdd_pct": vdd, "gnd_pct": gnd, "f_vdd_ghz": 4.70, "f_gnd_ghz": 4.71}
    assert spice.values(out, ["vp_mv", "po_top_mv"]) == pytest.approx({"vp_mv": 540.0, "po_top_mv": 170.0})


def test_a_run_without_its_figure_fails(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path, "1e7")
    monkeypatch.setattr(spice, "run", lambda *args: spice.Log("f_ghz = 4.7\n"))
    with pytest.raises(spice.SimulationError):
        ripple.main()


@pytest.mark.parametrize("missing", ["op_po", "op_vrefp"])
def test_a_run_without_its_operating_point_fails(monkeypatch, tmp_path, missing):
    bench_environment(monkeypatch, tmp_path, "1e7")
    op = {name: value for name, value in OP.items() if name != missing}
    monkeypatch.setattr(spice, "run", lambda *args: spice.Log("pct = 0.1\nf_ghz = 4.7\n" + op_lines(op)))
    with pytest.raises(spice.SimulationError):
        ripple.main()


def test_operating_figures_against_hand_arithmetic():
    # VP's target is vrefp over the divider's k/vp, VN's is m/vp of that plus vosn
    found = ripple.operating_figures(OP, 0.015)
    assert found["vp_target_mv"] == pytest.approx(490 / ripple.K_VP)
    assert found["vn_target_mv"] == pytest.approx(ripple.M_VP * 490 / ripple.K_VP + 15)
    assert found["vp_mv"] == pytest.approx(540) and found["vn_mv"] == pytest.approx(150)
    assert found["vp_pass_vds_mv"] == pytest.approx(125) and found["vn_pass_vds_mv"] == pytest.approx(150)
    assert found["po_top_mv"] == pytest.approx(170) and found["po_bottom_mv"] == pytest.approx(295)
    assert found["no_top_mv"] == pytest.approx(280) and found["no_bottom_mv"] == pytest.approx(90)
    # ground off zero lowers the n pass device's drain-source voltage, not VN
    shifted = ripple.operating_figures({**OP, "op_vss": 0.01}, 0.0)
    assert shifted["vn_pass_vds_mv"] == pytest.approx(140) and shifted["vn_mv"] == pytest.approx(150)


def test_divider_ratios_are_mr_reg_s():
    text = (spice.ROOT / "analog" / "mr_reg.sp").read_text()
    ohms = {name: float(value) for name, value in re.findall(r"(?m)^(Rd[123]) \S+ \S+ \{([0-9.]+)k\*rscale\}", text)}
    assert set(ohms) == {"Rd1", "Rd2", "Rd3"}
    total = sum(ohms.values())
    assert ripple.K_VP == pytest.approx((ohms["Rd2"] + ohms["Rd3"]) / total, rel=1e-12)
    assert ripple.M_VP == pytest.approx(ohms["Rd3"] / total, rel=1e-12)


def edges_of(start, stop, f0, lead, origin=None, final=0.0, tau=1e-9, square=0.0):
    """Rising edges of a ring at f0 whose relative frequency change after origin is
    final (1 - exp(-t / tau)) plus a constant square, with lead the phase of the first edge in cycles."""
    if origin is None:
        origin = stop
    time = np.linspace(start, stop, 400001)
    after = np.clip(time - origin, 0.0, None)
    # the integral of the relative change, in seconds
    gained = final * (after - tau * (1 - np.exp(-after / tau))) + square * after
    cycles = f0 * (time + gained) + lead
    return np.interp(np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1), cycles, time)


def step_pair(final, tau, square=0.0, f0=4.7e9, span=None):
    """Edges after a rising and a falling 1% step with a linear response and a rectified part."""
    origin = ripple.LEAD + ripple.STEP_RAMP / 2
    stop = origin + (span or ripple.STEP_SPAN) + 2e-9
    rising = edges_of(5e-9, stop, f0, 0.3, origin, final, tau, square)
    falling = edges_of(5e-9, stop, f0, 0.3, origin, -final, tau, square)
    return rising, falling


def write_edges(path, edges):
    """What a run's wrdata of ph1 and mid holds: a waveform that rises through mid (0.35 V) at each edge."""
    time = np.sort(np.concatenate((edges - 1e-12, edges + 1e-12)))
    ph1 = np.where(np.isin(time, edges + 1e-12), 0.5, 0.2)
    rows = np.column_stack((time, ph1, np.full(time.size, 0.35)))
    np.savetxt(path, rows, header="time v(ph1) v(mid)", comments="")


@pytest.mark.parametrize("hz", [1e6, 2e6])
@pytest.mark.parametrize("final, tau", [(4e-4, 2e-9), (-3e-4, 5e-9), (1e-4, 0.5e-9)])
def test_steps_give_a_first_order_response_at_its_frequency(hz, final, tau):
    expected = 100 * abs(final / (1 + 2j * np.pi * hz * tau))
    assert ripple.response_from_steps(*step_pair(final, tau), hz) == pytest.approx(expected, rel=2e-3)


def test_steps_leave_out_the_rectified_part():
    # a one-sided step would read 0.05 + 0.01 points here
    assert ripple.response_from_steps(*step_pair(5e-4, 3e-9, square=1e-4), 1e6) == pytest.approx(
        100 * abs(5e-4 / (1 + 2j * np.pi * 1e6 * 3e-9)), rel=2e-3)


def test_steps_at_low_frequency_give_the_final_value():
    assert ripple.response_from_steps(*step_pair(5e-4, 3e-9, f0=5.1e9), 1.0) == pytest.approx(0.05, rel=1e-3)


def test_steps_swapped_give_the_same_size():
    rising, falling = step_pair(4e-4, 2e-9)
    assert ripple.response_from_steps(falling, rising, 1e6) == pytest.approx(
        ripple.response_from_steps(rising, falling, 1e6), rel=1e-9)


def test_a_step_response_that_has_not_settled_fails():
    with pytest.raises(measure.MeasureError, match="not settled"):
        ripple.response_from_steps(*step_pair(2e-3, ripple.STEP_SPAN / 2), 1e6)


def test_steps_need_runs_that_agree_before_the_step():
    rising, falling = step_pair(4e-4, 2e-9)
    with pytest.raises(measure.MeasureError, match="differ before"):
        ripple.response_from_steps(rising + 1e-12, falling, 1e6)


def test_steps_need_the_whole_span():
    rising, falling = step_pair(4e-4, 2e-9, span=ripple.STEP_SPAN / 2)
    with pytest.raises(measure.MeasureError, match="stop before"):
        ripple.response_from_steps(rising, falling, 1e6)


def test_steps_with_an_edge_that_is_not_finite_fail():
    rising, falling = step_pair(4e-4, 2e-9)
    rising[len(rising) // 2] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        ripple.response_from_steps(rising, falling, 1e6)


def test_body_with_a_span_writes_a_step_run_and_its_edges():
    text = ripple.body("gnd", 1e6, 4, 0.03, STATE, span=60e-9, polarity=-1)
    assert parameters(text)["rail"] == "1" and parameters(text)["ripple_hz"] == "0"
    assert parameters(text)["polarity"] == "-1"
    assert re.search(r"(?m)^\.param tsettle=6e-08$", text)
    assert re.search(r"(?m)^run\nset wr_singlescale\nset wr_vecnames\nwrdata ripple_gnd_fall_edges.dat v\(ph1\) v\(mid\)$",
                     text)
    assert "wrdata" not in ripple.body("vdd", 1e6, 4, 0.03, STATE)


def test_low_frequency_reads_each_rail_from_its_steps(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, "1e6")
    responses = {"0": (3e-4, 2e-9), "1": (-6e-4, 4e-9)}
    names = {"0": "vdd", "1": "gnd"}

    def run(body, folder, name, header, netlist):
        values = parameters(body)
        polarity = int(values["polarity"])
        assert name == f"ripple_{names[values['rail']]}_{'rise' if polarity > 0 else 'fall'}"
        assert values["ripple_hz"] == "0"
        final, tau = responses[values["rail"]]
        # a rectified part that a one-sided step would add
        rising, falling = step_pair(final, tau, square=2e-4)
        write_edges(tmp_path / f"{name}_edges.dat", rising if polarity > 0 else falling)
        # the deck's own DC figure, which the step response replaces
        return spice.Log("pct = 9\nf_ghz = 4.7\n" + op_lines(OP))

    monkeypatch.setattr(spice, "run", run)
    assert ripple.main() == 0
    printed = spice.values(capsys.readouterr().out, ["vdd_pct", "gnd_pct"])
    assert printed["vdd_pct"] == pytest.approx(100 * abs(3e-4 / (1 + 2j * np.pi * 1e6 * 2e-9)), rel=2e-3)
    assert printed["gnd_pct"] == pytest.approx(100 * abs(6e-4 / (1 + 2j * np.pi * 1e6 * 4e-9)), rel=2e-3)


def ringing_edges(f0, final, ring=5e-2, ring_hz=550e6, tau=12e-9, start=5e-9, stop=None):
    """Rising edges of a ring that rings after its start (a relative frequency swing of ring at ring_hz,
    decaying with tau) and, from the DC step at ripple.LEAD, moves by final with a 1 ns time constant."""
    stop = stop or ripple.LEAD + ripple.DC_SETTLE + 8e-9
    time = np.linspace(start, stop, 400001)
    relative = ring * np.exp(-(time - start) / tau) * np.sin(2 * np.pi * ring_hz * (time - start))
    after = np.clip(time - ripple.LEAD, 0.0, None)
    relative = relative + final * (1 - np.exp(-after / 1e-9))
    cycles = f0 * (time - start + np.concatenate(([0.0], np.cumsum(0.5 * (relative[1:] + relative[:-1]) * np.diff(time)))))
    return np.interp(np.arange(1, np.floor(cycles[-1]) + 1), cycles, time)


@pytest.mark.parametrize("final", [2e-4, -5e-4, 1e-3])
def test_dc_step_is_read_against_the_run_without_it(final):
    stepped, quiet = ringing_edges(5e9, final), ringing_edges(5e9, 0.0)
    assert ripple.step_against_quiet(stepped, quiet) == pytest.approx(100 * abs(final), rel=2e-2)
    # one run alone, before against after, reads the ringing as well
    alone = 20 / (stepped[np.searchsorted(stepped, ripple.LEAD + ripple.DC_SETTLE) + 20]
                  - stepped[np.searchsorted(stepped, ripple.LEAD + ripple.DC_SETTLE)])
    ahead = 20 / (stepped[np.searchsorted(stepped, ripple.LEAD - 6e-9) + 20] - stepped[np.searchsorted(stepped, ripple.LEAD - 6e-9)])
    assert abs(100 * (alone - ahead) / ahead - 100 * final) > 0.05


def test_dc_step_needs_runs_that_agree_before_it():
    stepped, quiet = ringing_edges(5e9, 3e-4), ringing_edges(5e9, 0.0)
    with pytest.raises(measure.MeasureError, match="differ before"):
        ripple.step_against_quiet(stepped + 1e-12, quiet)


def test_dc_step_needs_its_cycles_after_settling():
    short = ringing_edges(5e9, 3e-4, stop=ripple.LEAD + ripple.DC_SETTLE + 2e-9)
    with pytest.raises(measure.MeasureError, match="stop before"):
        ripple.step_against_quiet(short, ringing_edges(5e9, 0.0))


def test_dc_step_with_an_edge_that_is_not_finite_fails():
    stepped, quiet = ringing_edges(5e9, 3e-4), ringing_edges(5e9, 0.0)
    quiet[5] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        ripple.step_against_quiet(stepped, quiet)


def test_dc_reads_each_rail_against_the_quiet_run(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, "0")
    finals = {("0", "1"): 4e-4, ("1", "1"): -7e-4, ("0", "0"): 0.0}
    names = []

    def run(body, folder, name, header, netlist):
        values = parameters(body)
        assert values["ripple_hz"] == "0"
        names.append(name)
        write_edges(tmp_path / f"{name}_edges.dat", ringing_edges(5e9, finals[values["rail"], values["polarity"]]))
        # the deck's own before-and-after figure, which the quiet run replaces
        return spice.Log("pct = 9\nf_ghz = 4.7\n" + op_lines(OP))

    monkeypatch.setattr(spice, "run", run)
    assert ripple.main() == 0
    assert sorted(names) == ["ripple_gnd", "ripple_quiet", "ripple_vdd"]
    printed = spice.values(capsys.readouterr().out, ["vdd_pct", "gnd_pct"])
    assert printed["vdd_pct"] == pytest.approx(0.04, rel=2e-2)
    assert printed["gnd_pct"] == pytest.approx(0.07, rel=2e-2)


def test_quiet_body_has_no_step_and_writes_its_edges():
    text = ripple.body("vdd", 0, 5, 0.2, STATE, polarity=0)
    assert parameters(text)["polarity"] == "0"
    assert re.search(r"(?m)^wrdata ripple_quiet_edges.dat v\(ph1\) v\(mid\)$", text)
    assert re.search(r"(?m)^\.param tsettle=2e-08$", text)
