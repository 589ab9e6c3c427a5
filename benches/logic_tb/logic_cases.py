"""The logic bench's cases: cocotb 2.1 tests on Icarus, the RTL (rtl/*.sv)
inside benches/logic_tb/tb_uslock.sv, the loop closed around it by the
plant of model/acquire.py.

Each step of STEP_S (IDLE_STEP_S while the data are idle) the plant reads
the logic's outputs (band, os, cal, cs, fll_en, pll_en), moves the loop
over the step, pushes the bits that the 1:4 sampled in it into the
wrapper's FIFO and sets ck2g's half period from the ring's frequency.
Register accesses go over the bus on the reference clock.

Run by benches/logic.py (python3 -m benches.logic), which reads the results.
Environment: USLOCK_LOGIC_OUT (folder for the facts files), USLOCK_CASES_DIR
(the case records); for the test closed_loop also USLOCK_CL_RECORD (a
record) and USLOCK_CL_OUT (its results file).
"""
from __future__ import annotations

import json
import math
import os
import tomllib
from pathlib import Path

import cocotb
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from benches import logic as lb
from model import params
from model.acquire import (ModelError, NotSettled, OutsideTable, Plant, circular_error_ui, expected_band, expected_offset_code,
                           fd_offset_pct, relock_time_s, settle_time_s, worst_over_phases)

ROOT = Path(__file__).resolve().parents[2]
with open(ROOT / "config" / "system.toml", "rb") as _fh:
    SYS = tomllib.load(_fh)
F_BIT_HZ = float(SYS["link"]["bit_rate_hz"])
UI_S = float(SYS["link"]["ui_s"])
REF_HZ = float(SYS["link"]["ref_hz"])
RING_TARGET_HZ = float(SYS["link"]["clock_hz"])
STEP_S = 1e-9
IDLE_STEP_S = 50e-9
SUBSTEP_S = 125e-12
PHASE_BINS = 64
FIFO_MARGIN_BITS = 8
MAX_PUSH = 512

# rtl/band_search.sv
BS_COUNT = 2
# rtl/wake_seq.sv
S_RESET, S_BAND, S_OFFSET, S_FLL, S_PLL, S_LOCKED, S_IDLE, S_RELOCK, S_FAIL = range(9)
STATE_NAMES = ["reset", "band", "offset", "fll", "pll", "locked", "idle", "relock", "fail"]
CAUSE_BAND, CAUSE_BAND_TO, CAUSE_OFS, CAUSE_OFS_TO, CAUSE_FLL_TO, CAUSE_PLL_TO = range(1, 7)
# rtl/regs.sv
A_CTRL, A_OVR, A_CS, A_STATUS, A_CODES, A_ERR_LO, A_ERR_HI, A_COUNTS, A_FREQ = range(9)
A_TO_BAND, A_TO_OFS, A_TO_FLL, A_TO_PLL, A_TO_RELOCK = range(9, 14)

LOCK_CRITERION = ("frequency and phase, with the PLL in control: the word clock counted over "
                  "64 reference cycles within 2 of 256 (the ring within about 1.2 % of 32 x "
                  "f_ref), and 16 words in a row (256 bits) with no bit flagged by the "
                  "self-synchronising PRBS checker and a transition in each")


def out_dir() -> Path:
    p = Path(os.environ["USLOCK_LOGIC_OUT"])
    p.mkdir(parents=True, exist_ok=True)
    return p


def write_facts(name: str, facts: dict) -> None:
    (out_dir() / f"facts_{name}.json").write_text(json.dumps(facts, indent=1))


def load_case(name: str) -> dict:
    return params.load(Path(os.environ["USLOCK_CASES_DIR"]) / f"{name}.toml")


def plan() -> dict:
    """The moved cases' numbers, by benches/logic.py's rules on the nominal record."""
    return lb.case_plan(load_case("nominal_tt"))


