import re

import numpy as np
import pytest

from mallard import spice
from mallard import spread as spread_module
from mallard.spread import at_corner, ring_gain, seeded, spread, with_mismatch

NETLIST = """* cells
.subckt mr_bias_inv vdd vss a y
Np y a vdd vdd pmos_slvt l=21n nfin=2
Nn y a vss vss nmos_slvt l=21n nfin=2
.ends mr_bias_inv
.subckt mr_reg vdd vss vp vn
Npass vp g vdd vdd pmos_slvt l=21n nfin=10 ; pass device
Rd1 vp k 10k
.ends mr_reg
.subckt mr_ring vdd vss
Np out in vp vdd pmos_slvt l=42n nfin=8
.ends mr_ring
"""
HEADER = """.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
"""


def test_every_transistor_of_the_blocks_gets_its_own_offset_and_no_other_line():
    text, count = with_mismatch(NETLIST)
    lines = text.split("\n")
    marked = [line for line in lines if "delvtrand" in line]
    assert count == 3 and len(marked) == 3
    assert all(line.startswith(("Np y", "Nn y", "Npass")) for line in marked)
    assert "Rd1 vp k 10k" in lines
    assert "Np out in vp vdd pmos_slvt l=42n nfin=8" in lines


def test_the_offset_lands_before_a_comment():
    text, _ = with_mismatch(NETLIST)
    line = next(line for line in text.split("\n") if line.startswith("Npass"))
    assert ";" not in line and line.endswith("delvtrand={agauss(0,0.015,1)}")


def test_a_netlist_without_the_blocks_fails():
    with pytest.raises(spice.SimulationError):
        with_mismatch(".subckt other a b\nN1 a b b b nmos_slvt l=21n nfin=1\n.ends other\n")


def test_seed_and_corner_replace_their_lines_once():
    text = seeded(HEADER, 7)
    assert ".option seed=7" in text and ".option seed=1" not in text
    text = at_corner(HEADER, "SS", 0.665, 125, 1.2)
    assert "7nm_SS.pm" in text and ".temp 125" in text and ".param vdd=0.665" in text
    assert ".param rscale=1.2" in text and ".param cscale=1.2" in text


def test_a_header_without_a_seed_fails():
    with pytest.raises(spice.SimulationError):
        seeded(HEADER.replace(".option seed=1\n", ""), 3)
    with pytest.raises(spice.SimulationError):
        at_corner(HEADER.replace(".temp 25\n", ""), "FF", 0.735, -40, 0.8)


def test_ring_gain_is_relative_slope_at_the_mean():
    assert ring_gain((4.9e9, 5.1e9), (0.35, 0.36)) == pytest.approx(4.0)
    assert ring_gain((4.0e9, 4.4e9), (0.30, 0.32)) == pytest.approx(4.7619, rel=1e-4)


def test_ring_gain_of_a_falling_or_flat_pair_fails():
    with pytest.raises(ValueError):
        ring_gain((5.1e9, 4.9e9), (0.35, 0.36))
    with pytest.raises(ValueError):
        ring_gain((4.9e9, 5.1e9), (0.36, 0.35))


def test_spread_is_the_sample_standard_deviation():
    mean, sigma = spread([0.35, 0.37, 0.36, 0.34, 0.38])
    assert mean == pytest.approx(0.36)
    assert sigma == pytest.approx(0.0158114, rel=1e-5)


def test_spread_of_a_missing_sample_fails():
    with pytest.raises(ValueError):
        spread([0.35, float("nan"), 0.36])
    with pytest.raises(ValueError):
        spread([0.35])


# the bench on seeds and ends of known spread and gain

OFFSETS = [0.8, -1.3, 0.2, 1.9, -0.6, -1.1, 0.4, 1.2, -0.3, -1.7, 0.9, 0.1, -0.8, 1.4, -0.2, -0.9]


def seed_log(name):
    """The rails of one seed, VP spread twice as widely as VN and four times as widely as V0."""
    offset = OFFSETS[int(name[4:]) - 1]
    other = OFFSETS[-int(name[4:])]
    top, bottom = 0.55 + 2e-3 * offset, 0.15 + 1e-3 * other
    return spice.Log(f"reference = {0.456 + 0.5e-3 * offset!r}\ntop = {top!r}\nbottom = {bottom!r}\n"
                     f"swing = {top - bottom!r}\n")


@pytest.mark.parametrize("gains", [{"top": 4.0, "bottom": 6.5}, {"top": 6.5, "bottom": 4.0}])
def test_main_prints_each_rail_and_the_larger_gain(monkeypatch, tmp_path, capsys, gains):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(NETLIST)
    for name, value in {"HEADER": "header.spice", "NETLIST": "cells.spice"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / value))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "run", lambda body, folder, name, header, netlist: seed_log(name))

    def sweep(setup, name, points, settle):
        # 10 mV of VP-VN between the two controls about 5 GHz
        step = gains[setup.corner] * 0.01 * 5e9
        return [(5e9 - step / 2, 0.36), (5e9 + step / 2, 0.37)]

    monkeypatch.setattr(spread_module, "sweep", sweep)
    assert spread_module.main() == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    logs = [seed_log(f"seed{seed}") for seed in spread_module.SEEDS]
    sigma = {name: np.std([spice.values(log, [name])[name] for log in logs], ddof=1) * 1e3
             for name in ("reference", "top", "bottom", "swing")}
    assert float(printed["vp_sigma_mv"]) == pytest.approx(sigma["top"], abs=1e-3)
    assert float(printed["vn_sigma_mv"]) == pytest.approx(sigma["bottom"], abs=1e-3)
    assert float(printed["vp_3sigma_mv"]) == pytest.approx(3 * sigma["top"], abs=1e-3)
    assert float(printed["vn_3sigma_mv"]) == pytest.approx(3 * sigma["bottom"], abs=1e-3)
    assert float(printed["v0_sigma_mv"]) == pytest.approx(sigma["reference"], abs=1e-3)
    assert float(printed["swing_sigma_mv"]) == pytest.approx(sigma["swing"], abs=1e-3)
    for end, gain in gains.items():
        assert float(printed[f"freq_3sigma_{end}_pct"]) == pytest.approx(0.3 * gain * sigma["swing"], abs=1e-3)
    assert float(printed["freq_3sigma_pct"]) == pytest.approx(0.3 * 6.5 * sigma["swing"], abs=1e-3)
