# Loop harness around the logic

import math
from collections import deque

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from model.plant import Controls

PORT_DELAY = 2e-9


class Reference:
    """Rising reference edges: a frequency, steps of it, and dropouts that resume at a phase."""

    def __init__(self, frequency, steps=(), dropouts=()):
        if not frequency > 0:
            raise ValueError("the reference frequency must be positive")
        self.frequency = float(frequency)
        self.steps = sorted((float(time), float(value)) for time, value in steps)
        self.dropouts = sorted((float(start), float(length), float(phase)) for start, length, phase in dropouts)
        self.last = None

    def frequency_at(self, time):
        value = self.frequency
        for start, step in self.steps:
            if time >= start:
                value = step
        return value

    def next_edge(self):
        """Time of the edge after the last one returned, the first at 0."""
        if self.last is None:
            self.last = 0.0
            return 0.0
        edge = self.last + 1.0 / self.frequency_at(self.last)
        for start, length, phase in self.dropouts:
            if start <= edge < start + length:
                edge = start + length + phase / self.frequency_at(start + length)
        self.last = edge
        return edge


def unpack(word):
    """Logic outputs and status from the bench top's controls vector."""
    return {
        "bias_en": bool(word & 1), "osc_en": bool(word >> 1 & 1), "band": word >> 2 & 0xF,
        "trim": word >> 6 & 0xF, "preset": bool(word >> 10 & 1), "hold": bool(word >> 11 & 1),
        "lock": bool(word >> 12 & 1), "busy": bool(word >> 13 & 1), "flag": bool(word >> 14 & 1),
        "valid": bool(word >> 15 & 1), "last": bool(word >> 16 & 1), "count": word >> 17 & 0x7FF,
    }


class Harness:
    """Drives the logic's clocks from the plant and the reference, and feeds its outputs back.

    The event loop runs in time order: a divided edge from the plant, a reference edge, or a
    register port event 2 ns after a reference edge. After each clock edge the logic's outputs
    are read and applied to the plant from that instant.
    """

    def __init__(self, dut, plant, reference, log=print):
        self.dut = dut
        self.plant = plant
        self.reference = reference
        self.log = log
        self.origin = get_sim_time(unit="ps")
        self.now = self.origin
        self.next_reference = reference.next_edge()
        self.port_time = None
        self.port_queue = deque()
        self.pending_read = False
        self.reads = []
        self.ref_strobe = int(dut.ref_strobe.value)
        self.div_strobe = int(dut.div_strobe.value)
        self.early = False
        self.state = unpack(0)

        # bookkeeping for the checks
        self.cycles = 0
        self.searches = 0
        self.lock_times = []
        self.unlock_times = []
        self.hold_times = []
        self.windows = []
        self.last_reference = 0.0

    @property
    def time(self):
        """Plant time in s."""
        return self.plant.time

    async def _at(self, time):
        target = self.origin + round(time * 1e12)
        delay = max(target - self.now, 1)
        await Timer(delay, unit="ps")
        self.now += delay

    async def step(self):
        limit = self.next_reference
        if self.port_time is not None:
            limit = min(limit, self.port_time)
        edge = self.plant.advance(limit)

        if edge is not None:
            await self._at(edge)
            self.div_strobe ^= 1
            self.dut.div_strobe.value = self.div_strobe
            kind = "divided"
        elif limit == self.next_reference:
            await self._at(limit)
            self.ref_strobe ^= 1
            self.dut.ref_strobe.value = self.ref_strobe
            self.plant.reference_edge()
            self.next_reference = self.reference.next_edge()
            self.cycles += 1
            self.last_reference = self.time
            if self.port_queue or self.pending_read:
                self.port_time = self.time + PORT_DELAY
            kind = "reference"
        else:
            await self._at(limit)
            self._port()
            self.port_time = None
            kind = "port"

        if self.plant.early != self.early:
            self.early = self.plant.early
            self.dut.early.value = int(self.early)
        if kind != "port":
            await ReadOnly()
            self._follow(int(self.dut.controls.value))

    def _follow(self, word):
        state = unpack(word)
        previous = self.state
        if state["busy"] and not previous["busy"]:
            self.searches += 1
            self.log(f"  search started at {self.time * 1e6:.2f} us")
        if state["lock"] != previous["lock"]:
            (self.lock_times if state["lock"] else self.unlock_times).append(self.time)
            self.log(f"  lock {'declared' if state['lock'] else 'lost'} at {self.time * 1e6:.2f} us, band {state['band']}")
        if state["hold"] and not previous["hold"]:
            self.hold_times.append(self.time)
        if previous["last"] and not state["last"]:
            self.windows.append((self.time, state["valid"], state["flag"], state["count"]))
        self.state = state
        self.plant.set_controls(Controls(bias_en=state["bias_en"], osc_en=state["osc_en"], band=state["band"],
                                         trim=state["trim"], preset=state["preset"], hold=state["hold"]))

    def _port(self):
        if self.pending_read:
            self.reads.append(int(self.dut.reg_rdata.value))
            self.pending_read = False
        if not self.port_queue:
            self.dut.reg_we.value = 0
            return
        operation = self.port_queue.popleft()
        if operation[0] == "idle":
            self.dut.reg_we.value = 0
        elif operation[0] == "reset":
            self.dut.rst_n.value = int(operation[1])
            self.dut.reg_we.value = 0
        elif operation[0] == "write":
            self.dut.reg_addr.value = operation[1]
            self.dut.reg_wdata.value = operation[2]
            self.dut.reg_we.value = 1
        else:
            self.dut.reg_addr.value = operation[1]
            self.dut.reg_we.value = 0
            self.pending_read = True

    async def run_until(self, stop, until=None):
        """Run to plant time stop, or until the condition holds after a reference edge."""
        while self.time < stop:
            cycles = self.cycles
            await self.step()
            if until is not None and self.cycles != cycles and until(self):
                return True
        return False

    async def run_cycles(self, count, until=None):
        stop = self.cycles + count
        while self.cycles < stop:
            cycles = self.cycles
            await self.step()
            if until is not None and self.cycles != cycles and until(self):
                return True
        return False

    async def access(self, operations):
        """Register operations in order, one a reference cycle; returns the values read."""
        self.reads = []
        self.port_queue.extend(list(operations) + [("idle",)])
        start = self.last_reference + PORT_DELAY
        if self.port_time is None and self.time < start < self.next_reference:
            self.port_time = start
        while self.port_queue or self.pending_read or self.port_time is not None:
            await self.step()
        return list(self.reads)

    async def reset(self, cycles=4):
        await self.access([("reset", 0)] + [("read", 0)] * cycles + [("reset", 1)])


def settle_time(errors, threshold, after=0.0):
    """First time after which every paired phase error stays below threshold, from (time, error) pairs."""
    last_bad = None
    seen = False
    for time, error in errors:
        if time < after or error is None:
            continue
        seen = True
        if abs(error) >= threshold:
            last_bad = time
    if not seen:
        return math.inf
    if last_bad is None:
        return after
    later = [time for time, error in errors if time > last_bad and error is not None]
    return later[0] if later else math.inf