class Bench:
    """The plant, the clocks, the FIFO and the register bus around the DUT."""

    def __init__(self, dut, *, record: dict, prbs_order: int, seed: int, ref_hz: float):
        self.dut = dut
        self.rec = record
        self.plant = Plant(record=record, f_bit_hz=F_BIT_HZ, ui_s=UI_S, substep_s=SUBSTEP_S,
                           seed=seed, prbs_order=prbs_order, phase_bins=PHASE_BINS)
        self.ref_hz = ref_hz
        self.step_s = STEP_S
        self.pending: list = []
        self.tick = Event()
        self.trace: list = []
        self.ctl = None
        self.ring_runs = True
        self.prbs15 = 0
        self.t_release = None
        self.underruns0 = 0
        self.push_tgl = 0
        self.trace_every = 1
        self.windows: list = []
        self.stopped = None       # set when the plant left a measured table (PlantStopped)

    # ---------------------------------------------------------- outputs
    def read_ctl(self) -> dict:
        v = int(self.dut.ctl_o.value)      # an X or Z bit raises here
        return {"band": v & 0xF, "os": (v >> 4) & 0x3F, "cs": (v >> 10) & 0x3F,
                "cal": (v >> 16) & 1, "fll_en": (v >> 17) & 1, "pll_en": (v >> 18) & 1,
                "lock": (v >> 19) & 1, "fail": (v >> 20) & 1, "state": (v >> 21) & 0xF}

    @property
    def t(self) -> float:
        """Plant time since reset release (s)."""
        return self.plant.t - (self.t_release or 0.0)

    # ------------------------------------------------------------ loop
    async def _loop(self) -> None:
        dut = self.dut
        while True:
            for fn in self.pending:
                fn()
            self.pending = []
            c = self.read_ctl()
            self.ctl = c
            dt = self.step_s
            f0 = self.plant.ring_hz(c["band"])
            p0 = self.plant.phase_ui()
            phi0 = self.plant.phi
            try:
                bits, _ = self.plant.advance(dt_s=dt, band=c["band"], os_code=c["os"], cal=c["cal"],
                                             cs=c["cs"], fll_en=c["fll_en"], pll_en=c["pll_en"])
            except OutsideTable as exc:
                # the model has no content beyond its tables: the plant stops
                # here, and every waiter is woken to see it (PlantStopped)
                self.stopped = {"error": str(exc), "t_s": self.t, "state": c["state"]}
                ev, self.tick = self.tick, Event()
                ev.set()
                return
            if self.ring_runs:
                # ck2g over this step at the ring's mean frequency in it, so
                # that its edges and the bits stay in step over any run
                dut.ck2g_half_ps.value = 1e12 * 2 * dt / (self.plant.phi - phi0)
            if self.ring_runs and bits:
                if len(bits) > MAX_PUSH:
                    raise AssertionError(f"{len(bits)} bits in one step: more than the push holds")
                self.push(bits)
            if self.t_release is not None and len(self.trace) % self.trace_every == 0:
                self.trace.append((self.t - dt, c["state"], c["band"],
                                   (2 * f0 / F_BIT_HZ - 1) * 1e6, p0,
                                   c["lock"], c["fll_en"], c["pll_en"]))
            ev, self.tick = self.tick, Event()
            ev.set()
            await Timer(round(dt * 1e12), unit="ps")

    async def boundary(self) -> None:
        if self.stopped is None:
            await self.tick.wait()
        if self.stopped is not None:
            raise PlantStopped(self.stopped)

    async def do(self, fn):
        """Run FN at the next step boundary (plant and DUT in step); returns its value."""
        box = {}
        self.pending.append(lambda: box.setdefault("v", fn()))
        await self.boundary()
        return box.get("v")

    async def run_for(self, seconds: float) -> None:
        t_end = self.plant.t + seconds
        while self.plant.t < t_end - 1e-15:
            await self.boundary()

    async def wait_until(self, cond, timeout_s: float) -> bool:
        t_end = self.plant.t + timeout_s
        while self.plant.t < t_end:
            await self.boundary()
            if cond(self.ctl):
                return True
        return False

    # ----------------------------------------------------------- start
    async def start(self, *, reset_s: float = 100e-9, prbs15: int = 0) -> None:
        dut = self.dut
        await Timer(1, unit="ps")     # the wrapper's initial block has run
        dut.rst_n.value = 0
        dut.idle.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.ref_half_ps.value = 0.5e12 / self.ref_hz
        dut.ck2g_run.value = 1 if self.ring_runs else 0
        dut.ck2g_half_ps.value = 1e12 / self.plant.ring_hz(0)
        self.underruns0 = int(dut.underruns.value)
        # a margin of a few bits in the FIFO, so that a ck2g edge on a step
        # boundary never finds it empty (1 ns of latency at 8 Gb/s)
        self.push_tgl = (int(dut.push_word.value) >> 522) & 1
        self.push([0] * FIFO_MARGIN_BITS)
        await Timer(1, unit="ps")
        cocotb.start_soon(self._loop())
        cocotb.start_soon(self._watch_band())
        await self.run_for(reset_s)
        self.prbs15 = prbs15
        await self.do(lambda: setattr(self, "t_release", self.plant.t))
        dut.rst_n.value = 1
        # the reference domain leaves reset two of its cycles after rst_n: a
        # register write before that is lost
        await self.run_for(40e-9)
        if prbs15:
            await self.write(A_CTRL, self.ctrl_word())

    async def _watch_band(self) -> None:
        """Each band-search window as (time, trial band, count taken, exact
        count, reference cycles in the count state): the count that the
        rising edge leaving the count state takes (read on the falling edge
        before it), the exact count from the plant's ring in that band over
        the designed window (lb.BAND_WINDOW_CYCLES). A window cut short by
        an abort is recorded too (the cases that check counts have none)."""
        bs = self.dut.u_dut.u_band
        window = int(bs.window_i.value)
        if window != lb.BAND_WINDOW_CYCLES:
            raise AssertionError(f"the RTL's window_i is {window} reference cycles, the "
                                 f"bench's rule {lb.BAND_WINDOW_CYCLES}")
        cur = None          # [band, count, cycles] of the window in progress
        while True:
            await FallingEdge(self.dut.clk_ref)
            if int(bs.state_q.value) == BS_COUNT:
                cycles = 1 if cur is None else cur[2] + 1
                cur = [int(bs.trial.value), int(bs.n.value), cycles]
            elif cur is not None:
                band, n, cycles = cur
                exact = (self.plant.ring_hz(band) / lb.RING_PER_WORD * lb.BAND_WINDOW_CYCLES
                         / self.ref_hz)
                self.windows.append((self.t, band, n, exact, cycles))
                cur = None

    def exact_counts(self) -> list:
        """The exact count of every band at the plant's loop voltage now."""
        return [self.plant.ring_hz(k) / lb.RING_PER_WORD * lb.BAND_WINDOW_CYCLES / self.ref_hz
                for k in range(16)]

    def check_counts(self) -> list:
        """Every window BAND_WINDOW_CYCLES long and its count within one word
        clock of the exact count; returns (band, count, exact) a window."""
        assert len(self.windows) >= 5, f"{len(self.windows)} band-search windows seen"
        rows = [(k, n, round(x, 2), c) for _, k, n, x, c in self.windows]
        bad = [r for r, (_, _, n, x, c) in zip(rows, self.windows)
               if abs(n - x) >= 1 or c != lb.BAND_WINDOW_CYCLES]
        assert not bad, ("band-search windows off the ring's count by a word clock or more, or "
                         f"not {lb.BAND_WINDOW_CYCLES} cycles long (band, count, exact, cycles): "
                         f"{bad}")
        return [r[:3] for r in rows]

    def push(self, bits) -> None:
        """One write of the wrapper's push_word: the bits, their number, a toggle."""
        word = 0
        for k, b in enumerate(bits):
            word |= b << k
        self.push_tgl ^= 1
        self.dut.push_word.value = word | (len(bits) << 512) | (self.push_tgl << 522)

    def underruns(self) -> int:
        return int(self.dut.underruns.value) - self.underruns0

    # ------------------------------------------------------------- bus
    def ctrl_word(self, *, restart: int = 0, err_clear: int = 0) -> int:
        return restart | (self.prbs15 << 1) | (err_clear << 2) | (1 << 3)

    async def write(self, addr: int, data: int) -> None:
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_we.value = 1
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data
        await FallingEdge(dut.clk_ref)
        dut.reg_we.value = 0

    async def read(self, addr: int) -> int:
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = addr
        await RisingEdge(dut.clk_ref)
        await FallingEdge(dut.clk_ref)
        return int(dut.reg_rdata.value)

    async def status(self) -> dict:
        v = await self.read(A_STATUS)
        return {"state": v & 0xF, "lock": (v >> 4) & 1, "fail": (v >> 5) & 1,
                "cause": (v >> 6) & 7, "relock_fail": (v >> 9) & 1}

    async def err_count(self) -> int:
        lo = await self.read(A_ERR_LO)
        hi = await self.read(A_ERR_HI)
        return lo | (hi << 16)

    # ---------------------------------------------------------- checks
    def visited(self) -> list:
        """The sequencer's states in the order of the trace, repeats merged."""
        out = []
        for row in self.trace:
            if not out or out[-1] != row[1]:
                out.append(row[1])
        return out

    def names(self, states) -> str:
        return " -> ".join(STATE_NAMES[s] if s < len(STATE_NAMES) else str(s) for s in states)


