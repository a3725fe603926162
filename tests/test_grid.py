import pytest

from mallard import grid

KNOWN = {"tt": ("tt", 0.70, 25.0, 1.0), "ss_lv_hot_rc08": ("ss", 0.665, 125.0, 0.8)}
BASE = {"vp_mv": 520.0, "vp_target_mv": 520.0, "vn_mv": 140.0, "vn_target_mv": 140.0, "po_top_mv": 150.0,
        "po_bottom_mv": 200.0, "no_top_mv": 180.0, "no_bottom_mv": 90.0, "vp_pass_vds_mv": 180.0,
        "vn_pass_vds_mv": 140.0, "vdd_pct": 0.1, "gnd_pct": 0.05}


def write_point(root, corner, vd, figures, name=None):
    folder = root / (name or f"{corner}_vdctl_{vd}")
    folder.mkdir()
    (folder / "header.spice").write_text(f"* {corner} band=5.0 ripple_hz=0.0 vdctl={vd}\n.temp 25\n")
    (folder / "command.log").write_text("note: x\n" + "".join(f"{key} = {value}\n" for key, value in figures.items()))


def fill(root, changes=None):
    changes = changes or {}
    for corner in KNOWN:
        for vd in (-0.2, 0.2):
            write_point(root, corner, vd, {**BASE, **changes.get((corner, vd), {})})


def test_corners_of_the_configuration_are_the_grid():
    found = grid.corners()
    assert len(found) == 25
    assert found["tt"] == ("tt", 0.70, 25.0, 1.0)
    assert found["ss_lv_hot_rc08"] == ("ss", 0.665, 125.0, 0.8)
    assert found["ff_hv_cold_rc12"] == ("ff", 0.735, -40.0, 1.2)
    assert {value[0] for value in found.values()} == {"ss", "tt", "ff"}


@pytest.mark.parametrize("order", [("tt", "ss_lv_hot_rc08"), ("ss_lv_hot_rc08", "tt")])
def test_worst_takes_the_extreme_of_each_figure_in_either_order(tmp_path, order):
    bad, good = order
    fill(tmp_path, {(bad, 0.2): {"gnd_pct": 0.4, "vp_pass_vds_mv": 60.0, "vp_mv": 560.0},
                    (good, -0.2): {"vdd_pct": 0.3, "no_bottom_mv": 20.0, "vn_mv": 130.0}})
    runs = grid.collect(tmp_path, KNOWN)
    found = {what: (value, corner, vd) for what, value, corner, vd in grid.worst(runs)}
    assert found["largest step on ground (%)"] == (0.4, bad, 0.2)
    assert found["least vdd - VP (mV)"] == (60.0, bad, 0.2)
    assert found["largest step on VDD (%)"] == (0.3, good, -0.2)
    assert found["least room below no (mV)"] == (20.0, good, -0.2)
    # the middle of the two control ends: VP 40 mV high at one end only is 20 mV off
    assert found["VP's middle furthest from its target (mV)"] == (pytest.approx(20.0), bad, None)
    # VN 10 mV under its target at one end is 5 mV under in the middle, and keeps its sign
    assert found["VN's middle furthest from its target (mV)"] == (pytest.approx(-5.0), good, None)


def test_the_control_s_own_share_is_no_regulation_error(tmp_path):
    # VP 10 mV down at one end and up at the other is on target in the middle
    fill(tmp_path, {("tt", -0.2): {"vp_mv": 510.0}, ("tt", 0.2): {"vp_mv": 530.0},
                    ("ss_lv_hot_rc08", 0.2): {"vp_mv": 526.0}})
    found = {what: (value, corner) for what, value, corner, _ in grid.worst(grid.collect(tmp_path, KNOWN))}
    assert found["VP's middle furthest from its target (mV)"] == (pytest.approx(3.0), "ss_lv_hot_rc08")


def test_table_marks_what_misses(tmp_path):
    fill(tmp_path, {("ss_lv_hot_rc08", 0.2): {"gnd_pct": 0.401, "vp_pass_vds_mv": 52.0}})
    text = grid.table(grid.collect(tmp_path, KNOWN), KNOWN, "grid-1", "make grid")
    assert "run grid-1 (`make grid`" in text
    row = next(line for line in text.splitlines() if line.startswith("| ss_lv_hot_rc08 |") and "+0.2" in line)
    assert "0.401*" in row and "52.000*" in row and "0.100 |" in row
    assert "*" not in next(line for line in text.splitlines() if line.startswith("| tt |"))


def test_a_missing_point_fails(tmp_path):
    fill(tmp_path)
    for path in (tmp_path / "tt_vdctl_0.2").iterdir():
        path.unlink()
    (tmp_path / "tt_vdctl_0.2").rmdir()
    with pytest.raises(grid.GridError, match="no run"):
        grid.collect(tmp_path, KNOWN)


@pytest.mark.parametrize("text", ["vp_mv = nan\n", "vp_mv = 0.5V\n", ""])
def test_a_garbled_or_missing_figure_fails(tmp_path, text):
    fill(tmp_path)
    log = tmp_path / "tt_vdctl_0.2" / "command.log"
    log.write_text("".join(f"{key} = {value}\n" for key, value in BASE.items() if key != "vp_mv") + text)
    with pytest.raises(grid.GridError):
        grid.collect(tmp_path, KNOWN)


def test_a_header_of_another_corner_fails(tmp_path):
    fill(tmp_path)
    write_point(tmp_path, "xx_lv_hot_rc10", 0.2, BASE)
    with pytest.raises(grid.GridError, match="names no corner"):
        grid.collect(tmp_path, KNOWN)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(grid.GridError):
        grid.collect(tmp_path, KNOWN)
