import re

import pytest

from mallard import decks


def instances(text):
    return {line.split()[0]: line.split()[-1] for line in text.split("\n") if line.startswith("x")}


def test_top_keeps_every_block_as_transistors_by_default():
    text = decks.top("pll_run", {})
    assert ".subckt pll_run " in text
    assert sorted(instances(text).values()) == sorted(f"mr_{block}" for block in decks.BLOCKS)


def test_top_swaps_named_blocks_with_their_parameters():
    text = decks.top("pll_run", {"cp": "imin=10u", "pfd": ""})
    assert re.search(r"(?m)^xcp .* mr_cp_beh imin=10u$", text)
    assert re.search(r"(?m)^xpfd .* mr_pfd_beh$", text)
    assert re.search(r"(?m)^xlf .* mr_lf$", text)


def test_top_oscillator_model_replaces_the_clock_chain():
    text = decks.top("pll_run", {}, oscillator="ratio=15")
    names = instances(text)
    assert "xring" not in names and "xdiv" not in names and "xcnt" not in names and "xbuf" not in names
    assert names["xosc"] == "ratio=15"
    assert re.search(r"(?m)^xosc vdd vss vp vn fb mr_osc_beh ratio=15$", text)
    assert re.search(r"(?m)^ridleclkp clkp vss", text)


def test_top_rejects_unknown_and_conflicting_blocks():
    with pytest.raises(ValueError):
        decks.top("pll_run", {"vco": ""})
    with pytest.raises(ValueError):
        decks.top("pll_run", {"ring": ""}, oscillator="ratio=15")


def test_stimulus_sets_band_ratio_and_trim_bits():
    text = decks.Stimulus(band=5, ratio=16, icp=9).lines("pll_run")
    levels = dict(re.findall(r"(?m)^v(\w+) \w+ 0 \{(\d)\*vdd\}$", text))
    assert [levels[f"band{bit}"] for bit in range(3)] == ["1", "0", "1"]
    assert [levels[f"nsel{bit}"] for bit in range(2)] == ["0", "1"]
    assert [levels[f"icp{bit}"] for bit in range(4)] == ["1", "0", "0", "1"]
    assert "INVx4_ASAP7_75t_R" in text


def test_stimulus_without_loads():
    assert "INVx4_ASAP7_75t_R" not in decks.Stimulus(band=0, loads=False).lines("pll_run")


def test_top_drop_leaves_out_clocked_blocks_and_holds_their_nets():
    text = decks.top("pll_state", {}, drop=("buf", "div", "cnt"))
    names = instances(text)
    assert "xbuf" not in names and "xdiv" not in names and "xcnt" not in names and "xring" in names
    assert re.search(r"(?m)^rheldfb fb vss 1meg$", text)
    with pytest.raises(ValueError):
        decks.top("pll_state", {}, drop=("ring",))


def test_top_takes_either_oscillator_model():
    text = decks.top("pll_run", {}, oscillator="ratio=15", model="mr_osc_ring_beh")
    assert re.search(r"(?m)^xosc vdd vss vp vn fb mr_osc_ring_beh ratio=15$", text)
    assert decks.behavioural_files({}, "ratio=15", "mr_osc_ring_beh") == ["bench/behav/mr_osc_ring_beh.sp"]
    assert decks.behavioural_files({"cp": ""}) == ["bench/behav/mr_cp_beh.sp"]
    with pytest.raises(ValueError):
        decks.top("pll_run", {}, oscillator="ratio=15", model="mr_vco_beh")


def test_every_oscillator_model_file_defines_its_subcircuit():
    for model in decks.OSCILLATOR_MODELS:
        text = (decks.ROOT / f"bench/behav/{model}.sp").read_text()
        assert re.search(rf"(?m)^\.subckt {model} vdd vss vp vn fb$", text)
