import json
import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from mallard import blocks, cosim, isf, jitter, logic, model_bench, noise, spice, vco
from mallard.decks import REFERENCE_HZ
from mallard.loop import Setup

MIDDLES = [3.9e9 + 0.3e9 * band for band in range(8)]
TUNING_BAND = 2
GAIN, V0 = 0.125, 0.452


def survey():
    """Every band at vd = 0, and band 2 swept with VP-VN on a line of known gain and V0."""
    rows = [(MIDDLES[TUNING_BAND] * (1 + 0.4 * control), V0 + GAIN * control, 6e-4, 0.35) for control in vco.CONTROLS]
    lock = vco.lock_point(TUNING_BAND, rows, 15 * REFERENCE_HZ, {"v(vref0)": 0.456})
    middle = {band: (frequency, 0.45, 6e-4, 0.35) for band, frequency in enumerate(MIDDLES)}
    return vco.Survey(middle, {TUNING_BAND: rows}, {15 * REFERENCE_HZ: lock})


def figures():
    return blocks.Figures(reset_delay=35e-12, icp=12e-6 * 1.06 ** np.arange(16), mismatch=0.03, r=6.5e3,
                          c1=23.1e-12, c2=0.96e-12, preset_tau=8e-9, gain=0.0975, regulator_pole=300e6, v0=0.368,
                          v0_tau=20e-9, divider_delay=40e-12)


class RingNoise:
    """A ring at the ÷15 lock whose phase noise is a known random walk and flicker."""

    frequency = 15 * REFERENCE_HZ

    def phase_noise(self, offsets):
        return {"thermal": 1e-2 / offsets ** 2, "flicker": 1e4 / offsets ** 3}

    def lines(self):
        return [f"ring at {self.frequency / 1e9:.4f} GHz"]


# figures file

def test_corner_figures_take_gain_and_v0_from_the_sweep(tmp_path):
    data = model_bench.corner_figures(Setup(None, None, tmp_path, 0.7, "tt"), survey(), figures())
    assert data["regulator"]["gain"] == pytest.approx(GAIN)
    assert data["regulator"]["v0"] == pytest.approx(V0)
    assert data["regulator"]["pole_mhz"] == pytest.approx(300)
    assert data["ring"]["centre_ghz"] == pytest.approx([frequency / 1e9 for frequency in MIDDLES])
    assert data["ring"]["tuning"]["band"] == TUNING_BAND
    assert data["ring"]["tuning"]["swing_mv"] == pytest.approx([1e3 * (V0 + GAIN * vd) for vd in vco.CONTROLS])
    assert data["pump"]["mismatch"] == 0.03
    assert data["detector"]["reset_delay_ps"] == pytest.approx(35)
    assert data["divider"]["delay_ps"] == pytest.approx(40)

    # what the logic bench reads back
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(data))
    loaded = cosim.load_figures(path)
    assert (loaded["gain"], loaded["v0"]) == pytest.approx((GAIN, V0))
    assert loaded["c1"] == pytest.approx(23.1e-12, rel=1e-9, abs=0)


# ring noise at another ratio

@pytest.mark.parametrize("ratio", [14, 16])
def test_ring_noise_scales_with_the_square_of_the_frequency(ratio):
    params = SimpleNamespace(ratio=ratio, f_ref=REFERENCE_HZ)
    pump = noise.Source("vd", noise.grid(), np.full(noise.grid().size, 1e-16))
    found = model_bench.noise_sources(RingNoise(), {"pump": pump}, params)
    offsets = np.array([1e6, 1e7, 1e8])
    scale = (ratio / 15) ** 2
    assert found["ring, thermal"][0] == "ring"
    assert found["ring, thermal"][1](offsets) == pytest.approx(scale * 1e-2 / offsets ** 2, rel=1e-9, abs=0)
    assert found["ring, flicker"][1](offsets) == pytest.approx(scale * 1e4 / offsets ** 3, rel=1e-9, abs=0)
    assert found["pump"] == ("vd", pump.at)


@pytest.mark.parametrize("frequency", [0.0, math.nan])
def test_ring_noise_at_no_frequency_fails(frequency):
    ring = RingNoise()
    ring.frequency = frequency
    with pytest.raises(spice.SimulationError):
        model_bench.noise_sources(ring, {}, SimpleNamespace(ratio=15, f_ref=REFERENCE_HZ))


# cold starts

