"""Block figures of the loop model at one corner, each from a short ngspice run of the block on transistors."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from mallard import spice, vco
from mallard.measure import crossings

CODES = 16
NOMINAL_CODE = 8
WORKERS = 2
BAND = 4
TAPS = " ".join(f"vtap{index}" for index in range(8))


@dataclass
class Figures:
    """Every block figure that the loop model takes, in SI units; icp holds one current a trim code."""

    reset_delay: float
    icp: np.ndarray
    mismatch: float
    r: float
    c1: float
    c2: float
    preset_tau: float
    gain: float
    regulator_pole: float
    v0: float
    v0_tau: float
    divider_delay: float

    def lines(self):
        scalars = {name: value for name, value in vars(self).items() if name != "icp"}
        return ([f"icp{code} = {current:.6e}" for code, current in enumerate(self.icp)]
                + [f"{name} = {value:.6e}" for name, value in scalars.items()])


# Detector

# The third pair of edges is measured. The first two clear whatever state the operating point left
# in the latches (at ss_cold it can start with both outputs high, which takes two pairs to clear),
# and 400 ps between pairs is about ten reset pulses.
DETECTOR_PAIRS = 3
DETECTOR_PERIOD = 400e-12
DETECTOR_START = 50e-12
DETECTOR = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vlow low 0 0
xbias vdd 0 en low vcm vref0 nbias {taps} mr_bias

* ref and fb at equal edges, each through a kit inverter pair from a 20 ps edge
vref refsource 0 pulse(0 {{vdd}} {start:.4e} 20p 20p {width:.4e} {period:.4e})
vfb fbsource 0 pulse(0 {{vdd}} {start:.4e} 20p 20p {width:.4e} {period:.4e})
xref1 0 vdd refsource refmid INVx1_ASAP7_75t_R
xref2 0 vdd refmid ref INVx1_ASAP7_75t_R
xfb1 0 vdd fbsource fbmid INVx1_ASAP7_75t_R
xfb2 0 vdd fbmid fb INVx1_ASAP7_75t_R
xpfd vdd 0 ref fb up upb dn dnb mr_pfd

* pump at code 8, the detector's load, with its outputs held as below
* The filter is left out: it does not load the detector, and with it the operating point diverged
* at some corners once the zero resistor was a tenth of its value.
xcp vdd 0 up upb dn dnb low low low vdd vcm en vcp vcn mr_cp

* The floating source holds vd at 0 and the 1 uS sources define the common mode while the pump
* is idle, as in the pump's own testbench.
vd vcp vcn 0
gcp vcp 0 value={{1u*((v(vcp)+v(vcn))/2-v(vcm))}}
gcn vcn 0 value={{1u*((v(vcp)+v(vcn))/2-v(vcm))}}
.nodeset v(vcp)={{vdd/2}} v(vcn)={{vdd/2}}
* The latches can sit at a false balance in the operating point, both outputs high with no
* reset, so they are steered to the idle state.
.nodeset v(up)=0 v(dn)=0 v(upb)={{vdd}} v(dnb)={{vdd}} v(xpfd.ub)={{vdd}} v(xpfd.db)={{vdd}}

.options method=trap
.tran 1p {stop:.4e} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata detector.txt v(up) v(dn)
.endc
"""


def overlap(time, up, down, level, after):
    """Time that up and dn are both above level in the first pulse of each after the given time."""
    rises = [crossings(time, wave, level, "rise") for wave in (up, down)]
    falls = [crossings(time, wave, level, "fall") for wave in (up, down)]
    starts, ends = [], []
    for rise, fall in zip(rises, falls):
        rise = rise[rise > after]
        if rise.size == 0:
            raise spice.SimulationError("the detector gave no output pulse on the measured edges")
        fall = fall[fall > rise[0]]
        if fall.size == 0:
            raise spice.SimulationError("an output pulse of the detector did not end")
        starts.append(rise[0])
        ends.append(fall[0])
    width = min(ends) - max(starts)
    if width <= 0:
        raise spice.SimulationError("up and dn did not overlap at equal edges")
    return float(width)


