"""The regulated ring stepped through (band, vd) points in one transient, as the vco bench steps it."""

from mallard import spice

# The sweep powers the chip up from zero as the vco bench does, then walks its points one segment
# each. A segment settles before its window, because the regulator rings for about 4 ns after a
# small control step and about 7 ns after a step across the whole control.
SWEEP = """
vcore vddc 0 pwl(0 0 1n {{vdd}})
vaux vdda 0 pwl(0 0 1n {{vdd}})
ven en 0 pwl(0 0 1n {{vdd}})
vpreset preset 0 0
vvd vd 0 pwl({control})
ehalf half 0 vd 0 0.5
ecp vcp half vcm 0 1
ecn vcn 0 vcm half 1
{bands}
xbias vdda 0 en preset vcm vref0 nbias vtap0 vtap1 vtap2 vtap3 vtap4 vtap5 vtap6 vtap7 mr_bias
xreg vddc 0 vcp vcn vref0 vcm nbias en vp vn mr_reg
xring vddc 0 vp vn band0 band1 band2 ph1 ph2 ph3 mr_ring
xload1 0 vdda ph1 out1 INVx1_ASAP7_75t_R
xload2 0 vdda ph1 out2 INVx1_ASAP7_75t_R
bmid mid 0 v='(v(vp)+v(vn))/2'
bswing swing 0 v='v(vp)-v(vn)'
.ic v(ph2)=0.1
.options method=trap
.tran 5p {stop:.4e} 0 5p uic
.control
run
{measurements}
.endc
"""
LEAD = 62e-9
MEASURE = 3e-9
RAMP = 100e-12


def pwl(times, values):
    """Points of a stepped waveform, each value held from its time to the next."""
    points = [f"0 {values[0]}"]
    for time, before, after in zip(times[1:], values, values[1:]):
        points += [f"{time:.4e} {before}", f"{time + RAMP:.4e} {after}"]
    return " ".join(points)


def sweep_deck(points, settle):
    """Deck body that measures the ring's frequency at each (band, vd) point."""
    segment = settle + MEASURE
    starts = [LEAD + index * segment for index in range(len(points))]
    times = [0.0] + starts[1:]
    control = pwl(times, [f"{vd:.5f}" for _, vd in points])
    bands = "\n".join(f"vband{bit} band{bit} 0 pwl({pwl(times, [f'{{{(band >> bit) & 1}*vdd}}' for band, _ in points])})"
                      for bit in range(3))
    lines = []
    for index, start in enumerate(starts):
        begin, end = start + settle, start + segment
        lines += [f"let first{index} = -1", f"let second{index} = -1", f"let last{index} = -1",
                  f"meas tran first{index} when v(ph1)=v(mid) rise=1 from={begin:.4e} to={end:.4e}",
                  f"meas tran second{index} when v(ph1)=v(mid) rise=2 from={begin:.4e} to={end:.4e}",
                  f"let cycles{index} = floor(0.9*({end:.4e} - first{index})/(second{index} - first{index}))",
                  f"let edge{index} = cycles{index} + 1",
                  f"meas tran last{index} when v(ph1)=v(mid) rise=$&edge{index} from={begin:.4e} to={end:.4e}",
                  f"let frequency{index} = cycles{index}/(last{index} - first{index})",
                  f"meas tran swing{index} avg v(swing) from={begin:.4e} to={end:.4e}",
                  f"if first{index} < 0 or second{index} <= first{index} or last{index} <= second{index} or cycles{index} < 8",
                  f"  let frequency{index} = -1",
                  "end",
                  f"print frequency{index} swing{index}"]
    return SWEEP.format(control=control, bands=bands, stop=starts[-1] + segment, measurements="\n".join(lines))


def sweep(setup, name, points, settle):
    """Frequency and VP-VN at each (band, vd) point."""
    log = spice.run(sweep_deck(points, settle), setup.folder, name, setup.header, setup.netlist)
    print(f"note: run {name} at {setup.corner}: {len(points)} points in {log.cpu:.0f} s of ngspice CPU")
    names = [f"{kind}{index}" for index in range(len(points)) for kind in ("frequency", "swing")]
    found = spice.values(log, names)
    frequencies = [found[f"frequency{index}"] for index in range(len(points))]
    if min(frequencies) <= 0:
        raise spice.SimulationError(f"{name}: a segment held fewer than 8 whole cycles")
    return [(frequency, found[f"swing{index}"]) for index, frequency in enumerate(frequencies)]
