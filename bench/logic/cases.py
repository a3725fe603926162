"""Cases of the logic bench, each one cocotb test of the same name."""

RATIOS = (14, 15, 16)
# Just inside a band edge, as a share of the target, and how far past the end bands the
# cal_fail cases put the target.
EDGE_MARGIN = 0.005
FAIL_MARGIN = 0.01
RAIL_SHORT = 0.005
STEP = 0.12
CHOICE_NUDGE = 0.003

CASES = {}

for ratio in RATIOS:
    CASES[f"cold_start_n{ratio}"] = dict(kind="cold", ratio=ratio)

# Random jitter of the architecture's budget on the fb pin alone, so that fb edges straddle
# the reference's rising edges and only a window on the falling edge counts exactly.
CASES["cold_start_jitter"] = dict(kind="jittered", ratio=15, jitter=2e-12)

CASES["cal_fail_ring_slow"] = dict(kind="cal_fail", ratio=15, side="slow")
CASES["cal_fail_ring_fast"] = dict(kind="cal_fail", ratio=15, side="fast")

for ratio in RATIOS:
    for kvco in (1.4e9, 2.8e9):
        CASES[f"kvco_{kvco / 1e9:.1f}_n{ratio}".replace(".", "p")] = dict(kind="kvco", ratio=ratio, kvco=kvco)
CASES["kvco_beyond_trim"] = dict(kind="kvco_beyond", ratio=15, kvco=1.0e9)

for band in range(8):
    for edge in ("low", "high"):
        CASES[f"band{band}_{edge}_edge"] = dict(kind="band_edge", ratio=15, band=band, edge=edge)

# The target on either side of the point where the search turns from band b to band b + 1, where
# the chosen band holds it farthest from its centre.
for band in range(7):
    for side in ("below", "above"):
        CASES[f"choice_{band}{band + 1}_{side}"] = dict(kind="band_choice", ratio=15, band=band, side=side)

CASES["railed_half_percent"] = dict(kind="railed", ratio=15)
CASES["reference_step"] = dict(kind="reference_step", ratio=15, step=STEP)
CASES["ratio_change"] = dict(kind="ratio_change", ratio=15, new_ratio=16)
CASES["band_override"] = dict(kind="band_override", ratio=15, band=3)
CASES["icp_override"] = dict(kind="icp_override", ratio=15, code=12)
CASES["preset_override"] = dict(kind="preset_override", ratio=15, tap=5)