class PlantStopped(Exception):
    """The plant left one of the record's measured tables (model.acquire
    OutsideTable) and stopped; what, when and the sequencer's state then."""

    def __init__(self, info: dict):
        super().__init__(f"{info['error']} at {info['t_s'] * 1e6:.3f} us, sequencer in "
                         f"{STATE_NAMES[info['state']]}")
        self.info = info


async def acquire(b: Bench, timeout_s: float) -> float:
    """Wait for Locked; returns the time (from reset release) it came."""
    ok = await b.wait_until(lambda c: c["state"] == S_LOCKED, timeout_s)
    c = b.read_ctl()
    assert ok, (f"no lock within {timeout_s * 1e6:g} us: state {STATE_NAMES[c['state']]}, "
                f"path {b.names(b.visited())}")
    return b.t


def check_handoff(b: Bench) -> None:
    """FLL then PLL, never both on, fll_en down and pll_en up on one step."""
    both = [r for r in b.trace if r[6] and r[7]]
    assert not both, f"fll_en and pll_en both high at {both[0][0] * 1e9:.1f} ns"
    prev = None
    for r in b.trace:
        if prev is not None and prev[6] == 1 and r[6] == 0 and prev[1] == S_FLL:
            assert r[7] == 1 and r[1] == S_PLL, (f"hand-off at {r[0] * 1e9:.1f} ns went to "
                                                 f"{STATE_NAMES[r[1]]} with pll_en {r[7]}")
        prev = r


async def expect_fail(b: Bench, cause: int, timeout_s: float) -> float:
    ok = await b.wait_until(lambda c: c["state"] == S_FAIL, timeout_s)
    assert ok, f"no flagged failure within {timeout_s * 1e6:g} us: path {b.names(b.visited())}"
    st = await b.status()
    assert st["fail"] == 1 and st["cause"] == cause, f"failure cause {st['cause']}, want {cause}"
    await b.run_for(100e-9)
    c = b.read_ctl()
    assert c["fll_en"] == 0 and c["pll_en"] == 0 and c["cal"] == 0, f"pumps or cal on in Fail: {c}"
    assert c["fail"] == 1, "fail_o low in Fail"
    return b.t


# ===================================================================== cases
OUTPUTS = ["reg_rdata", "word", "clk_word", "band", "os", "cal", "cs", "fll_en", "pll_en",
           "lock", "fail"]


def unknown_bits(dut) -> int:
    n = 0
    for name in OUTPUTS:
        s = str(getattr(dut, name).value).lower()
        n += sum(ch not in "01" for ch in s)
    return n


@cocotb.test()
async def reset_regs(dut):
    """Reset test: no output bit of uslock_ctrl X or Z while reset is held
    (clocks running, inputs driven) or at any of 50 looks over 1 us after it
    is released. Then the registers: reset values, read back, the margin
    scan's overrides on band3..0, os5..0 and cs5..0."""
    dut.rst_n.value = 0
    dut.idle.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.ck2g_run.value = 1
    dut.ck2g_half_ps.value = 250.0
    dut.ref_half_ps.value = 4000.0
    looks, unknown = 0, 0
    await Timer(200, unit="ns")
    unknown += unknown_bits(dut)
    looks += 1
    dut.rst_n.value = 1
    for _ in range(50):
        await Timer(20, unit="ns")
        unknown += unknown_bits(dut)
        looks += 1
    write_facts("reset_regs", {"unknown_output_bits": unknown, "looks": looks,
                               "output_bits": sum(len(getattr(dut, n).value) for n in OUTPUTS)})
    assert unknown == 0, f"{unknown} output bits X or Z over {looks} looks"

    async def wr(a, v):
        await FallingEdge(dut.clk_ref)
        dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = 1, a, v
        await FallingEdge(dut.clk_ref)
        dut.reg_we.value = 0

    async def rd(a):
        await FallingEdge(dut.clk_ref)
        dut.reg_addr.value = a
        await RisingEdge(dut.clk_ref)
        await FallingEdge(dut.clk_ref)
        return int(dut.reg_rdata.value)

    want = {A_CS: 32, A_TO_BAND: 1024, A_TO_OFS: 1024, A_TO_FLL: 2048, A_TO_PLL: 512,
            A_TO_RELOCK: 128, A_CTRL: 1 << 3}
    for a, v in want.items():
        got = await rd(a)
        assert got == v, f"register {a:#x} resets to {got}, want {v}"
    for a, v in ((A_TO_BAND, 0x1234), (A_TO_OFS, 0x00ff), (A_TO_FLL, 0xbeef), (A_TO_PLL, 7),
                 (A_TO_RELOCK, 0x8001), (A_CS, 0x15)):
        await wr(a, v)
        got = await rd(a)
        assert got == v, f"register {a:#x} reads {got:#x} after writing {v:#x}"
    await wr(A_OVR, 0xA | (0x2D << 4))
    await wr(A_CTRL, (1 << 3) | (1 << 4) | (1 << 5))
    await Timer(20, unit="ns")
    assert int(dut.band.value) == 0xA, f"band override: band3..0 = {int(dut.band.value)}"
    assert int(dut.os.value) == 0x2D, f"offset override: os5..0 = {int(dut.os.value)}"
    assert int(dut.cs.value) == 0x15, f"cs5..0 = {int(dut.cs.value)}, written 0x15"
    assert await rd(A_CTRL) == (1 << 3) | (1 << 4) | (1 << 5), "CTRL read back"
    await wr(A_CTRL, 1 << 3)
    await wr(A_CS, 32)
    await Timer(20, unit="ns")
    found = await rd(A_CODES)
    assert int(dut.band.value) == found & 0xF, "band3..0 after the override is cleared"
    assert int(dut.os.value) == (found >> 4) & 0x3F, "os5..0 after the override is cleared"
    assert int(dut.cs.value) == 32, "cs5..0 back at 32"
    assert await rd(0xF) == 0, "an unused address reads 0"


