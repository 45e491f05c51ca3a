"""Loop model around the logic's pins."""

import json
import os
import random
import time
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Timer

from lorset.model import Controls, Parameters, Plant, read_trim_table
from settling import settling_time

ROOT = Path(__file__).resolve().parents[2]
TRIM_TABLE = ROOT / "rtl" / "trim_table.svh"
PERIOD_PS = 5000
LOCK_ERROR_S = 5e-12

# Register map
CTRL, BAND_SET, TRIM_SET, TRIM_SW, TRIM_CONST, STATUS, BAND, TRIM = range(8)
ENABLE, TAIL_MODE, AUTO_RELOCK, MANUAL = 1, 2, 4, 8

# Sequencer states
IDLE, START, MODE, SEARCH, ACQUIRE, HANDOVER, TRACK, FAIL = range(8)
STATE_NAMES = ("idle", "start", "mode", "search", "acquire", "handover", "track", "fail")

# Analog controls for each state: preset_en, fll_en, dz_en, ss_en
STATE_CONTROLS = {
    IDLE: (1, 0, 0, 0),
    START: (1, 0, 0, 0),
    MODE: (1, 0, 0, 0),
    SEARCH: (1, 0, 0, 0),
    ACQUIRE: (0, 1, 0, 0),
    HANDOVER: (0, 1, 1, 1),
    TRACK: (0, 1, 1, 1),
    FAIL: (1, 0, 0, 0),
}


def parameters():
    """Model parameters from LOGIC_PARAMETERS, or the architecture's nominal loop."""
    path = os.environ.get("LOGIC_PARAMETERS")
    return Parameters.load(path) if path else Parameters.nominal()


def report(case, **figures):
    """Append a case's figures to the file named by LOGIC_REPORT."""
    path = os.environ.get("LOGIC_REPORT")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": case, **figures}) + "\n")


@dataclass
class Sample:
    time_s: float
    time_error_s: float
    frequency_hz: float
    vtune_v: float
    controls: Controls
    fll_flag: bool
    state: int
    locked: bool
    lost: bool
    cal_fail: bool


class Checks:
    """Collects the misses of one case, so that every one is listed."""

    def __init__(self, log):
        self.log = log
        self.misses = []

    def check(self, passed, text):
        if passed:
            self.log.info("pass: %s", text)
        else:
            self.log.error("miss: %s", text)
            self.misses.append(text)
        return passed

    def finish(self):
        assert not self.misses, f"{len(self.misses)} checks missed: " + "; ".join(self.misses)


