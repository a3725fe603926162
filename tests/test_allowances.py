import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ALLOWANCES = tomllib.loads((ROOT / "bench/allowances.toml").read_text())
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "bench/benches.toml").read_text())["spec"]}


def test_allowances_cover_three_sigma_of_each_rail():
    assert ROWS["vp_spread"]["figure"] == "spread.vp_3sigma_mv"
    assert ROWS["vn_spread"]["figure"] == "spread.vn_3sigma_mv"
    assert ROWS["vp_spread"]["max"] == ALLOWANCES["vp_mv"]
    assert ROWS["vn_spread"]["max"] == ALLOWANCES["vn_mv"]


def test_offset_rows_set_the_rails_off_by_the_allowances():
    vp, vn = ALLOWANCES["vp_mv"] / 1e3, ALLOWANCES["vn_mv"] / 1e3
    offsets = {name: row["at"] for name, row in ROWS.items() if "vosp" in row.get("at", {}) or "vosn" in row.get("at", {})}
    assert set(offsets) == {"range_high_offset", "band_overlap_offset_low", "range_low_offset",
                            "band_overlap_offset_high", "headroom_offset", "headroom_offset_vn",
                            "ripple_headroom_gnd_offset"}
    for name in ("range_high_offset", "band_overlap_offset_low"):
        assert (offsets[name]["vosp"], offsets[name]["vosn"]) == (-vp, vn)
    for name in ("range_low_offset", "band_overlap_offset_high", "headroom_offset", "headroom_offset_vn"):
        assert (offsets[name]["vosp"], offsets[name]["vosn"]) == (vp, -vn)
    assert offsets["ripple_headroom_gnd_offset"]["vosp"] == vp
    assert "vosn" not in offsets["ripple_headroom_gnd_offset"]
