"""Ring frequency under 1% ripple on VDD and on ground, one run for each rail, side by side."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from mallard import spice, vco
from mallard.spice import ROOT

DECK = ROOT / "bench/ripple.sp"
RAILS = {"vdd": 0, "gnd": 1}
BAND = 4
VDCTL = 0.03
# Both runs start from the operating point with the ring held at one node, so the ripple can start
# after a short lead. From a power-up, V0 was still drifting by 0.01% in 20 ns after 0.3 us.
LEAD = 20e-9
# mr_reg's sense divider (Rd1 17.54k, Rd2 146k, Rd3 60.4k): the vp amplifier holds k = vrefp, so VP's
# target is vrefp / K_VP, and the vn amplifier holds VN at m + vosn, with m = M_VP VP. Both are ratios.
K_VP = (146 + 60.4) / (17.54 + 146 + 60.4)
M_VP = 60.4 / (17.54 + 146 + 60.4)
OPERATING = ("op_vp", "op_vn", "op_vdd", "op_vss", "op_vrefp", "op_po", "op_pta", "op_no", "op_nta", "op_nls")


def operating_figures(op, vosn):
    """The regulator's operating point before the ripple, in mV: each rail against its target, each pass
    device's drain-source voltage, and each amplifier's output against the nodes that bound its range."""
    vp_target = op["op_vrefp"] / K_VP
    vn_target = M_VP * vp_target + vosn
    return {
        "vp_mv": 1e3 * op["op_vp"],
        "vp_target_mv": 1e3 * vp_target,
        "vn_mv": 1e3 * op["op_vn"],
        "vn_target_mv": 1e3 * vn_target,
        "vp_pass_vds_mv": 1e3 * (op["op_vdd"] - op["op_vp"]),
        "vn_pass_vds_mv": 1e3 * (op["op_vn"] - op["op_vss"]),
        "po_top_mv": 1e3 * (op["op_vdd"] - op["op_po"]),
        "po_bottom_mv": 1e3 * (op["op_po"] - op["op_pta"]),
        "no_top_mv": 1e3 * (op["op_nta"] - op["op_no"]),
        "no_bottom_mv": 1e3 * (op["op_no"] - op["op_nls"]),
    }


def setting(name, default=None):
    """A number from SIGNOFF_<NAME>, or the default when there is one."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None or not text.strip():
        if default is None:
            raise spice.SimulationError(f"SIGNOFF_{name.upper()} is not set")
        return default
    try:
        return float(text)
    except ValueError:
        raise spice.SimulationError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None


def body(rail, ripple_hz, band, vdctl, state, offsets=(0.0, 0.0)):
    """bench/ripple.sp for one rail, started from state, without its title line and .end."""
    lines = DECK.read_text().split("\n")[1:]
    text = "\n".join(lines)
    parameters = (f".param rail={RAILS[rail]} ripple_hz={ripple_hz:.6g} band={band} vdctl={vdctl:.6g} "
                  f"vosp={offsets[0]:.6g} vosn={offsets[1]:.6g} tramp=0 tup={LEAD:.6g}")
    text, count = re.subn(r"(?m)^\.param rail=.*$", parameters, text)
    if count != 1:
        raise spice.SimulationError(f"{DECK.name} holds {count} lines that set rail, not one")
    text, count = re.subn(r"(?m)^\.end\s*\Z", "", text.rstrip() + "\n")
    if count != 1:
        raise spice.SimulationError(f"{DECK.name} does not end with .end")
    conditions = ".ic " + " ".join(f"{node}={value:.6g}" for node, value in state.items())
    text, count = re.subn(r"(?m)^(\.tran .* uic)$", lambda match: f"{conditions}\n{match.group(1)}", text)
    if count != 1:
        raise spice.SimulationError(f"{DECK.name} holds {count} .tran lines with uic, not one")
    return text


def state_body(band, vdctl, offsets, pins, nodeset):
    """The deck with its supply up from the start, solved once with the ring held at pins."""
    text = body("vdd", 0, band, vdctl, {}, offsets)
    text = re.sub(r"(?m)^\.ic\s*$", "", text)
    text = re.sub(r"(?m)^\.tran .*$", f"{nodeset}\n.ic {pins}\n.tran 1p 1p 0 1p", text)
    return re.sub(r"(?s)\.control.*\.endc", ".control\nset filetype=ascii\nrun\nwrite state.raw\n.endc", text)


def main():
    header, netlist, folder = spice.environment()
    spice.share(len(RAILS), "ripple")
    ripple_hz = setting("ripple_hz")
    band = setting("band", BAND)
    vdctl = setting("vdctl", VDCTL)
    offsets = (setting("vosp", 0.0), setting("vosn", 0.0))
    if ripple_hz < 0 or band != int(band) or not 0 <= band <= 7:
        raise spice.SimulationError(f"ripple_hz {ripple_hz:g} must be 0 or more and band {band:g} a code from 0 to 7")
    band = int(band)
    print(f"note: band {band}, vd {vdctl * 1e3:+.0f} mV, ripple at {ripple_hz:g} Hz "
          f"({'1% step' if ripple_hz == 0 else '1% sine'}), reference offsets {offsets[0] * 1e3:+.1f} mV on VP and "
          f"{offsets[1] * 1e3:+.1f} mV on VN, one run for each rail", flush=True)

    state, pins = spice.operating_state(lambda pins, nodeset: state_body(band, vdctl, offsets, pins, nodeset), folder,
                                        "ripple_state", header, netlist, nodesets=vco.STATE_NODESETS,
                                        band=band)
    print(f"note: both runs start from the operating point with the ring held at {pins}", flush=True)

    def one(rail):
        log = spice.run(body(rail, ripple_hz, band, vdctl, state, offsets), folder, f"ripple_{rail}", header, netlist)
        print(f"note: run ripple_{rail} took {log.cpu:.0f} s of ngspice CPU", flush=True)
        return spice.values(log, ["pct", "f_ghz", *OPERATING])

    with ThreadPoolExecutor(len(RAILS)) as pool:
        found = dict(zip(RAILS, pool.map(one, RAILS)))
    for rail in RAILS:
        print(f"{rail}_pct = {found[rail]['pct']:.6g}")
    for rail in RAILS:
        print(f"f_{rail}_ghz = {found[rail]['f_ghz']:.6g}")
    # Both runs hold the same circuit until the ripple starts, so the VDD run gives the operating point.
    print("note: the figures in mV are the regulator's operating point over the 6 ns before the ripple starts, "
          "from the VDD run: each rail and its target, each pass device's drain-source voltage, and each amplifier's "
          "output against the nodes that bound its range (po: vdd above, the pair's tail below; no: the pair's tail "
          "above, the load's source below)")
    for name, value in operating_figures(found["vdd"], offsets[1]).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
