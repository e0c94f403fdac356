"""Narif calibration logic testbench"""

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic, LogicArray
from cocotb.utils import get_sim_time

from replica import Replica
from sequence import BITS, FIRST_CODE, SEARCH_CLOCKS, planned

CLOCK_NS = 1000
DRIVE_NS = CLOCK_NS // 4
COMPARATOR_NS = 100
SETTLE_NS = 10
RESET_CLOCKS = 3
HELD_CLOCKS = 40
SEED = 7

OUTPUTS = ("code", "cal_en", "cal_done", "bias_en", "rep_rst", "chop", "strobe")

# reset at these points (clock after release, target)
RESET_CASES = (
    (3, 0),  # settling
    (9, 31),  # preload of bit 4
    (16, 13),  # ramp of bit 4, after the chop
    (29, 22),  # strobe of bit 3
    (62, 5),  # strobe of bit 0
    (70, 27),  # code held, clock gated
)


def level(handle):
    """A signal's value as an integer, or None when any bit is x or z."""
    value = handle.value
    if not value.is_resolvable:
        return None
    if isinstance(value, LogicArray):
        return value.to_unsigned()
    return int(value)


def show(value, width=1):
    return "x" if value is None else format(value, f"0{width}b")


def expect_levels(checks, state, planned_levels, where):
    for name, planned_level in planned_levels.items():
        width = 5 if name == "code" else 1
        checks.expect(
            state[name] == planned_level,
            f"{where}: {name} {show(state[name], width)}, planned {show(planned_level, width)}",
        )


class Checks:
    """Counts checks and failures; a failure is logged and the test goes on."""

    def __init__(self, dut, test):
        self.log = dut._log
        self.test = test
        self.count = 0
        self.failures = 0
        self.messages = []

    def expect(self, condition, message):
        self.count += 1
        if not condition:
            self.failures += 1
            self.messages.append(message)
            self.log.error("check failed: %s", message)

    def finish(self):
        record = {
            "test": self.test,
            "checks": self.count,
            "failures": self.failures,
            "messages": self.messages[:50],
        }
        with open(os.environ["NARIF_LOGIC_CHECKS"], "a") as stream:
            stream.write(json.dumps(record) + "\n")
        self.log.info("%s: %d checks, %d failed", self.test, self.count, self.failures)
        assert self.failures == 0, f"{self.failures} of {self.count} checks failed"