def detector(header, netlist, folder, vdd):
    body = DETECTOR.format(taps=TAPS, start=DETECTOR_START, width=0.5 * DETECTOR_PERIOD - 20e-12,
                           period=DETECTOR_PERIOD, stop=DETECTOR_START + (DETECTOR_PAIRS - 0.5) * DETECTOR_PERIOD)
    log = spice.run(body, folder, "detector", header, netlist)
    data = spice.table(Path(folder) / "detector.txt", ["time", "v(up)", "v(dn)"])
    last = DETECTOR_START + (DETECTOR_PAIRS - 1) * DETECTOR_PERIOD
    return overlap(data["time"], data["v(up)"], data["v(dn)"], 0.5 * vdd, last), log.cpu


# Pump

# The code bits follow one swept source, so that each code's operating point starts from the last.
PUMP = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vlow low 0 0
xbias vdd 0 en low vcm vref0 nbias {taps} mr_bias

* up, upb, dn and dnb through kit inverters, set for each sweep below
vsu su 0 0
vsub sub 0 {{vdd}}
vsd sd 0 {{vdd}}
vsdb sdb 0 0
xu 0 vdd su up INVx1_ASAP7_75t_R
xub 0 vdd sub upb INVx1_ASAP7_75t_R
xd 0 vdd sd dn INVx1_ASAP7_75t_R
xdb 0 vdd sdb dnb INVx1_ASAP7_75t_R

* trim code from the swept source
vcode code 0 0
bcode0 icp0 0 v={{vdd}}*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
bcode1 icp1 0 v={{vdd}}*(floor((floor(v(code)+0.5))/2) - 2*floor((floor(v(code)+0.5))/4))
bcode2 icp2 0 v={{vdd}}*(floor((floor(v(code)+0.5))/4) - 2*floor((floor(v(code)+0.5))/8))
bcode3 icp3 0 v={{vdd}}*floor((floor(v(code)+0.5))/8)
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 vcm en vcp vcn mr_cp
xlf vdd 0 vcp vcn low low low low {taps} mr_lf

* vd held at 0 by the floating source, which carries the pump's differential current
vd vcp vcn 0
gcp vcp 0 value={{1u*((v(vcp)+v(vcn))/2-v(vcm))}}
gcn vcn 0 value={{1u*((v(vcp)+v(vcn))/2-v(vcm))}}
.nodeset v(vcp)={{vdd/2}} v(vcn)={{vdd/2}} v(xcp.dumpp)={{vdd/2}} v(xcp.dumpn)={{vdd/2}}

.control
* up alone at every code, then dn alone at the nominal code
dc vcode 0 {last} 1
let up = i(vd)
let k = 0
while k < {codes}
  set code = $&k
  let value = up[k]
  echo "up$code = $&value"
  let k = k + 1
end
alter vcode = {nominal}
alter vsu = {vdd}
alter vsub = 0
alter vsd = 0
alter vsdb = {vdd}
op
let down = -i(vd)
print down
.endc
"""


def pump(header, netlist, folder, vdd):
    """Up current of one side at every trim code and dn current at the nominal code, with vd held at 0."""
    body = PUMP.format(taps=TAPS, codes=CODES, last=CODES - 1, nominal=NOMINAL_CODE, vdd=f"{vdd:.6g}")
    log = spice.run(body, folder, "pump", header, netlist)
    found = spice.values(log, [f"up{code}" for code in range(CODES)] + ["down"])
    up = np.array([found[f"up{code}"] for code in range(CODES)])
    if np.any(up <= 0) or found["down"] <= 0:
        raise spice.SimulationError("the pump gave no current of the right sign at some code")
    return up, found["down"], log.cpu


# Filter

# The control nodes float at DC, so 10 GOhm to mid-rail gives them an operating point. It is
# 10^4 times the impedance of C1 at the lowest frequency of the sweep.
FILTER = """
vsupply vdd 0 {{vdd}}
vlow low 0 0
vhalf half 0 {{vdd/2}}

* preset off, taps where the ladder leaves them while preset is low
xlf vdd 0 vcp vcn low low low low low low low low low low low low mr_lf
{loads}
rholdp vcp half 10g
rholdn vcn half 10g
idrive vcn vcp dc 0 ac 1