@cocotb.test()
async def nominal(dut):
    """Cold acquisition on the nominal record: every band-search count within
    one word clock of the ring's frequency in that band; the band that the
    record's table predicts for exact counts, or, when two bands lie nearer
    each other than a count resolves, one that counts within a word clock
    can give (benches/logic.py band_outcomes); the offset code that its
    offsets predict, the path Band -> Offset -> Fll -> Pll -> Locked, the
    hand-off, no FIFO underrun, within the specification's 10 us."""
    rec = load_case("nominal_tt")
    b = Bench(dut, record=rec, prbs_order=7, seed=1, ref_hz=REF_HZ)
    await b.start()
    exact = b.exact_counts()
    t_lock = await acquire(b, 20e-6)
    await b.run_for(1e-6)
    band_want = expected_band(band_hz=rec["ring"]["band_hz"], f_target_hz=RING_TARGET_HZ)
    os_want = expected_offset_code(offset_code_v=rec["frontend"]["offset_code_v"])
    codes = await b.read(A_CODES)
    band, os_code = codes & 0xF, (codes >> 4) & 0x3F
    path = b.visited()
    target = round(RING_TARGET_HZ / lb.RING_PER_WORD * lb.BAND_WINDOW_CYCLES / REF_HZ)
    outcomes = lb.band_outcomes(exact_counts=exact, target=target)
    write_facts("nominal", {"band": band, "band_expected": band_want,
                            "band_possible": sorted(outcomes),
                            "band_counts": [(k, n, round(x, 2), c) for _, k, n, x, c in b.windows],
                            "os_code": os_code, "os_expected": os_want,
                            "lock_us": round(t_lock * 1e6, 3), "path": b.names(path)})
    b.check_counts()
    assert band_want in outcomes, f"band_outcomes {sorted(outcomes)} lack {band_want}"
    assert band in outcomes, (f"band {band}, the record predicts {band_want} (counts within a "
                              f"word clock: {sorted(outcomes)})")
    assert os_code == os_want, f"offset code {os_code}, the record predicts {os_want}"
    assert path[:6] == [S_RESET, S_BAND, S_OFFSET, S_FLL, S_PLL, S_LOCKED], b.names(path)
    assert path[-1] == S_LOCKED, f"lock not held: {b.names(path)}"
    check_handoff(b)
    assert b.underruns() == 0, f"{b.underruns()} FIFO underruns"
    assert t_lock < 10e-6, f"lock at {t_lock * 1e6:.2f} us"


@cocotb.test()
async def bands_low(dut):
    """Every band slower by the factor of benches/logic.py's rule: 4 GHz a
    quarter of a band step below band nominal + 1, so successive
    approximation ends on the band below it and the band above, nearer
    4 GHz, is kept, as the record predicts; lock."""
    rec = load_case("bands_low")
    b = Bench(dut, record=rec, prbs_order=7, seed=12, ref_hz=REF_HZ)
    await b.start()
    await acquire(b, 20e-6)
    counts = b.check_counts()
    band_want = expected_band(band_hz=rec["ring"]["band_hz"], f_target_hz=RING_TARGET_HZ)
    codes = await b.read(A_CODES)
    want = plan()["bands_low_band"]
    assert band_want == want, f"the record predicts band {band_want}, the rule {want}"
    assert [k for k, _, _ in counts[-2:]] == [want - 1, want], \
        f"the last two windows counted bands {[k for k, _, _ in counts[-2:]]}, not " \
        f"{want - 1}, {want}"
    assert codes & 0xF == band_want, f"band {codes & 0xF}, the record predicts {band_want}"
    check_handoff(b)


async def out_of_band(dut, ref_hz: float):
    rec = load_case("nominal_tt")
    b = Bench(dut, record=rec, prbs_order=7, seed=2, ref_hz=ref_hz)
    await b.start()
    await expect_fail(b, CAUSE_BAND, 30e-6)
    assert S_OFFSET not in b.visited(), "the sequencer went on past the band search"


@cocotb.test()
async def out_of_band_high(dut):
    """A reference that puts the ring's target 20 % above band 15 (at the
    held loop voltage; benches/logic.py OUT_OF_BAND_MARGIN): the band
    search's chosen count is beyond its tolerance, a flagged failure
    (cause 1)."""
    await out_of_band(dut, plan()["ref_high_hz"])