class CalBench:
    """Drives narif_cal with the replica model and checks it against the planned sequence."""

    def __init__(self, dut, checks):
        self.dut = dut
        self.checks = checks
        self.random = random.Random(SEED)
        self.clock_edges = []
        self.gated_edges = []
        self.release_time = None

    async def start(self):
        self.dut.wake.value = 0
        self.dut.cmp.value = Logic("X")
        Clock(self.dut.clk, CLOCK_NS, unit="ns").start()
        cocotb.start_soon(self.watch_gated_clock())

        # move to the drive point, a quarter period before a rising edge
        await FallingEdge(self.dut.clk)
        await Timer(DRIVE_NS, unit="ns")

    async def watch_gated_clock(self):
        while True:
            await RisingEdge(self.dut.gated_clk)
            self.gated_edges.append(get_sim_time("step"))

    def sample(self):
        return {name: level(getattr(self.dut, name)) for name in OUTPUTS}

    async def next_clock(self):
        """Wait for a rising edge of clk and sample the outputs in the middle of the period."""
        await RisingEdge(self.dut.clk)
        self.clock_edges.append(get_sim_time("step"))
        await FallingEdge(self.dut.clk)
        await ReadOnly()
        return self.sample()

    def expect_reset_state(self, state, where):
        levels = {"code": FIRST_CODE, "cal_done": 0, "cal_en": 1, "bias_en": 1, "rep_rst": 0, "strobe": 0}
        expect_levels(self.checks, state, levels, where)
        self.checks.expect(state["chop"] is not None, f"{where}: chop unknown in reset")

    async def reset(self, replica, where):
        """Assert rst_n at the drive point, hold it, release it and check the first state."""
        self.dut.rst_n.value = 0
        self.dut.cmp.value = Logic("X")
        replica.power_up()
        await Timer(SETTLE_NS, unit="ns")
        self.expect_reset_state(self.sample(), f"{where}, as rst_n falls")

        # hold reset with the clock running
        for held in range(RESET_CLOCKS):
            state = await self.next_clock()
            self.expect_reset_state(state, f"{where}, clock {held + 1} in reset")
            await Timer(DRIVE_NS, unit="ns")

        # release between edges
        self.dut.rst_n.value = 1
        await Timer(SETTLE_NS, unit="ns")
        self.release_time = get_sim_time("step")
        self.expect_planned(self.sample(), planned(0, replica.target), 0, {}, f"{where}, at release")
        await Timer(DRIVE_NS - SETTLE_NS, unit="ns")

    def expect_planned(self, state, plan, wake, chop_first, where):
        searching = plan.cal_done == 0
        levels = {
            "code": plan.code,
            "cal_done": plan.cal_done,
            "cal_en": int(searching),
            "bias_en": 1 if searching else wake,
            "rep_rst": plan.rep_rst,
            "strobe": plan.strobe,
        }
        expect_levels(self.checks, state, levels, f"{where} with wake {wake}")

        # hold chop through the first half of the ramp and toggle it for the second half and the strobe
        if plan.chop_half is None:
            return
        chop = state["chop"]
        if plan.chop_half == 0 and plan.bit not in chop_first:
            chop_first[plan.bit] = chop
            self.checks.expect(chop is not None, f"{where}: chop unknown at the start of the ramp")
            return
        first = chop_first.get(plan.bit)
        planned_chop = first if plan.chop_half == 0 else (None if first is None else 1 - first)
        half = "first" if plan.chop_half == 0 else "second"
        self.checks.expect(
            chop is not None and chop == planned_chop,
            f"{where}: chop {show(chop)} in the {half} half of the ramp of bit {plan.bit}, "
            f"planned {show(planned_chop)}",
        )

    async def search(self, target, reset_clock=None, label=None):
        """Calibrate from reset against a die whose target is `target`, checking every clock."""
        label = label or f"target {target}"
        replica = Replica(target)
        await self.reset(replica, label)
        expect = self.checks.expect

        clock = 0
        wake = 0
        chop_first = {}
        held = None
        for _ in range(2 * (SEARCH_CLOCKS + HELD_CLOCKS)):
            state = await self.next_clock()
            clock += 1
            where = f"{label}, clock {clock}"
            self.expect_planned(state, planned(clock, target), wake, chop_first, where)

            # keep the held state while clk runs
            if clock == SEARCH_CLOCKS:
                held = state
            elif held is not None:
                for name in ("code", "rep_rst", "chop", "strobe", "cal_done"):
                    expect(
                        state[name] == held[name],
                        f"{where}: {name} moved from {show(held[name])} to {show(state[name])} "
                        "after cal_done",
                    )

            # ramp the replica and strobe the comparator
            powered = state["cal_en"] == 1 and state["bias_en"] == 1
            decision = replica.clock(
                state["code"], state["rep_rst"], state["chop"], state["strobe"], powered
            )
            await Timer(COMPARATOR_NS, unit="ns")
            if decision is not False:
                expect(decision is not None, f"{where}: comparator strobed with no defined ramp")
                self.dut.cmp.value = Logic("X") if decision is None else decision
            await Timer(DRIVE_NS - COMPARATOR_NS, unit="ns")

            # reset in the middle, once
            if reset_clock == clock:
                reset_clock = None
                await self.reset(replica, f"{label}, reset at clock {clock}")
                clock = 0
                chop_first = {}
                held = None
                continue

            if clock >= SEARCH_CLOCKS + HELD_CLOCKS:
                break

            # toggle wake at random, which bias_en follows through a gate once done
            wake = self.random.randint(0, 1)
            self.dut.wake.value = wake
            if clock >= SEARCH_CLOCKS:
                await Timer(SETTLE_NS, unit="ns")
                bias_en = level(self.dut.bias_en)
                expect(
                    bias_en == wake,
                    f"{where}: bias_en {show(bias_en)} {SETTLE_NS} ns after wake went to {wake}",
                )

        # check the end of the search
        final = self.sample()
        expect(
            final["code"] == target and final["cal_done"] == 1,
            f"{label}: search ended on code {show(final['code'], 5)} with cal_done {show(final['cal_done'])}",
        )
        expect(
            replica.strobes == BITS,
            f"{label}: {replica.strobes} strobes after the last release, planned {BITS}",
        )
        self.expect_gated_clock(label)
        self.dut.wake.value = 0
        return final["code"]

    def expect_gated_clock(self, label):
        """The gated clock pulses on the 63 edges of the search and never after cal_done."""
        clock_edges = [time for time in self.clock_edges if time > self.release_time]
        gated_edges = [time for time in self.gated_edges if time > self.release_time]
        search_edges = clock_edges[:SEARCH_CLOCKS]
        self.checks.expect(
            len(search_edges) == SEARCH_CLOCKS,
            f"{label}: {len(search_edges)} edges of clk after the release, planned {SEARCH_CLOCKS} or more",
        )
        missing = len(set(search_edges) - set(gated_edges))
        late = [time for time in gated_edges if search_edges and time > search_edges[-1]]
        self.checks.expect(missing == 0, f"{label}: the gated clock missed {missing} search edges")
        self.checks.expect(not late, f"{label}: {len(late)} edges of the gated clock after cal_done")
        self.clock_edges.clear()
        self.gated_edges.clear()


@cocotb.test()
async def search_every_target(dut):
    checks = Checks(dut, "search_every_target")
    bench = CalBench(dut, checks)
    await bench.start()

    # search for every target code in turn
    for target in range(2**BITS):
        code = await bench.search(target)
        dut._log.info("target %2d: code %s, %d failed checks so far", target, show(code, 5), checks.failures)
    checks.finish()


@cocotb.test()
async def reset_during_search(dut):
    checks = Checks(dut, "reset_during_search")
    bench = CalBench(dut, checks)
    await bench.start()

    # reset at each point, then the whole search again
    for reset_clock, target in RESET_CASES:
        label = f"target {target}, reset at clock {reset_clock}"
        code = await bench.search(target, reset_clock=reset_clock, label=label)
        dut._log.info(
            "reset at clock %2d, target %2d: code %s, %d failed checks so far",
            reset_clock,
            target,
            show(code, 5),
            checks.failures,
        )
    checks.finish()
