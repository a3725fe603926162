import re

import pytest

from mallard import ripple, spice


def parameters(text):
    line = re.search(r"(?m)^\.param rail=.*$", text).group(0)
    return dict(word.split("=") for word in line.split()[1:])


STATE = {"v(vp)": 0.52, "v(vn)": 0.13}

# an operating point with every node apart, in volts
OP = {"op_vp": 0.54, "op_vn": 0.15, "op_vdd": 0.665, "op_vss": 0.0, "op_vrefp": 0.49, "op_po": 0.495,
      "op_pta": 0.2, "op_no": 0.12, "op_nta": 0.4, "op_nls": 0.03}


def op_lines(op):
    return "".join(f"{name} = {value}\n" for name, value in op.items())


def test_body_sets_the_rail_and_the_case():
    lead = {"tramp": "0", "tup": "2e-08"}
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
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RIPPLE_HZ", "1e6")
    figures = {"vdd": (vdd, 4.70), "gnd": (gnd, 4.71)}

    monkeypatch.setattr(spice, "operating_state", lambda *args, **kwargs: (STATE, {"ph1": 0.3}))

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
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RIPPLE_HZ", "0")
    monkeypatch.setattr(spice, "operating_state", lambda *args, **kwargs: (STATE, {"ph1": 0.3}))
    monkeypatch.setattr(spice, "run", lambda *args: spice.Log("f_ghz = 4.7\n"))
    with pytest.raises(spice.SimulationError):
        ripple.main()


@pytest.mark.parametrize("missing", ["op_po", "op_vrefp"])
def test_a_run_without_its_operating_point_fails(monkeypatch, tmp_path, missing):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RIPPLE_HZ", "0")
    monkeypatch.setattr(spice, "operating_state", lambda *args, **kwargs: (STATE, {"ph1": 0.3}))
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
