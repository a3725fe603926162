"""Analog side of the logic bench in cocotb: reference clock, ring, preset, counter and the loop model."""

import json
import math
import os
from collections import deque
from pathlib import Path

import numpy as np
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from mallard import cosim

ROOT = Path(__file__).resolve().parents[2]
# The model bench points LOGIC_FIGURES at the figures it measured at its corner.
FIGURES = cosim.load_figures(os.environ.get("LOGIC_FIGURES") or ROOT / "tests" / "cases" / "logic_tt.json")
FEMTO = 1e15
PERIOD_FS = round(FEMTO / FIGURES["f_ref"])
OUTPUTS = ("en", "rstb", "band", "icp", "preset", "psel", "nsel", "win", "locked", "lol", "cal_fail", "trim_limit")

# sequencer states
SEARCH, KVCO_LOW, KVCO_HIGH, PLACE, RUN, HOLD, FAIL = 2, 3, 4, 6, 7, 8, 9

# registers
CONTROL, RATIO, BAND_OVERRIDE, ICP_OVERRIDE, PRESET_OVERRIDE, STATUS, TRIM, GAIN, GAIN_HIGH, FB_COUNT = range(10)


class Cycle:
    __slots__ = OUTPUTS + ("state", "time", "vd", "count", "running")

    def __init__(self, **values):
        for name, value in values.items():
            setattr(self, name, value)


class Analog:
    """Drives ref_clk and, at every rising edge, moves the analog state over the coming cycle."""

    def __init__(self, dut, ring, jitter=0.0, seed=1):
        self.dut = dut
        self.ring = ring
        self.jitter = jitter
        self.random = np.random.default_rng(seed)
        self.period_fs = PERIOD_FS
        self.preset = cosim.Preset(ring, FIGURES["preset_tau"])
        self.loop = None
        self.cycles = []
        self.runs = []
        self.windows = []
        self.fb_queue = deque()
        self.fb_wake = Event()
        self.late_edges = 0
        self.count = 0
        self.reset_time = None

    # reference clock and analog step

    async def clock(self):
        dut = self.dut
        while True:
            now = get_sim_time("fs")
            period = self.period_fs
            dut.ref_clk.value = 1
            await ReadOnly()
            outputs = {name: int(getattr(dut, name).value) for name in OUTPUTS}
            outputs["state"] = int(dut.seq.state.value)
            self.step(now, period, outputs)
            await Timer(period // 2, "fs")
            dut.ref_clk.value = 0
            dut.cnt.value = self.count
            await Timer(period - period // 2, "fs")

    def step(self, now, period, outputs):
        start, end = now / FEMTO, (now + period) / FEMTO
        running = outputs["en"] and outputs["rstb"] and not outputs["preset"]
        ratio = cosim.ratio_of(outputs["nsel"])

        if running:
            if self.loop is None:
                params = cosim.loop_parameters(FIGURES, self.ring, outputs["band"], ratio, outputs["icp"])
                self.loop = cosim.LoopStepper(params, start, self.preset.vd, self.preset.zd)
                self.runs.append(dict(start=len(self.cycles), references=[], edges=[]))
            params = self.loop.params
            params.band, params.icp_code, params.ratio = outputs["band"], outputs["icp"], ratio
            made = self.loop.advance(end)
            run = self.runs[-1]
            run["references"].append(end)
            run["edges"].extend(made)
            for edge in made:
                self.schedule(edge, 0.25 * ratio / self.loop.frequency())
            self.preset.vd, self.preset.zd = self.loop.vd, self.loop.zd
        else:
            self.loop = None
            self.count = self.preset.cycle(period / FEMTO, outputs["preset"] and outputs["en"], outputs["psel"],
                                           outputs["band"], outputs["win"] and outputs["rstb"], not outputs["rstb"])

        previous = self.cycles[-1] if self.cycles else None
        if previous is not None and previous.win and not outputs["win"]:
            self.windows.append(dict(state=previous.state, band=previous.band, tap=previous.psel, count=self.count))
        self.cycles.append(Cycle(time=start, vd=self.preset.vd, count=self.count, running=bool(running), **outputs))

    # fb pin

    def schedule(self, edge, width):
        if self.jitter:
            edge += self.jitter * self.random.standard_normal()
        rise = round(edge * FEMTO)
        self.fb_queue.append((rise, 1))
        self.fb_queue.append((rise + round(width * FEMTO), 0))
        self.fb_wake.set()

    async def drive_fb(self):
        while True:
            while not self.fb_queue:
                self.fb_wake.clear()
                await self.fb_wake.wait()
            at, value = self.fb_queue.popleft()
            now = get_sim_time("fs")
            if at > now:
                await Timer(at - now, "fs")
            else:
                self.late_edges += 1
            self.dut.fb.value = value

    # test side

    async def start(self, cocotb_module):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.cnt.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        cocotb_module.start_soon(self.clock())
        cocotb_module.start_soon(self.drive_fb())
        for _ in range(4):
            await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.reset_time = get_sim_time("fs") / FEMTO

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 1
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await Timer(1, "ps")
        return int(dut.reg_rdata.value)

    async def run(self, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk)

    async def until(self, condition, limit):
        """Cycles waited until condition(last cycle) holds, or None after limit cycles."""
        for waited in range(limit):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if self.cycles and condition(self.cycles[-1]):
                return waited
        return None

    @property
    def now(self):
        return self.cycles[-1].time if self.cycles else 0.0

    def errors(self, run=-1):
        """Reference edge times and fb less ref for one release of the loop."""
        segment = self.runs[run]
        references = np.array(segment["references"])
        return references, cosim.phase_errors(references, segment["edges"])

    def since(self, index):
        return self.cycles[index:]


class Checks:
    """Named checks of one case, written to the bench's results as one JSON line."""

    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.items = []
        self.notes = []
        self.figures = {}

    def check(self, label, passed, detail=""):
        passed = bool(passed)
        self.items.append(dict(label=label, passed=passed, detail=str(detail)))
        self.log.info("%s: %s %s", "pass" if passed else "FAIL", label, detail)
        return passed

    def figure(self, name, value):
        self.figures[name] = value

    def note(self, text):
        self.notes.append(text)
        self.log.info("note: %s", text)

    @property
    def failed(self):
        return [item for item in self.items if not item["passed"]]

    def write(self):
        path = os.environ.get("LOGIC_CHECKS")
        if not path:
            return
        record = dict(case=self.name, checks=len(self.items), failed=[item["label"] + " " + item["detail"]
                                                                     for item in self.failed], notes=self.notes,
                      figures=self.figures)
        with open(path, "a") as handle:
            handle.write(json.dumps(record) + "\n")
