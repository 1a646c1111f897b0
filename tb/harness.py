"""The RTL in Icarus with the edge model closing its loops through cocotb.

The model runs ahead one clk80 period at a time, to just after the next clk80
rising edge: its clk80, fb_div4 and pherr edges are driven at their exact times,
and the RTL's outputs (band, pump count, hold, cp_en, enables, n31), which change
only on that edge, are read back and applied to the model at the chunk's end.
"""

import math

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.edge import CLK80_DELAY_S, EdgeLoop, settled_at, vco_frequency

OUTPUT_SETTLE_S = 10e-12

CTRL, BAND, STATUS, COUNT_LOW, COUNT_HIGH = range(5)
ENABLE, N31, MANUAL, AUTO_RELOCK = 1, 2, 4, 8
OFF, SUPPLY, BIAS, SEARCH, CLOSURE, LOCKED, TRACK, FAILED = range(8)

TARGET_COUNT = 512


def femtoseconds(t):
    return int(round(t * 1e15))


class Harness:
    def __init__(self, dut, fit, *, n=30, ref_fraction=0.0, **model):
        self.dut = dut
        self.fit = fit
        self.n = n
        self.ref_hz = fit.f_ref_hz * (1.0 + ref_fraction)
        self.loop = EdgeLoop(fit, n, band=0, vctrl0=0.0, ref_step=ref_fraction, hold=True, cp_en=False,
                             powered=False, **model)
        self.origin = None
        self.task = None
        self.running = False
        self.cursor = 0
        self.lock_times = []
        self.lock_high = 0

    # time

    def now(self):
        return (get_sim_time("fs") - self.origin) * 1e-15

    async def wait_until(self, t):
        delay = self.origin + femtoseconds(t) - get_sim_time("fs")
        if delay > 0:
            await Timer(delay, "fs")

    async def wait(self, seconds):
        await Timer(max(1, femtoseconds(seconds)), "fs")

    # co-simulation

    async def start(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "pherr", "clk80", "fb_div4"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        await Timer(1, "ns")
        self.origin = get_sim_time("fs")
        self.running = True
        self.task = cocotb.start_soon(self._cosimulate())
        await self.clocks(4)
        await Timer(2, "ns")
        dut.rst_n.value = 1
        await self.clocks(4)

    async def stop(self):
        self.running = False
        await self.task
        self.dut.rst_n.value = 0
        await Timer(1, "ns")

    async def _cosimulate(self):
        dut = self.dut
        signals = {"clk80": dut.clk80, "fb_div4": dut.fb_div4, "pherr": dut.pherr}
        while self.running:
            self._apply_outputs()
            end = self._next_boundary()
            self.loop.run_until(end)
            events = self.loop.events
            for event in events[self.cursor:]:
                handle = signals.get(event.kind)
                if handle is not None:
                    await self.wait_until(event.time)
                    handle.value = event.level
            self.cursor = len(events)
            await self.wait_until(end)

    def _next_boundary(self):
        loop = self.loop
        pending = [t for t, _, kind, level in loop.queue if kind == "clk80" and level and t > loop.t]
        if pending:
            return min(pending) + OUTPUT_SETTLE_S
        later = (-loop.ref_index) % 4
        return loop.next_ref + later * loop.ref_period + CLK80_DELAY_S + OUTPUT_SETTLE_S

    def _apply_outputs(self):
        dut = self.dut
        lock = int(dut.lock.value)
        if lock and not self.lock_high:
            self.lock_times.append(self.loop.t)
        self.lock_high = lock
        self.loop.drive(band=int(dut.band.value), count=2 * int(dut.b3.value) + int(dut.b2.value),
                        hold=int(dut.hold.value), cp_en=int(dut.cp_en.value),
                        supply=int(dut.ldo_en.value) and int(dut.bias_en.value), n=30 + int(dut.n31.value))

    async def clocks(self, cycles):
        for _ in range(cycles):
            await RisingEdge(self.dut.clk80)

    # registers

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk80)
        await Timer(1, "ns")
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.clk80)
        await Timer(1, "ns")
        dut.penable.value = 1
        await RisingEdge(dut.clk80)
        await Timer(1, "ns")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk80)
        await Timer(1, "ns")
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await Timer(1, "ns")
        value = int(dut.prdata.value)
        await RisingEdge(dut.clk80)
        await Timer(1, "ns")
        dut.penable.value = 1
        await RisingEdge(dut.clk80)
        await Timer(1, "ns")
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def status(self):
        value = await self.read(STATUS)
        return {"lock": value & 1, "lol": (value >> 1) & 1, "search_fail": (value >> 2) & 1,
                "state": (value >> 3) & 7}

    async def count(self):
        return await self.read(COUNT_LOW) + 256 * await self.read(COUNT_HIGH)

    # waiting

    async def wait_lock(self, timeout_s, poll_s=100e-9):
        """Model time of the lock flag's next rise, or None on a failed calibration or the time-out."""
        start = self.now()
        while self.now() < start + timeout_s:
            later = [t for t in self.lock_times if t >= start]
            if later:
                return later[0]
            if int(self.dut.state.value) == FAILED:
                return None
            await self.wait(poll_s)
        return None

    async def wait_state(self, states, timeout_s, poll_s=100e-9):
        deadline = self.now() + timeout_s
        while self.now() < deadline:
            if int(self.dut.state.value) in states:
                return self.now()
            await self.wait(poll_s)
        return None

    # judging

    def exact_count(self, band, vctrl=0.6):
        """The search count of a band at the park level: 512 fvco / (N fref)."""
        return TARGET_COUNT * vco_frequency(self.fit, band, vctrl) / (self.n * self.ref_hz)

    def phase_error_max(self, cycles=50):
        """Largest |t_fb - t_ref| over the last reference cycles (s)."""
        errors = self.loop.phase_errors()[-cycles:]
        if len(errors) < cycles:
            return math.inf
        return max(abs(e) for _, e in errors)

    def settled_at(self, limit_s):
        """Model time after which every reference cycle's phase error stays within the limit."""
        return settled_at(self.loop.phase_errors(), limit_s)
