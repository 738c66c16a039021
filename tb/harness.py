# Loop harness around the logic

import math
import random
from collections import deque

from cocotb.triggers import ReadOnly, ReadWrite, Timer
from cocotb.utils import get_sim_time

from model.plant import Controls

PORT_DELAY = 2e-9
ORDERS = ("apart", "together", "reference_first", "divided_first", "mixed")
MIXED_SEED = 1


def check_duty(duty):
    """The reference's high time as a fraction of its period, strictly between 0 and 1."""
    if isinstance(duty, bool) or not isinstance(duty, (int, float)):
        raise ValueError(f"the reference duty must be a number, got {duty!r}")
    if not 0 < duty < 1:
        raise ValueError(f"the reference duty must lie between 0 and 1, got {duty!r}")
    return float(duty)


def check_order(order):
    """How the harness delivers a divided edge that falls on the same picosecond as a reference edge."""
    if order not in ORDERS:
        raise ValueError(f"unknown order of coincident edges {order!r}, expected one of {', '.join(ORDERS)}")
    return order


class Reference:
    """Reference edges: a frequency and duty, steps of the frequency, and dropouts that resume at a phase."""

    def __init__(self, frequency, duty, steps=(), dropouts=()):
        if not frequency > 0:
            raise ValueError("the reference frequency must be positive")
        self.frequency = float(frequency)
        self.duty = check_duty(duty)
        self.steps = sorted((float(time), float(value)) for time, value in steps)
        self.dropouts = sorted((float(start), float(length), float(phase)) for start, length, phase in dropouts)
        self.last = None

    def frequency_at(self, time):
        value = self.frequency
        for start, step in self.steps:
            if time >= start:
                value = step
        return value

    def high_time(self, edge):
        """High time of the pulse that rises at edge."""
        return self.duty / self.frequency_at(edge)

    def next_edge(self):
        """Time of the rising edge after the last one returned, the first at 0."""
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


def picoseconds(time):
    return round(time * 1e12)


def check_pulse(rise, fall, next_rise):
    """Refuse a reference pulse that is not high and then low for at least a picosecond each."""
    if not picoseconds(rise) < picoseconds(fall) < picoseconds(next_rise):
        raise ValueError(f"a reference pulse high {(fall - rise) * 1e12:.2f} ps of {(next_rise - rise) * 1e12:.2f} ps "
                         "is not high and low for a whole picosecond each")