@cocotb.test()
async def out_of_band_low(dut):
    """A reference that puts the target 20 % below band 0 (the same
    margin): flagged failure (cause 1)."""
    await out_of_band(dut, plan()["ref_low_hz"])


@cocotb.test()
async def offset_beyond_reach(dut):
    """Every code's offset raised until the lowest is 20 mV above zero
    (beyond the DAC's reach): the sampled bits never split, a flagged
    failure (cause 3) before the FLL runs."""
    b = Bench(dut, record=load_case("offset_beyond_reach"), prbs_order=7, seed=3, ref_hz=REF_HZ)
    await b.start()
    await expect_fail(b, CAUSE_OFS, 20e-6)
    assert S_FLL not in b.visited(), "the FLL ran after a failed calibration"


async def errors_case(dut, order: int):
    b = Bench(dut, record=load_case("nominal_tt"), prbs_order=order, seed=4, ref_hz=REF_HZ)
    await b.start(prbs15=1 if order == 15 else 0)
    await acquire(b, 20e-6)
    await b.run_for(500e-9)
    await b.write(A_CTRL, b.ctrl_word(err_clear=1))
    await b.run_for(100e-9)
    base = await b.err_count()
    assert base == 0, f"{base} errors counted in lock before any was injected"
    n0 = await b.do(lambda: b.plant.next_bit_index() + 400)
    flips = [n0 + 500 * k for k in range(5)]
    await b.do(lambda: b.plant.flip_decisions(flips))
    await b.run_for(1e-6)
    assert not b.plant.pattern.flips, f"bits {sorted(b.plant.pattern.flips)} were never sampled"
    got = await b.err_count()
    counts = await b.read(A_COUNTS)
    assert got == 3 * len(flips), (f"PRBS{order}: {got} errors counted for {len(flips)} wrong "
                                   f"bits, the checker's design gives {3 * len(flips)}")
    assert (counts >> 8) == 0 and b.read_ctl()["state"] == S_LOCKED, "lock lost over the errors"


@cocotb.test()
async def prbs7_errors(dut):
    """PRBS7 (x^7 + x^6 + 1): 5 single wrong bits 500 bits apart, after
    lock and a cleared count: the self-synchronising checker counts each
    three times (e(m), e(m+6), e(m+7)), 15 in all, and lock holds."""
    await errors_case(dut, 7)


@cocotb.test()
async def prbs15_errors(dut):
    """PRBS15 (x^15 + x^14 + 1), the checker set to PRBS15: 5 single wrong
    bits 500 bits apart count 15 (e(m), e(m+14), e(m+15) each), and lock
    holds."""
    await errors_case(dut, 15)


@cocotb.test()
async def timeouts_programmed(dut):
    """The band search and offset calibration time-outs: written short
    (40 reference cycles, shorter than either search), then a restart:
    each ends in its flagged time-out (causes 2 and 4); restored, a restart
    locks again."""
    b = Bench(dut, record=load_case("nominal_tt"), prbs_order=7, seed=5, ref_hz=REF_HZ)
    await b.start()

    async def restart():
        await b.write(A_CTRL, b.ctrl_word(restart=1))
        left = await b.wait_until(lambda c: c["state"] != S_FAIL, 100e-9)
        assert left, "a restart left the sequencer in Fail"
    await b.write(A_TO_BAND, 40)
    await restart()
    await expect_fail(b, CAUSE_BAND_TO, 5e-6)
    await b.write(A_TO_BAND, 1024)
    await b.write(A_TO_OFS, 40)
    await restart()
    await expect_fail(b, CAUSE_OFS_TO, 10e-6)
    await b.write(A_TO_OFS, 1024)
    await restart()
    st = await b.status()
    assert st["fail"] == 0 and st["cause"] == 0, f"restart left the failure flagged: {st}"
    await acquire(b, 20e-6)


@cocotb.test()
async def fll_timeout(dut):
    """The FLL pump's idle current at minus the detector's current at
    +2.6 % (benches/logic.py FLL_SETTLE_PCT): the FLL settles there, outside
    the lock detector's window (1.2 %); the FLL time-out (2048 cycles) is flagged (cause 5)."""
    b = Bench(dut, record=load_case("fll_idle_offset"), prbs_order=7, seed=6, ref_hz=REF_HZ)
    await b.start()
    await expect_fail(b, CAUSE_FLL_TO, 30e-6)
    assert S_PLL not in b.visited(), "the PLL took over from an FLL that never reached the window"
    off = fd_offset_pct(f_bit_hz=F_BIT_HZ, f_ring_hz=b.plant.ring_hz(b.read_ctl()["band"]))
    assert abs(off - lb.FLL_SETTLE_PCT) < 0.3 and off > lb.LOCK_WINDOW_PCT, \
        f"the FLL held the ring {off:+.2f} % off, the rule sets {lb.FLL_SETTLE_PCT} %"


@cocotb.test()
async def pll_timeout(dut):
    """PRBS15 on the pads, the checker left at PRBS7: the phase part of lock
    never holds, and the PLL's lock time-out (512 cycles) is flagged
    (cause 6)."""
    b = Bench(dut, record=load_case("nominal_tt"), prbs_order=15, seed=7, ref_hz=REF_HZ)
    await b.start()
    await expect_fail(b, CAUSE_PLL_TO, 30e-6)
    assert S_LOCKED not in b.visited(), "lock declared on a pattern the checker does not know"