.ac dec {points} {low:.4e} {high:.4e}
.control
set wr_singlescale
set wr_vecnames
run
let zreal = real(v(vcp) - v(vcn))
let zimag = imag(v(vcp) - v(vcn))
let hertz = real(frequency)
wrdata filter.txt hertz zreal zimag
.endc
"""
# The regulator's control pairs hang two 8-fin gates on each control node.
CONTROL_LOADS = """* gates of the regulator's control pairs
nloadp1 0 vcp 0 0 nmos_slvt l=42n nfin=8
nloadp2 0 vcp 0 0 nmos_slvt l=42n nfin=8
nloadn1 0 vcn 0 0 nmos_slvt l=42n nfin=8
nloadn2 0 vcn 0 0 nmos_slvt l=42n nfin=8"""
# Two decades either side of the zero and the third pole, near 1 and 27 MHz
FILTER_LOW = 1e4
FILTER_HIGH = 1e9
FILTER_POINTS = 10
# Worst relative misfit of |Z| over the sweep
FILTER_FIT_LIMIT = 0.02


def filter_impedance(s, r, c1, c2):
    """vd over the pump current of one side, for R and C1 in series with C2 across them on each side."""
    series = r + 1 / (s * c1)
    return 2 * series / (1 + s * c2 * series)


def fit_filter(frequencies, impedance):
    """R, C1 and C2 of one side from the differential impedance, and the worst relative misfit."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    s = 2j * np.pi * frequencies
    side = impedance / 2

    # side (a s + b s^2) = 1 + c s with a = C1 + C2, b = R C1 C2 and c = R C1, each row over |side s|
    scale = np.abs(side * s)
    rows = np.column_stack([side * s, side * s ** 2, -s]) / scale[:, None]
    target = 1 / scale
    matrix = np.vstack([rows.real, rows.imag])
    vector = np.concatenate([target.real, target.imag])
    columns = np.abs(matrix).max(axis=0)
    solution, *_ = np.linalg.lstsq(matrix / columns, vector, rcond=None)
    a, b, c = solution / columns
    if not (a > 0 and b > 0 and c > 0):
        raise spice.SimulationError("the filter's response fits no R, C1 and C2 above 0")
    c2 = b / c
    c1 = a - c2
    if c1 <= 0:
        raise spice.SimulationError("the filter's response fits no C1 above 0")
    start = np.log([c / c1, c1, c2])

    # polish on the relative error of Z
    def misfit(logs):
        model = filter_impedance(s, *np.exp(logs))
        return np.concatenate([(model / impedance - 1).real, (model / impedance - 1).imag])

    result = least_squares(misfit, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    r, c1, c2 = np.exp(result.x)
    worst = float(np.max(np.abs(filter_impedance(s, r, c1, c2) / impedance - 1)))
    return float(r), float(c1), float(c2), worst


def filter_values(header, netlist, folder):
    body = FILTER.format(loads=CONTROL_LOADS, points=FILTER_POINTS, low=FILTER_LOW, high=FILTER_HIGH)
    log = spice.run(body, folder, "filter", header, netlist)
    data = spice.table(Path(folder) / "filter.txt", ["hertz", "zreal", "zimag"])
    r, c1, c2, worst = fit_filter(data["hertz"], data["zreal"] + 1j * data["zimag"])
    if worst > FILTER_FIT_LIMIT:
        raise spice.SimulationError(f"the filter's response departs {100 * worst:.1f}% from its best R, C1 and C2")
    print(f"note: filter fit over {FILTER_LOW:.0e} to {FILTER_HIGH:.0e} Hz within {100 * worst:.2f}% of |Z|")
    return r, c1, c2, log.cpu


# Preset

# Preset is asserted at PRESET_START and the move is followed over the 50 ns the sequencer gives one.
PRESET_START = 0.2e-9
PRESET_WINDOW = 50e-9
PRESET = """
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vselect select 0 {{vdd}}

* preset through a kit inverter pair; the tap select picks tap 7 for vcp and tap 0 for vcn
vpreset presetsource 0 pwl(0 0 {start:.4e} 0 {edge:.4e} {{vdd}})
xpreset1 0 vdd presetsource presetmid INVx1_ASAP7_75t_R
xpreset2 0 vdd presetmid preset INVx1_ASAP7_75t_R
xbias vdd 0 en preset vcm vref0 nbias {taps} mr_bias
xlf vdd 0 vcp vcn preset select select select {taps} mr_lf
{loads}

* Both sides start at the opposite ends of the ladder, the longest move.
.ic v(vcp)={{vdd*0.25/0.7}} v(xlf.zp)={{vdd*0.25/0.7}} v(vcn)={{vdd*0.45/0.7}} v(xlf.zn)={{vdd*0.45/0.7}}

* As in the V0 deck, breakpoints every 2 ps hold the step short at the preset edge.
{pacing}
.options method=trap
.option abstol=1e-10
.tran 1p {stop:.4e} 0 {ceiling}
.control
set wr_singlescale
set wr_vecnames
* final state with preset held
alter @vpreset[pwl] = [ 0 {vdd} 1 {vdd} ]
op
let finalp = v(vcp)
let finaln = v(vcn)
let finalzp = v(xlf.zp)
let finalzn = v(xlf.zn)
print finalp finaln finalzp finalzn
alter @vpreset[pwl] = [ 0 0 {start:.4e} 0 {edge:.4e} {vdd} ]
run
wrdata preset.txt v(vcp) v(vcn) v(xlf.zp) v(xlf.zn)
.endc
"""
# Moves are followed from exp(-1) to exp(-3) of their size, past the ladder's own start.
SETTLE_FROM = 1.0
SETTLE_TO = 3.0


def time_constant(time, error, start=SETTLE_FROM, stop=SETTLE_TO):
    """Time constant of an error that decays to 0, from its last crossings of exp(-start) and exp(-stop)."""
    high = crossings(time, error, math.exp(-start), "fall")
    low = crossings(time, error, math.exp(-stop), "fall")
    if high.size == 0 or low.size == 0 or low[-1] <= high[-1]:
        raise spice.SimulationError(f"the move did not settle to exp(-{stop:g}) of its size in the run")
    if np.any(error[time > low[-1]] > math.exp(-stop)):
        raise spice.SimulationError("the move left its settled band again")
    return float((low[-1] - high[-1]) / (stop - start))


def relative_error(values, finals):
    """Largest distance of the given waves from their final values, over their first distance."""
    shares = [np.abs(wave - final) / abs(wave[0] - final) for wave, final in zip(values, finals)]
    return np.max(shares, axis=0)


def preset(header, netlist, folder, vdd):
    body = PRESET.format(taps=TAPS, loads=CONTROL_LOADS, start=PRESET_START, edge=PRESET_START + 20e-12,
                         stop=PRESET_START + PRESET_WINDOW, ceiling="50p", vdd=f"{vdd:.6g}",
                         pacing=pacing(PRESET_START - 50e-12, PRESET_START + 400e-12))
    log = spice.run(body, folder, "preset", header, netlist)
    final = spice.values(log, ["finalp", "finaln", "finalzp", "finalzn"])
    data = spice.table(Path(folder) / "preset.txt", ["time", "v(vcp)", "v(vcn)", "v(xlf.zp)", "v(xlf.zn)"])
    control = data["v(vcp)"] - data["v(vcn)"]
    capacitor = data["v(xlf.zp)"] - data["v(xlf.zn)"]
    error = relative_error([control, capacitor],
                           [final["finalp"] - final["finaln"], final["finalzp"] - final["finalzn"]])
    return time_constant(data["time"], error), log.cpu


# V0

V0_START = 1e-9
# The sequencer gives the references 0.10 us after enable.
V0_WINDOW = 100e-9
V0 = """
vsupply vdd 0 {{vdd}}
vlow low 0 0
venable enablesource 0 pwl(0 0 {start:.4e} 0 {edge:.4e} {{vdd}})
xenable1 0 vdd enablesource enablemid INVx1_ASAP7_75t_R
xenable2 0 vdd enablemid en INVx1_ASAP7_75t_R
xbias vdd 0 en low vcm vref0 nbias {taps} mr_bias

* gates of the regulator on V0 (both amplifiers' inputs) and on nbias (its five tails)
nloadref1 0 vref0 0 0 nmos_slvt l=42n nfin=16 nf=12
nloadref2 0 vref0 0 0 nmos_slvt l=42n nfin=4
nloadbias1 0 nbias 0 0 nmos_lvt l=42n nfin=8 nf=4
nloadbias2 0 nbias 0 0 nmos_lvt l=42n nfin=4

* The kit's inverters abort at a long step just past the enable edge, so breakpoints every 2 ps
* hold the step short there.
{pacing}
.option abstol=1e-10
.tran 1p {stop:.4e} 0 {ceiling}
.control
set wr_singlescale
set wr_vecnames
run
wrdata v0.txt v(vref0) v(xbias.vout)
.endc
"""


def pacing(start, stop, step=2e-12):
    """A source whose only use is a breakpoint every step from start to stop."""
    corners = " ".join(f"{start + index * step:.4e} 0" for index in range(round((stop - start) / step) + 1))
    return f"vpace pace 0 pwl(0 0 {corners})"


def v0_settling(header, netlist, folder):
    """Time constant of V0's rise after enable, against the core output at the end of the run."""
    body = V0.format(taps=TAPS, start=V0_START, edge=V0_START + 20e-12, stop=V0_START + V0_WINDOW, ceiling="50p",
                     pacing=pacing(V0_START - 50e-12, V0_START + 400e-12))
    log = spice.run(body, folder, "v0", header, netlist)
    data = spice.table(Path(folder) / "v0.txt", ["time", "v(vref0)", "v(xbias.vout)"])
    final = data["v(xbias.vout)"][-1]
    error = relative_error([data["v(vref0)"]], [final])
    return time_constant(data["time"], error), log.cpu


REGULATOR = """
vsupply vdd 0 {{vdd}}
vsupplyx vddx 0 {{vdd}}
ven en 0 {{vdd}}
vpreset preset 0 0
{bands}
xbias vdd 0 en preset vcm vref0 nbias {taps} mr_bias

* Each control node is driven through 1 kOhm with 20 ps edges, about mid-rail, where the pump's
* common-mode loop holds the filter.
vcontrolp sourcep 0 pwl({positive})
vcontroln sourcen 0 pwl({negative})
rcontrolp sourcep vcp 1k
rcontroln sourcen vcn 1k

xreg vdd 0 vcp vcn vref0 vcm nbias en vp vn mr_reg
xring vdd 0 vp vn band0 band1 band2 ph1 ph2 ph3 mr_ring
{chain}
{conditions}
{analysis}
"""
BUFFER = """* buffer into its loads
xbuf vdd 0 ph1 vp vn clkp clkn mr_buf
xloadp1 0 vddx clkp loadp1 INVx4_ASAP7_75t_R
xloadp2 0 vddx clkp loadp2 INVx4_ASAP7_75t_R
xloadn1 0 vddx clkn loadn1 INVx4_ASAP7_75t_R
xloadn2 0 vddx clkn loadn2 INVx4_ASAP7_75t_R
cwirep clkp 0 {0.15f*wire}
cwiren clkn 0 {0.15f*wire}"""
# Divider

# The divider is clocked at the loop's ratio-15 frequency through the kit inverters that stand for
# the buffer's output stage, from the all-zero state with the clock low, as in its own testbench.
# fb rises on the second clock edge.
DIVIDER_CLOCK = 15 * 312.5e6
DIVIDER = """
vsupply vdd 0 {{vdd}}
vdivider vdiv 0 {{vdd}}
vclock clocksource 0 pulse(0 {{vdd}} 20p 15p 15p {high:.4e} {period:.4e})
xclock1 0 vdd clocksource clockmid INVx1_ASAP7_75t_R
xclock2 0 vdd clockmid clk INVx4_ASAP7_75t_R

* ratio 15 and reset released, through kit inverters
vselect0 selectsource0 0 0
vselect1 selectsource1 0 {{vdd}}
vreset resetsource 0 0
xselect0 0 vdd selectsource0 nsel0 INVx1_ASAP7_75t_R
xselect1 0 vdd selectsource1 nsel1 INVx1_ASAP7_75t_R
xreset 0 vdd resetsource rstb INVx1_ASAP7_75t_R
xdiv vdiv 0 clk nsel0 nsel1 rstb fb mr_div

* the detector's input
xfbload1 0 vdd fb fbload1 INVx1_ASAP7_75t_R
xfbload2 0 vdd fb fbload2 INVx1_ASAP7_75t_R
cwirefb fb 0 {{0.15f*wire}}
{hold}

.options method=trap
.tran 1p {stop:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.txt v(clk) v(fb)
.endc
"""


def divider_hold():
    """Holds for the divider's flop nodes at the all-zero state with the clock low. Its dynamic
    nodes have no operating point of their own."""
    words = ["v(xdiv.x1.y)={vdd}", "v(xdiv.x1.n2)=0", "v(xdiv.x1.qb)={vdd}", "v(xdiv.q1)=0", "v(xdiv.x1.n3)=0"]
    for flop in range(2, 10):
        output = "v(fb)" if flop == 9 else f"v(xdiv.q{flop})"
        words += [f"v(xdiv.x{flop}.{node})={{vdd}}" for node in ("n1", "x", "y", "n2", "qb")]
        words += [f"{output}=0", f"v(xdiv.x{flop}.n3)=0"]
    return ".ic " + " ".join(words)


def edge_delay(time, launch, edge, level):
    """Delay from the last rising crossing of launch before the first rising crossing of edge."""
    edges = crossings(time, edge, level, "rise")
    if edges.size == 0:
        raise spice.SimulationError("no fb edge in the divider's run")
    launches = crossings(time, launch, level, "rise")
    launches = launches[launches < edges[0]]
    if launches.size == 0:
        raise spice.SimulationError("no clock edge ahead of the divider's fb edge")
    return float(edges[0] - launches[-1])


def divider(header, netlist, folder, vdd):
    """Delay from a clkp edge to the fb edge that it launches."""
    period = 1 / DIVIDER_CLOCK
    body = DIVIDER.format(high=0.5 * period - 15e-12, period=period, hold=divider_hold(), stop=20e-12 + 2.75 * period)
    log = spice.run(body, folder, "divider", header, netlist)
    data = spice.table(Path(folder) / "divider.txt", ["time", "v(clk)", "v(fb)"])
    return edge_delay(data["time"], data["v(clk)"], data["v(fb)"], 0.5 * vdd), log.cpu


# Regulator, ring and buffer

# vd steps to +STEP and then to -STEP, a tenth of the control's range of +-0.2 V, where VP-VN is
# still linear in vd.
STEP = 0.02
# The regulator's pole reaches about 2 ns at ss_cold, so each step is held 15 ns to settle to 1%.
# vd = 0 is held for the lead-in and settling time of the vco bench, in which the buffer charges.
HOLD = 15e-9
# VP-VN is averaged over whole ring periods in the last AVERAGE of each level.
AVERAGE = 1.5e-9
REGULATOR_STEP = "3p"
EDGE = 20e-12


def control_waves(times, levels):
    """pwl points of vcp and vcn for vd stepping to each level at its time, about vdd/2."""
    positive, negative = [], []
    for index, (time, level) in enumerate(zip(times, levels)):
        if index:
            before = levels[index - 1]
            positive.append(f"{time:.4e} {{vdd/2{0.5 * before:+.5f}}}")
            negative.append(f"{time:.4e} {{vdd/2{-0.5 * before:+.5f}}}")
            time += EDGE
        positive.append(f"{time:.4e} {{vdd/2{0.5 * level:+.5f}}}")
        negative.append(f"{time:.4e} {{vdd/2{-0.5 * level:+.5f}}}")
    return " ".join(positive), " ".join(negative)


def regulator_deck(chain, conditions, analysis, times=(0.0,), levels=(0.0,), band=BAND):
    positive, negative = control_waves(times, levels)
    return REGULATOR.format(bands=vco.band_sources(band), taps=TAPS, positive=positive, negative=negative,
                            chain=chain, conditions=conditions, analysis=analysis)


def regulator_state(header, netlist, folder, band):
    """Node voltages of bias, regulator and held ring at vd = 0, found without the buffer."""
    analysis = ".tran 1p 1p 0 1p\n.control\nset filetype=ascii\nrun\nwrite state.raw\n.endc"

    def body(pins, nodeset):
        return regulator_deck(vco.STAND_IN, f"{nodeset}\n.ic {pins}", analysis, band=band)

    before = spice.spent()
    state, pins = spice.operating_state(body, folder, "regulator_state", header, netlist, nodesets=vco.STATE_NODESETS,
                                        band=band)
    print(f"note: regulator operating point found with the ring held at {pins}")
    return {node: value for node, value in state.items() if "opstand" not in node}, spice.spent() - before


def whole_periods(time, edges, start, stop):
    """First and last ring edge within start to stop, whole periods apart."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise spice.SimulationError(f"fewer than two ring periods between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return inside[0], inside[-1]


def period_mean(time, wave, start, stop):
    """Mean of a waveform from start to stop by the trapezoid rule, with the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, wave)
    return float(np.trapezoid(values, points) / (stop - start))


