"""Deck text shared by the loop benches: the top level with chosen blocks behavioural, and its stimulus."""

import re
from dataclasses import dataclass, field

from mallard.spice import ROOT

BLOCKS = ("bias", "pfd", "cp", "lf", "reg", "ring", "buf", "div", "cnt")
REFERENCE_HZ = 312.5e6
RATIOS = {14: 0, 15: 1, 16: 2}
# mr_pfd's reset overlap: both latches and the NANDs that take the reset low. A bench that holds
# these at 0 V while its operating point is solved, and releases them at time zero, starts the
# detector clearing both latches together rather than at its metastable reset (note on the mismatch
# bench's start, and note on the loop's operating point, section on the detector's start).
DETECTOR_HOLD = ("xpfd.ub", "xpfd.db", "xpfd.a3", "xpfd.b3")


OSCILLATOR = ("ring", "buf", "div", "cnt")


# Oscillator models of ring, buffer, divider and counter together
OSCILLATOR_MODELS = ("mr_osc_beh", "mr_osc_ring_beh")


def behavioural_files(blocks, oscillator=None, model=OSCILLATOR_MODELS[0]):
    files = [f"bench/behav/mr_{block}_beh.sp" for block in blocks]
    return files + [f"bench/behav/{model}.sp"] * (oscillator is not None)


def top(name, behavioural, oscillator=None, drop=(), model=OSCILLATOR_MODELS[0]):
    """mr_pll renamed to name, with each block in behavioural (block -> instance parameters) swapped for its model.

    With oscillator (its instance parameters), ring, buffer, divider and counter give way to one
    model of oscillator and divider: mr_osc_beh runs at the fb rate, mr_osc_ring_beh at the ring's."""
    text = (ROOT / "analog/mr_pll.sp").read_text()
    text, count = re.subn(r"(?m)^\.subckt mr_pll\b", f".subckt {name}", text)
    if count != 1:
        raise ValueError("analog/mr_pll.sp holds no .subckt mr_pll")
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        raise ValueError(f"no such blocks: {', '.join(sorted(unknown))}")
    swapped = set()

    def swap(match):
        block = match.group(2)
        if block not in behavioural:
            return match.group(0)
        swapped.add(block)
        parameters = behavioural[block]
        return f"{match.group(1)}mr_{block}_beh" + (f" {parameters}" if parameters else "")

    text = re.sub(r"(?m)^(x\w+ .*?)mr_(\w+)\s*$", swap, text)
    if oscillator is not None:
        if set(behavioural) & set(OSCILLATOR):
            raise ValueError("the oscillator model stands in for ring, buf, div and cnt together")
        text, count = re.subn(rf"(?m)^x\w+ .* mr_({'|'.join(OSCILLATOR)})\s*\n", "", text)
        if count != len(OSCILLATOR):
            raise ValueError("mr_pll does not instantiate each of ring, buf, div and cnt once")
        idle = " ".join(["clkp", "clkn"] + [f"cnt{bit}" for bit in range(10)])
        if model not in OSCILLATOR_MODELS:
            raise ValueError(f"no oscillator model {model}")
        lines = [f"xosc vdd vss vp vn fb {model} {oscillator}"]
        lines += [f"ridle{node} {node} vss 1meg" for node in idle.split()]
        text = re.sub(r"(?m)^\.ends", "\n".join(lines) + "\n.ends", text)
    if drop:
        if set(drop) - set(OSCILLATOR[1:]):
            raise ValueError("only buf, div and cnt can be left out")
        text, count = re.subn(rf"(?m)^x\w+ .* mr_({'|'.join(drop)})\s*\n", "", text)
        if count != len(set(drop)):
            raise ValueError(f"mr_pll does not instantiate each of {', '.join(drop)} once")
        driven = {"buf": ["clkp", "clkn"], "div": ["fb"], "cnt": [f"cnt{bit}" for bit in range(10)]}
        lines = [f"rheld{node} {node} vss 1meg" for block in drop for node in driven[block]]
        text = re.sub(r"(?m)^\.ends", "\n".join(lines) + "\n.ends", text)
    if swapped != set(behavioural):
        raise ValueError(f"mr_pll instantiates none of {', '.join(sorted(set(behavioural) - swapped))}")
    return text


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


@dataclass
class Stimulus:
    """Static controls and the reference of a closed-loop run."""

    band: int
    ratio: int = 15
    icp: int = 8
    psel: int = 0
    reference_delay: float = 1e-6
    reset_release: float = 0.1e-9
    loads: bool = True
    extra: list = field(default_factory=list)

    def lines(self, top_name):
        levels = {}
        for index, bit in enumerate(bits(self.band, 3)):
            levels[f"band{index}"] = bit
        for index, bit in enumerate(bits(self.icp, 4)):
            levels[f"icp{index}"] = bit
        for index, bit in enumerate(bits(self.psel, 3)):
            levels[f"psel{index}"] = bit
        for index, bit in enumerate(bits(RATIOS[self.ratio], 2)):
            levels[f"nsel{index}"] = bit
        levels.update(en=1, preset=0, win=0)
        period = 1 / REFERENCE_HZ
        out = [
            "* supplies: the IP alone on vdd, drivers and loads on vddx",
            "vsupply vdd 0 {vdd}",
            "vsupplyx vddx 0 {vdd}",
            "",
            "* reference through a kit inverter pair",
            f"vrefsource refsource 0 pulse(0 {{vdd}} {self.reference_delay:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
            "xrefdrive1 0 vddx refsource refbar INVx1_ASAP7_75t_R",
            "xrefdrive2 0 vddx refbar ref INVx1_ASAP7_75t_R",
            "",
            "* static controls",
        ]
        out += [f"v{name} {name} 0 {{{level}*vdd}}" for name, level in levels.items()]
        out += [f"vrstb rstb 0 pwl(0 0 {self.reset_release:.6e} 0 {self.reset_release + 20e-12:.6e} {{vdd}})"]
        if self.loads:
            out += ["", "* output loads"]
            out += [f"xload{side}{index} 0 vddx clk{side} load{side}{index} INVx4_ASAP7_75t_R" for side in "pn" for index in (1, 2)]
            out += ["cwirep clkp 0 {0.15f*wire}", "cwiren clkn 0 {0.15f*wire}"]
        out += [
            "",
            "xpll vdd 0 ref en rstb band0 band1 band2 icp0 icp1 icp2 icp3 preset psel0 psel1 psel2",
            f"+ nsel0 nsel1 win clkp clkn fb cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 {top_name}",
        ]
        return "\n".join(out + self.extra)