@cocotb.test()
async def loss_of_lock(dut):
    """Lock, then the data stop for 400 ns with no idle from the host: lock
    is lost within 100 ns, counted once; the data come back and the PLL
    relocks within the relock time-out, no failure flagged."""
    b = Bench(dut, record=load_case("nominal_tt"), prbs_order=7, seed=8, ref_hz=REF_HZ)
    await b.start()
    await acquire(b, 20e-6)
    await b.run_for(300e-9)
    t_off = b.t
    await b.do(b.plant.data_off)
    lost = await b.wait_until(lambda c: c["lock"] == 0, 100e-9)
    assert lost, "lock held with no data"
    await b.run_for(max(0.0, t_off + 400e-9 - b.t))
    await b.do(lambda: b.plant.data_on(phase_ui=0.8))
    ok = await b.wait_until(lambda c: c["state"] == S_LOCKED, 1e-6)
    assert ok, f"no relock within 1 us: path {b.names(b.visited())}"
    counts = await b.read(A_COUNTS)
    st = await b.status()
    assert (counts >> 8) == 1, f"losses of lock counted {counts >> 8}, want 1"
    assert st["fail"] == 0 and st["relock_fail"] == 0, f"flags after relock: {st}"


async def idle_then_relock(b: Bench, idle_s: float, phase_ui: float, window_s: float) -> dict:
    """Idle (data off, idle_i high) for idle_s, then the data again at
    phase_ui; returns the first edge, lock and settle times and the trace
    of the window. When the logic is in its fail state already, there is
    no idle: relock_s is inf and failed_before_idle is set."""
    dut = b.dut

    def go_idle():
        b.plant.data_off()
        dut.idle.value = 1
    await b.do(go_idle)
    b.step_s = IDLE_STEP_S
    off = await b.wait_until(lambda c: c["fll_en"] == 0 and c["pll_en"] == 0
                             and c["state"] == S_IDLE, 200e-9)
    if not off and b.read_ctl()["state"] == S_FAIL:
        # the logic had already failed (its own time-outs after a lost lock),
        # so there is no idle to leave and no relock from it: a measured
        # outcome, no relock within the window, not a crash of the harness
        return {"t_edge": None, "t_lock": None, "t_settle": None, "relock_s": math.inf,
                "final_ui": None, "phase_ui": phase_ui, "ring_hz_wake": None,
                "failed_before_idle": True}
    assert off, "pumps not off in idle"
    codes_in = b.read_ctl()
    t_end = b.plant.t + idle_s
    while b.plant.t < t_end - 1e-15:
        b.step_s = min(IDLE_STEP_S, max(STEP_S, t_end - b.plant.t))
        await b.boundary()
        c = b.read_ctl()
        assert c["band"] == codes_in["band"] and c["os"] == codes_in["os"], "codes moved in idle"
        assert c["fll_en"] == 0 and c["pll_en"] == 0, "a pump came on in idle"
    b.step_s = STEP_S
    k0 = len(b.trace)

    def wake():
        dut.idle.value = 0
        return b.plant.data_on(phase_ui=phase_ui) - (b.t_release or 0.0)
    f_wake = b.plant.ring_hz(codes_in["band"])
    t_edge = await b.do(wake)
    try:
        await b.run_for(window_s)
    except PlantStopped as exc:
        # The plant left a measured table inside the window. Decided only
        # with the sequencer in Fll at the stop: the PLL is not in control
        # and the ring is off by more than the fd table's end (about 3 %),
        # so the phase is slipping and the end condition is not met there;
        # the relock is longer than the time from the edge to the stop.
        # In any other state the outcome is undecided: it raises.
        if exc.info["state"] != S_FLL:
            raise
        t_stop = exc.info["t_s"]
        path = b.visited()[-4:]
        if not path or path[-1] != S_FLL:
            path.append(S_FLL)
        return {"t_edge": t_edge, "t_lock": None, "t_settle": None, "relock_s": math.inf,
                "relock_min_s": t_stop - t_edge,
                "final_ui": None, "phase_ui": phase_ui, "ring_hz_wake": f_wake,
                "stopped": (f"with the data back at {phase_ui:g} UI the sequencer went "
                            f"{b.names(path)}, and the FLL drove the ring out of "
                            f"the record's table {(t_stop - t_edge) * 1e9:.0f} ns after the "
                            f"first edge: {exc}")}
    rows = b.trace[k0:]
    t = [r[0] for r in rows]
    p = [r[4] for r in rows]
    t_lock = next((r[0] for r in rows if r[0] >= t_edge and r[5] and r[7] and not r[6]), None)
    tail = [x for tt, x in zip(t, p) if tt >= t[-1] - 200e-9]
    zs = sum(math.cos(2 * math.pi * x) for x in tail), sum(math.sin(2 * math.pi * x) for x in tail)
    final = (math.atan2(zs[1], zs[0]) / (2 * math.pi)) % 1.0
    try:
        t_settle = settle_time_s(t_s=t, phase_ui=p, final_ui=final, tol_ui=0.05, t_from_s=t_edge)
    except NotSettled:
        t_settle = None           # still moving at the end of the window
    relock = (math.inf if t_lock is None or t_settle is None else
              relock_time_s(t_first_edge_s=t_edge, t_lock_s=t_lock, t_settle_s=t_settle))
    return {"t_edge": t_edge, "t_lock": t_lock, "t_settle": t_settle, "relock_s": relock,
            "relock_min_s": window_s if math.isinf(relock) else None,
            "final_ui": final, "phase_ui": phase_ui, "ring_hz_wake": f_wake}


@cocotb.test()
async def idle_relock(dut):
    """Lock, then idle for 10 us: both pumps off and the codes held all
    through; the data come back and the sequencer relocks from Idle through
    Relock, counted once, with no failure and no relock time-out."""
    b = Bench(dut, record=load_case("nominal_tt"), prbs_order=7, seed=9, ref_hz=REF_HZ)
    await b.start()
    await acquire(b, 20e-6)
    await b.run_for(1e-6)
    r = await idle_then_relock(b, 10e-6, 0.25, 1.5e-6)
    counts = await b.read(A_COUNTS)
    st = await b.status()
    write_facts("idle_relock", {"relock_ns": None if math.isinf(r["relock_s"])
                                else round(r["relock_s"] * 1e9, 1),
                                "phase_ui": 0.25, "idle_us": 10,
                                "lock_criterion": LOCK_CRITERION})
    assert r["t_lock"] is not None, "no lock after the idle"
    assert (counts & 0xFF) == 1, f"relocks counted {counts & 0xFF}, want 1"
    assert st["state"] == S_LOCKED and st["fail"] == 0 and st["relock_fail"] == 0, f"{st}"