def moving_average(time, wave, width):
    """Mean of the waveform over a window of the given width centred on each time point."""
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time))])
    half = 0.5 * width
    later = np.interp(np.clip(time + half, time[0], time[-1]), time, integral)
    earlier = np.interp(np.clip(time - half, time[0], time[-1]), time, integral)
    span = np.clip(time + half, time[0], time[-1]) - np.clip(time - half, time[0], time[-1])
    return (later - earlier) / span


def first_order(time, drive, tau):
    """Response of a unity-gain single pole with time constant tau, settled on the drive's first value."""
    response = np.empty_like(drive)
    response[0] = drive[0]
    for index in range(1, drive.size):
        share = 1 - math.exp(-(time[index] - time[index - 1]) / tau)
        response[index] = response[index - 1] + share * (0.5 * (drive[index] + drive[index - 1]) - response[index - 1])
    return response


def fit_pole(time, drive, swing, period, shortest, longest):
    """Time constant of one pole from drive to swing, both averaged over one period, and the fit's gain.

    The swing is fitted as offset + gain * (drive through the pole), so neither the gain nor the
    level needs to be known. time must be uniform."""
    averaged = moving_average(time, swing, period)
    valid = (time >= time[0] + period) & (time <= time[-1] - period)

    def residual(log_tau):
        response = moving_average(time, first_order(time, drive, math.exp(log_tau)), period)
        matrix = np.column_stack([np.ones(valid.sum()), response[valid]])
        solution, *_ = np.linalg.lstsq(matrix, averaged[valid], rcond=None)
        return float(np.sum((matrix @ solution - averaged[valid]) ** 2)), solution

    found = minimize_scalar(lambda value: residual(value)[0], bounds=(math.log(shortest), math.log(longest)),
                            method="bounded", options={"xatol": 1e-4})
    tau = math.exp(found.x)
    if not 1.01 * shortest < tau < 0.99 * longest:
        raise spice.SimulationError(f"the pole's time constant fit ran to its bound at {tau * 1e12:.0f} ps")
    return tau, float(residual(found.x)[1][1])