class Bench:
    """Steps the model once a reference period with the logic's outputs."""

    def __init__(self, dut, tail_mode=0, seed=0, jitter_ps=25):
        self.dut = dut
        self.log = dut._log
        self.parameters = parameters()
        self.plant = Plant(self.parameters, tail_mode=tail_mode, seed=seed)
        self.table = read_trim_table(TRIM_TABLE)
        self.random = random.Random(seed)
        self.jitter_ps = jitter_ps
        self.samples = []
        self.disturbances = []
        self.counts = []
        self.hooks = []
        self.ctrl_written_s = None
        self.release_s = None
        self.checks = Checks(self.log)
        self._task = None
        self._count_done = 0
        self.model_cpu_s = 0.0

    # Reset and run

    async def start(self, before_release=None):
        dut = self.dut
        for name in ("pfd_ref", "div", "fll_flag", "addr", "wdata", "write"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self._task = cocotb.start_soon(self._run())
        await Timer(8 * PERIOD_PS, unit="ps")
        if before_release:
            before_release(self)
        await FallingEdge(dut.clk_logic)
        dut.rst_n.value = 1
        self.release_s = self.plant.time_s
        for sample in self.samples:
            sample.time_s -= self.release_s
        self.log.info("reset released at %.3f us of model time", self.release_s * 1e6)

        # Let the logic's reset synchroniser release before the port is used
        for _ in range(3):
            await FallingEdge(dut.clk_logic)

    def stop(self):
        if self._task:
            self._task.cancel()
            self._task = None

    async def _run(self):
        dut = self.dut
        period_s = self.parameters.period_s
        while True:
            controls = self._controls()
            sample_state = self._status()
            began = time.process_time()
            cycle = self.plant.step(controls)
            self.model_cpu_s += time.process_time() - began
            start_s = self.plant.time_s - period_s
            sample = Sample(start_s - (self.release_s or 0.0), cycle.time_error_s, cycle.frequency_hz,
                            cycle.vtune_v, controls, bool(cycle.fll_flag), *sample_state)
            self.samples.append(sample)
            for hook in list(self.hooks):
                hook(self, sample)

            # Order the period's edges
            rise_ps = round((self.parameters.pfd_ref_delay_s + self.plant.reference_delay_s) * 1e12) % PERIOD_PS
            events = [(rise_ps, "pfd_ref", 1), ((rise_ps + PERIOD_PS // 2) % PERIOD_PS, "pfd_ref", 0)]
            for when in cycle.div_rising:
                events.append((self._edge_ps(when), "div", 1))
            for when in cycle.div_falling:
                events.append((self._edge_ps(when), "div", 0))
            events.append((PERIOD_PS, "fll_flag", int(cycle.fll_flag)))
            events.sort(key=lambda event: event[0])

            # Drive them
            now = 0
            for when, name, value in events:
                if when > now:
                    await Timer(when - now, unit="ps")
                    now = when
                getattr(dut, name).value = value
            if now < PERIOD_PS:
                await Timer(PERIOD_PS - now, unit="ps")

    def _edge_ps(self, when):
        if not -1e-15 <= when <= self.parameters.period_s + 1e-12:
            raise ValueError(f"the model gave a div edge {when:.3e} s into its period")
        jitter = self.random.uniform(-self.jitter_ps, self.jitter_ps) if self.jitter_ps else 0.0
        return min(max(round(when * 1e12 + jitter), 0), PERIOD_PS)

    def _controls(self):
        dut = self.dut
        return Controls(
            band=int(dut.band.value),
            trim=int(dut.trim.value),
            tail_mode=int(dut.tail_mode.value),
            fll_en=bool(int(dut.fll_en.value)),
            dz_en=bool(int(dut.dz_en.value)),
            ss_en=bool(int(dut.ss_en.value)),
            preset_en=bool(int(dut.preset_en.value)),
            fll_clear=bool(int(dut.fll_clear.value)),
        )

    def _status(self):
        ctrl = self.dut.ctrl
        state = int(ctrl.state.value)
        done = int(ctrl.count_done.value)
        if done and not self._count_done:
            self.counts.append((self.plant.time_s - (self.release_s or 0.0), state, int(ctrl.count.value)))
        self._count_done = done
        return (state, bool(int(ctrl.locked.value)), bool(int(ctrl.registers.lost.value)),
                bool(int(ctrl.cal_fail.value)))

    def lock_counts(self):
        return [count for _, state, count in self.counts if state in (5, 6)]

    async def wait_us(self, duration_us):
        await Timer(round(duration_us * 1e6), unit="ps")

    async def wait_for(self, condition, limit_us, step_us=0.1):
        """Run until condition(sample) holds; return the first such sample, or None at the limit."""
        checked = len(self.samples)
        waited = 0.0
        while waited < limit_us:
            await self.wait_us(step_us)
            waited += step_us
            for sample in self.samples[checked:]:
                if condition(sample):
                    return sample
            checked = len(self.samples)
        return None

    # Register port

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.addr.value = address
        dut.wdata.value = value
        dut.write.value = 1
        if address == CTRL:
            self.ctrl_written_s = self.plant.time_s - (self.release_s or 0.0)
        await FallingEdge(dut.clk_logic)
        dut.write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_logic)
        dut.addr.value = address
        dut.write.value = 0
        await FallingEdge(dut.clk_logic)
        return int(dut.rdata.value)

    # Figures of the run

    def zero_charge_s(self, sample):
        return self.parameters.zero_charge(sample.controls.trim, sample.controls.tail_mode)

    def settled_from(self, since_s=0.0):
        """Time from reset after which the time error stays within 5 ps of the zero-charge phase."""
        samples = [sample for sample in self.samples if sample.time_s >= since_s]
        return settling_time([sample.time_s for sample in samples], [sample.time_error_s for sample in samples],
                             [self.zero_charge_s(sample) for sample in samples],
                             [sample.controls.ss_en for sample in samples], LOCK_ERROR_S)

    def state_entries(self):
        """(state, time from reset) for each change of state after reset."""
        entries = []
        previous = None
        for sample in self.samples:
            if sample.time_s >= 0 and sample.state != previous:
                entries.append((sample.state, sample.time_s))
                previous = sample.state
        return entries

    def expected_trim(self, mode):
        base = int((self.dut.ctrl.trim_constant if mode else self.dut.ctrl.trim_switched).value)
        offset = self.dut.ctrl.band_search.offset.value.to_signed()
        return self.table.trim(base, offset), offset