@cocotb.test()
async def relock_timeout(dut):
    """The held loop voltage drifting so fast that the 20 us idle leaves the
    ring 3 % slow (benches/logic.py RELOCK_IDLE_S, RELOCK_SLOW_PCT: beyond the PLL's reach and the
    lock detector's window, inside the frequency detector's table): the
    relock time-out fires (relock_fail set), the sequencer acquires the
    frequency again with the FLL (the band kept) and locks; no failure
    flagged."""
    b = Bench(dut, record=load_case("hold_drift_fast"), prbs_order=7, seed=10, ref_hz=REF_HZ)
    await b.start()
    await acquire(b, 20e-6)
    band0 = b.read_ctl()["band"]
    await b.run_for(500e-9)
    r = await idle_then_relock(b, lb.RELOCK_IDLE_S, 0.5, 1.2e-6)
    slow = 100 * (1 - r["ring_hz_wake"] / RING_TARGET_HZ)
    want = plan()["drift_slow_pct"][band0]
    assert abs(slow - want) < 0.3, \
        f"the idle left the ring {slow:.2f} % slow in band {band0}, the rule {want:.2f} %"
    assert r["t_lock"] is None, "relocked in the PLL alone after the drift"
    ok = await b.wait_until(lambda c: c["state"] == S_LOCKED, 20e-6)
    st = await b.status()
    assert st["relock_fail"] == 1, f"relock_fail not set: {st}"
    assert ok and st["fail"] == 0, f"no lock after the FLL: path {b.names(b.visited())}"
    assert b.read_ctl()["band"] == band0, "the band moved"
    path = b.visited()
    k = len(path) - 1 - path[::-1].index(S_RELOCK)
    assert path[k:k + 4] == [S_RELOCK, S_FLL, S_PLL, S_LOCKED], b.names(path[k:])


STOP_CASE_TOP_PCT = 2.0      # relock_stops_outside_table: the fd table's top there (%)


@cocotb.test(skip=os.environ.get("USLOCK_STOP_CASE") is None)
async def relock_stops_outside_table(dut):
    """The harness's rule for a plant that leaves its table in a relock
    window (run from tests/test_logic.py, not a case of the bench): the
    hold_drift_fast record with its fd table cut at STOP_CASE_TOP_PCT (the
    5 % point dropped), so that the ring, 3 % slow after the idle and
    pulled to about 2.5 % by the PLL in Relock, is beyond the table when
    the relock time-out (128 reference cycles, 1.024 us) hands it to the
    FLL: the window ends as a stop with the sequencer in Fll, relock inf,
    at least the time to the stop."""
    rec = load_case("hold_drift_fast")
    x, y = rec["fll"]["fd_offset_pct"], rec["fll"]["fd_current_a"]
    top = STOP_CASE_TOP_PCT
    k = next(i for i, v in enumerate(x) if v >= top)
    y_top = y[k - 1] + (y[k] - y[k - 1]) * (top - x[k - 1]) / (x[k] - x[k - 1])
    rec["fll"]["fd_offset_pct"], rec["fll"]["fd_current_a"] = x[:k] + [top], y[:k] + [y_top]
    b = Bench(dut, record=rec, prbs_order=7, seed=10, ref_hz=REF_HZ)
    await b.start()
    await acquire(b, 20e-6)
    await b.run_for(500e-9)
    r = await idle_then_relock(b, lb.RELOCK_IDLE_S, 0.5, 1.2e-6)
    write_facts("relock_stops_outside_table",
                {k: r.get(k) for k in ("relock_min_s", "stopped", "t_lock")})
    assert r.get("stopped") and math.isinf(r["relock_s"]) and r["t_lock"] is None, f"{r}"
    assert "fll" in r["stopped"] and "outside the record's table" in r["stopped"], r["stopped"]
    try:                      # a plant that stopped stays stopped: a later wait raises
        await b.run_for(10e-9)
    except PlantStopped:
        pass
    else:
        raise AssertionError("the plant ran on after its stop")


# ============================================================== closed loop
CL_COLD_WINDOW_S = 20e-6     # closed_loop: the cold acquisition's window (twice the limit)
CL_RELOCK_WINDOW_S = 2e-6    # closed_loop: each relock's window after the first data edge
CL_SETTLE_STEP_S = 2e-6      # closed_loop: the run after the cold lock, repeated until the phase settles