def buffer_delay(time, ph1, middle, clock, level, after):
    """Mean delay from each rising crossing of the ring's middle by ph1 to the clkp edge that follows."""
    ring = crossings(time, ph1 - middle, 0.0, "rise")
    clocks = crossings(time, clock, level, "rise")
    ring = ring[(ring > after) & (ring < clocks[-1] if clocks.size else False)]
    if ring.size == 0:
        raise spice.SimulationError("no clkp edge follows the ring after the lead-in")
    following = clocks[np.searchsorted(clocks, ring)]
    delays = following - ring
    return float(delays.mean()), float(np.ptp(delays)), delays.size


def regulator(header, netlist, folder, vdd, band):
    """G, the regulator's pole and V0 from VP-VN, and the buffer's delay, with the ring running."""
    state, start_cpu = regulator_state(header, netlist, folder, band)
    first = vco.LEAD + vco.SETTLE
    times = [0.0, first, first + HOLD]
    levels = [0.0, STEP, -STEP]
    stop = first + 2 * HOLD
    conditions = ".ic " + " ".join(f"{node}={value:.6g}" for node, value in state.items())
    # The kit's gate currents fail the default 1 pA test at the control's breakpoints now and then.
    analysis = "\n".join([".option abstol=1e-10",
                          f".tran {REGULATOR_STEP} {stop:.4e} 0 {REGULATOR_STEP} uic", ".control", "set wr_singlescale",
                          "set wr_vecnames", "run",
                          "wrdata regulator.txt v(vp) v(vn) v(vcp) v(vcn) v(ph1) v(clkp)", ".endc"])
    log = spice.run(regulator_deck(BUFFER, conditions, analysis, times, levels, band), folder, "regulator", header,
                    netlist)
    columns = ["time", "v(vp)", "v(vn)", "v(vcp)", "v(vcn)", "v(ph1)", "v(clkp)"]
    data = spice.table(Path(folder) / "regulator.txt", columns)
    time = data["time"]
    swing = data["v(vp)"] - data["v(vn)"]
    control = data["v(vcp)"] - data["v(vcn)"]
    middle = 0.5 * (data["v(vp)"] + data["v(vn)"])
    edges = crossings(time, data["v(ph1)"] - middle, 0.0, "rise")

    # VP-VN and vd at the end of each level
    settled = []
    for end in times[1:] + [stop]:
        first, last = whole_periods(time, edges, end - AVERAGE, end)
        settled.append((period_mean(time, swing, first, last), period_mean(time, control, first, last)))
    (swing0, control0), (swing_high, control_high), (swing_low, control_low) = settled
    gain = (swing_high - swing_low) / (control_high - control_low)
    v0 = swing0 - gain * control0

    # pole, from both steps on a uniform grid
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    grid = np.arange(times[1] - AVERAGE, stop, float(REGULATOR_STEP[:-1]) * 1e-12)
    tau, step_gain = fit_pole(grid, np.interp(grid, time, control), np.interp(grid, time, swing), period,
                              shortest=2 * period / 10, longest=HOLD)
    if math.exp(-(HOLD - AVERAGE) / tau) > 0.01:
        raise spice.SimulationError(f"the regulator's pole ({tau * 1e9:.2f} ns) leaves VP-VN unsettled "
                                    f"in the {HOLD * 1e9:.0f} ns of each level")

    delay, spread, count = buffer_delay(time, data["v(ph1)"], middle, data["v(clkp)"], 0.5 * vdd, vco.LEAD)
    print(f"note: ring period {period * 1e12:.1f} ps in band {band}; the pole's fit gives a step gain of "
          f"{step_gain:.4f} against G {gain:.4f} from the levels")
    print(f"note: buffer delay {delay * 1e12:.2f} ps over {count} ring edges, spread {spread * 1e12:.2f} ps")
    return gain, 1 / (2 * math.pi * tau), v0, delay, start_cpu + log.cpu