def cold_records(coldstart=(2.1e-6, None, 1.8e-6)):
    bands, codes = {14: 2, 15: 2, 16: 4}, {14: 8, 15: 8, 16: 9}
    records = {}
    for (ratio, name), start in zip(model_bench.COLD_CASES.items(), coldstart):
        found = {"band": bands[ratio], "code": codes[ratio], "coldstart_s": start, "run_s": 4e-6}
        records[name] = {"failed": [], "notes": [f"released in band {bands[ratio]}"], "figures": found}
    return records


def test_cold_starts_by_ratio(monkeypatch, tmp_path):
    records = cold_records()
    monkeypatch.setattr(logic, "run_cases", lambda build, selection, path: (set(selection), records))
    setup = Setup(None, None, tmp_path, 0.7, "tt")
    found = model_bench.cold_starts(setup, tmp_path / "figures.json")
    assert found == {ratio: records[name]["figures"] for ratio, name in model_bench.COLD_CASES.items()}
    assert "cold_start_n16: released in band 4" in setup.notes


def without_figures(name):
    records = cold_records()
    del records[name]["figures"]
    return records


@pytest.mark.parametrize("passed, records", [
    ({"cold_start_n14", "cold_start_n15"}, cold_records()),
    ({"cold_start_n15", "cold_start_n16"}, cold_records()),
    (set(model_bench.COLD_CASES.values()), without_figures("cold_start_n15")),
])
def test_a_cold_start_without_a_result_fails(monkeypatch, tmp_path, passed, records):
    monkeypatch.setattr(logic, "run_cases", lambda build, selection, path: (passed, records))
    with pytest.raises(spice.SimulationError):
        model_bench.cold_starts(Setup(None, None, tmp_path, 0.7, "tt"), tmp_path / "figures.json")


# the whole bench on stand-ins for its runs

def other_sources():
    grid = noise.grid()
    return {"pump": noise.Source("vd", grid, np.full(grid.size, 1e-16), "pump at code 8"),
            "output buffer": noise.Source("timing_out", grid, np.full(grid.size, 1e-33), "buffer")}


def test_main_prints_every_ratio_in_order(monkeypatch, tmp_path, capsys):
    for name, value in {"HEADER": "header.spice", "NETLIST": "cells.spice"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / value))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("OPENBLAS_NUM_THREADS", "1")
    monkeypatch.setattr(spice, "share", lambda count, bench=None: None)
    monkeypatch.setattr(blocks, "measure", lambda *args: figures())
    monkeypatch.setattr(vco, "survey", lambda setup, targets: survey())
    monkeypatch.setattr(isf, "measure", lambda setup, lock, folder: RingNoise())
    monkeypatch.setattr(logic, "run_cases", lambda build, selection, path: (set(selection), cold_records()))
    monkeypatch.setattr(noise, "measure", lambda setup, lock, found, code, folder: other_sources())

    assert model_bench.main() == 0
    printed = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out):
        printed.setdefault(name, []).append(float(value))
    assert printed["coldstart_us"] == pytest.approx([2.1, 4.0, 1.8])

    # the loop model and the budget at each ratio's band and code, with the ring's noise scaled from ÷15
    loaded = cosim.load_figures(tmp_path / "figures.json")
    assert (loaded["gain"], loaded["v0"]) == pytest.approx((GAIN, V0))
    ring = cosim.make_ring(loaded)
    expected = []
    for ratio, name in model_bench.COLD_CASES.items():
        found = cold_records()[name]["figures"]
        params = cosim.loop_parameters(loaded, ring, found["band"], ratio, found["code"])
        scale = (ratio / 15) ** 2
        sources = {"ring": ("ring", lambda offsets, scale=scale: scale * 1e-2 / offsets ** 2),
                   "flicker": ("ring", lambda offsets, scale=scale: scale * 1e4 / offsets ** 3),
                   **{key: (source.kind, source.at) for key, source in other_sources().items()}}
        expected.append(jitter.budget(params, sources)[1])
    assert printed["rj_ps"] == pytest.approx(expected, rel=1e-3)
    assert len(set(np.round(expected, 4))) == 3
    assert len(printed["bw_mhz"]) == len(printed["pm_deg"]) == 3
    assert all(math.isfinite(value) and value > 0 for value in printed["bw_mhz"] + printed["pm_deg"])
    record = json.loads((tmp_path / "jitter.json").read_text())
    assert sorted(record["ratios"]) == ["14", "15", "16"]