@cocotb.test(skip=os.environ.get("USLOCK_CL_RECORD") is None)
async def closed_loop(dut):
    """model.acquire.closed_loop: cold acquisition, then relock after idles
    of 10 (the row's, first), 0.1, 1 and 100 us at 8 data phases each, on
    the record in USLOCK_CL_RECORD; results into USLOCK_CL_OUT. Where the
    plant leaves a measured table (PlantStopped), the idles stop there: a
    relock not come by then carries the lower bound its run showed
    (relock_min_ns for the row's idle), an undecided one raises."""
    rec = params.load(os.environ["USLOCK_CL_RECORD"])
    b = Bench(dut, record=rec, prbs_order=7, seed=11, ref_hz=REF_HZ)
    await b.start()
    locked = await b.wait_until(lambda c: c["state"] == S_LOCKED, CL_COLD_WINDOW_S)
    if not locked:
        # No lock within the window: a measured outcome, not a crash. The
        # bench prints the windows as lower bounds of both figures.
        c = b.read_ctl()
        st = await b.status()
        codes = await b.read(A_CODES)
        out = {"record": f"{rec['meta']['corner']} ({rec['meta']['source']}: {rec['meta']['run']})",
               "acquired": False, "band": codes & 0xF, "os_code": (codes >> 4) & 0x3F,
               "cold_acquisition_us": None, "cold_window_us": CL_COLD_WINDOW_S * 1e6,
               "relock_ns": None, "relock_window_ns": CL_RELOCK_WINDOW_S * 1e9,
               "relock_ns_by_idle": {}, "relock_phases": {},
               "no_lock": (f"no lock within {CL_COLD_WINDOW_S * 1e6:g} us: state "
                           f"{STATE_NAMES[c['state']]}, fail {st['fail']} cause {st['cause']}, "
                           f"path {b.names(b.visited())}"),
               "lock_criterion": LOCK_CRITERION, "trace": {}, "underruns": b.underruns(),
               "sim_time_us": get_sim_time("us")}
        Path(os.environ["USLOCK_CL_OUT"]).write_text(json.dumps(out))
        return
    # After the lock detector, the phase must stay within 0.05 UI of its
    # final value: run on in steps of CL_SETTLE_STEP_S until it has, or to
    # the end of the cold window, where a phase still moving is a measured
    # outcome (no settled lock within the window), not a crash.
    t_settle = None
    while True:
        await b.run_for(CL_SETTLE_STEP_S)
        t = [r[0] for r in b.trace]
        p = [r[4] for r in b.trace]
        tail = [x for tt, x in zip(t, p) if tt >= t[-1] - 200e-9]
        zs = sum(math.cos(2 * math.pi * x) for x in tail), sum(math.sin(2 * math.pi * x) for x in tail)
        final = (math.atan2(zs[1], zs[0]) / (2 * math.pi)) % 1.0
        try:
            t_settle = settle_time_s(t_s=t, phase_ui=p, final_ui=final, tol_ui=0.05, t_from_s=0.0)
            break
        except NotSettled:
            if t[-1] >= CL_COLD_WINDOW_S:
                break
    t_lock = next(r[0] for r in b.trace if r[5] and r[7] and not r[6])
    cold_s = None if t_settle is None else max(t_lock, t_settle)
    not_settled = None if t_settle is not None else (
        f"the lock detector asserted at {t_lock * 1e6:.3f} us, but the sampling phase was still "
        f"more than 0.05 UI from its final value at {t[-1] * 1e6:.3f} us, the end of the window")
    codes = await b.read(A_CODES)
    cold_trace = {"t_s": [], "state": [], "band": [], "freq_err_ppm": [], "phase_err_ui": []}
    for r in b.trace[::2]:
        cold_trace["t_s"].append(r[0])
        cold_trace["state"].append(STATE_NAMES[r[1]])
        cold_trace["band"].append(r[2])
        cold_trace["freq_err_ppm"].append(r[3])
        cold_trace["phase_err_ui"].append(circular_error_ui(phase_ui=r[4], final_ui=final))
    b.trace_every = 1
    by_idle, detail = {}, {}
    stopped = None
    relock_min_ns = None      # the row's relock at least (when it did not come)
    phases = [k / 8 for k in range(8)]
    for idle_us in (10.0, 0.1, 1.0, 100.0):   # the row's idle first, from the cold lock
        res = []
        for ph in phases:
            r = await idle_then_relock(b, idle_us * 1e-6, ph, CL_RELOCK_WINDOW_S)
            res.append({"phase_ui": ph, "relock_s": r["relock_s"],
                        "relock_min_s": r.get("relock_min_s")})
            if r.get("failed_before_idle"):
                break             # the logic failed: no idle, the idles stop here
            if r.get("stopped"):
                stopped = f"after {idle_us:g} us of idle, {r['stopped']}"
                break             # the plant stopped: the idles stop here
            if r["t_lock"] is None or b.read_ctl()["state"] != S_LOCKED:
                try:
                    ok = await b.wait_until(lambda c: c["state"] == S_LOCKED, 30e-6)
                except PlantStopped as exc:
                    # this phase's relock is already inf (not within its
                    # window); the plant stopped on the way to a new lock
                    stopped = (f"after {idle_us:g} us of idle at {ph:g} UI, no relock within "
                               f"the window, and on the way to a new lock: {exc}")
                    break
                if not ok:
                    # never locked again: this phase's relock stays inf (did
                    # not come within its window) and the idles stop here
                    break
            b.trace = b.trace[-4000:]
        w = worst_over_phases(results=res)
        by_idle[str(idle_us)] = None if math.isinf(w["relock_s"]) else w["relock_s"] * 1e9
        if idle_us == 10.0 and w["relock_min_s"] is not None:
            relock_min_ns = w["relock_min_s"] * 1e9
        if len(res) < len(phases) or stopped:
            break
        detail[str(idle_us)] = [{"phase_ui": x["phase_ui"],
                                 "relock_ns": None if math.isinf(x["relock_s"])
                                 else x["relock_s"] * 1e9} for x in res]
    out = {"record": f"{rec['meta']['corner']} ({rec['meta']['source']}: {rec['meta']['run']})",
           "acquired": True, "cold_window_us": CL_COLD_WINDOW_S * 1e6,
           "relock_window_ns": CL_RELOCK_WINDOW_S * 1e9, "band": codes & 0xF, "os_code": (codes >> 4) & 0x3F,
           "cold_acquisition_us": None if cold_s is None else cold_s * 1e6,
           "cold_lock_us": t_lock * 1e6,
           "cold_settle_us": None if t_settle is None else t_settle * 1e6,
           "cold_not_settled": not_settled, "relock_ns": by_idle.get("10.0"),
           "relock_ns_by_idle": by_idle, "relock_phases": detail, "stopped": stopped,
           "relock_min_ns": relock_min_ns,
           "lock_criterion": LOCK_CRITERION, "trace": cold_trace,
           "underruns": b.underruns(), "sim_time_us": get_sim_time("us")}
    Path(os.environ["USLOCK_CL_OUT"]).write_text(json.dumps(out))
    assert b.underruns() == 0, (f"{b.underruns()} FIFO underruns, the last at "
                                f"{float(dut.last_underrun_ps.value) * 1e-6:.4f} us")