def measure(header, netlist, folder, vdd, band):
    """Every block figure at the corner that header sets."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {
            "regulator": pool.submit(regulator, header, netlist, folder / "regulator", vdd, band),
            "divider": pool.submit(divider, header, netlist, folder / "divider", vdd),
            "detector": pool.submit(detector, header, netlist, folder / "detector", vdd),
            "pump": pool.submit(pump, header, netlist, folder / "pump", vdd),
            "filter": pool.submit(filter_values, header, netlist, folder / "filter"),
            "preset": pool.submit(preset, header, netlist, folder / "preset", vdd),
            "v0": pool.submit(v0_settling, header, netlist, folder / "v0"),
        }
        results = {name: job.result() for name, job in jobs.items()}
    for name, result in results.items():
        print(f"note: {name} run in {result[-1]:.1f} s of ngspice CPU")
    gain, pole, v0, delay, _ = results["regulator"]
    up, down, _ = results["pump"]
    r, c1, c2, _ = results["filter"]
    return Figures(reset_delay=results["detector"][0], icp=up,
                   mismatch=float((up[NOMINAL_CODE] - down) / up[NOMINAL_CODE]), r=r, c1=c1, c2=c2,
                   preset_tau=results["preset"][0], gain=gain, regulator_pole=pole, v0=v0, v0_tau=results["v0"][0],
                   divider_delay=delay + results["divider"][0])


def main():
    header, netlist, folder = spice.environment()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise spice.SimulationError("SIGNOFF_VDD is not set to a number: run this through signoff") from None
    figures = measure(header, netlist, folder / "blocks", vdd, BAND)
    print(f"note: block runs took {spice.spent():.0f} s of ngspice CPU in all")
    for line in figures.lines():
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