class Harness:
    """Drives the logic's clocks from the plant and the reference, and feeds its outputs back.

    The event loop runs in time order: a divided edge from the plant, a rising or falling
    reference edge, or a register port event 2 ns after a rising reference edge. After each
    rising edge the logic's outputs are read and applied to the plant from that instant.

    Edges on the same picosecond are coincident. With order "apart" the later one is moved
    1 ps on. Otherwise both are delivered in that time step: "together" in one delta cycle,
    "reference_first" or "divided_first" with the first edge's flip-flops settled before the
    second edge arrives, and "mixed" in one of those two orders drawn afresh for each pair.
    """

    def __init__(self, dut, plant, reference, log=print, order="apart"):
        self.dut = dut
        self.plant = plant
        self.reference = reference
        self.log = log
        self.order = check_order(order)
        self.draw = random.Random(MIXED_SEED)
        self.origin = get_sim_time(unit="ps")
        self.now = self.origin
        self.next_reference = reference.next_edge()
        self.next_fall = None
        self.port_time = None
        self.port_queue = deque()
        self.pending_read = False
        self.reads = []
        self.div_strobe = int(dut.div_strobe.value)
        self.early = False
        self.state = unpack(0)

        # bookkeeping for the checks
        self.cycles = 0
        self.searches = 0
        self.lock_times = []
        self.unlock_times = []
        self.hold_times = []
        self.hold_releases = []
        self.windows = []
        self.last_reference = 0.0
        self.deliveries = []
        self.coincidences = {"rising": 0, "falling": 0}
        self.samples = {"before": 0, "after": 0, "neither": 0}

    @property
    def time(self):
        """Plant time in s."""
        return self.plant.time

    async def _at(self, time):
        target = self.origin + picoseconds(time)
        delay = max(target - self.now, 1)
        await Timer(delay, unit="ps")
        self.now += delay

    async def step(self):
        limit = min(time for time in (self.next_reference, self.next_fall, self.port_time) if time is not None)
        edge = self.plant.advance(limit)

        if edge is None and limit not in (self.next_reference, self.next_fall):
            await self._at(limit)
            self._port()
            self.port_time = None
            self._early()
            return

        # take the first edge, then the other clock's edge on the same picosecond
        time = self.time
        if edge is not None:
            kinds = ["divided"]
        else:
            kinds = ["rising" if limit == self.next_reference else "falling"]
            self._reference_edge(kinds[0])
        if self.order != "apart":
            kinds = self._coincident(kinds, time)

        await self._at(time)
        sampled = len(kinds) > 1 and "rising" in kinds
        if sampled:
            before = int(self.dut.dut.counter.gray.value)
        delivered = await self._deliver(kinds)
        self.deliveries.append((time, delivered, self.order == "together"))
        self._early()
        if delivered != ("falling",):
            await ReadOnly()
            self._follow(int(self.dut.controls.value))

        # note whether the reference domain took the Gray count from before or after the coincident edge
        if sampled:
            gray = int(self.dut.dut.counter.gray.value)
            stage = int(self.dut.dut.sampler.sync.stage.value)
            if gray != before:
                self.samples["after" if stage == gray else "before" if stage == before else "neither"] += 1

    def _reference_edge(self, kind):
        if kind == "falling":
            self.next_fall = None
            return
        self.plant.reference_edge()
        self.next_fall = self.time + self.reference.high_time(self.time)
        self.next_reference = self.reference.next_edge()
        check_pulse(self.time, self.next_fall, self.next_reference)
        self.cycles += 1
        self.last_reference = self.time
        if self.port_queue or self.pending_read:
            self.port_time = self.time + PORT_DELAY

    def _coincident(self, kinds, time):
        instant = picoseconds(time)
        if kinds == ["divided"]:
            for kind, when in (("rising", self.next_reference), ("falling", self.next_fall)):
                if when is None or picoseconds(when) != instant:
                    continue
                if self.port_time is not None and self.port_time < when:
                    return kinds
                if self.plant.advance(when) is not None:
                    raise RuntimeError("two divided edges inside one picosecond")
                self._reference_edge(kind)
                return [kind, "divided"]
            return kinds

        # look for a divided edge later in the same picosecond
        limit = (instant + 0.499) * 1e-12
        for when in (self.port_time, self.next_fall, self.next_reference):
            if when is not None:
                limit = min(limit, when)
        if not self.plant.edge_within(limit - self.time):
            return kinds
        edge = self.plant.advance(limit)
        if edge is None or picoseconds(edge) != instant:
            raise RuntimeError(f"the plant's divided edge near {instant} ps moved when it was taken")
        return kinds + ["divided"]

    async def _deliver(self, kinds):
        """Drive the edges of one instant in the harness's order, and return that order."""
        first = self.order
        if first == "mixed" and len(kinds) > 1:
            first = self.draw.choice(("reference_first", "divided_first"))
        if first == "divided_first":
            kinds = sorted(kinds, key=lambda kind: kind != "divided")
        if len(kinds) > 1:
            self.coincidences[kinds[0] if kinds[0] != "divided" else kinds[1]] += 1
        for index, kind in enumerate(kinds):

            # The first ReadWrite applies the queued write and the second comes once the first
            # edge's flip-flops have updated, so the second edge sees their new values.
            if index and self.order != "together":
                await ReadWrite()
                await ReadWrite()

            if kind == "divided":
                self.div_strobe ^= 1
                self.dut.div_strobe.value = self.div_strobe
            else:
                self.dut.ref_in.value = int(kind == "rising")
        return tuple(kinds)

    def _early(self):
        if self.plant.early != self.early:
            self.early = self.plant.early
            self.dut.early.value = int(self.early)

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
        if previous["hold"] and not state["hold"]:
            self.hold_releases.append(self.time)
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
