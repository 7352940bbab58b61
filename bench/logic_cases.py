import json
import os
from dataclasses import asdict, replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from durbridge import duty
from durbridge.prbs import prbs

FOLDER = Path(os.environ.get("DURBRIDGE_LOGIC_DIR", "."))
TABLES = duty.load_tables()

# REGISTERS
CTRL, STATUS, TAIL, POST, CM, DCC, FFE = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
ENABLE, PRBS7, PRBS31, RESTART, CALIBRATE = 0x01, 0x02, 0x04, 0x08, 0x10
OVERRIDE = 0x100
POWER_ON, SETTLE, CALIBRATING, MISSION, DISABLED = range(5)
DONE, FAILED, TIMED_OUT = 0x08, 0x10, 0x20

# TIMING
CLOCK_PS = 500
WCLK_NS = 2.0
DETECTOR_WAIT_NS = 16 * WCLK_NS
POWER_ON_NS = 40.0
SETTLE_NS = 8.0
TIMEOUT_NS = 2048 * WCLK_NS
POLL_NS = 100
POLLS = 150                     # 15 us, well past the time-out

# TAPS
PRE_UNITS, POST_UNITS = 7, 19
GROUPS = {"pre": [1, 2, 4], "post": [1, 2, 4, 8, 4]}

# LIMITS
POST_CODE = 15
LIMIT_PS = 2.0                  # UI mismatch row
PULSE_WIDTH_LIMIT_PS = 0.5
TRIP_TOLERANCE_PS = 1.0
PRBS = {7: 6, 31: 28}

PATTERNS = {0x55: "1010", 0xAA: "0101"}
SEARCHES = [("1010", 0), ("1010", 1), ("0101", 0), ("0101", 1)]


def now_ns():
    return get_sim_time(unit="ns")


def number(handle):
    value = handle.value
    if not value.is_resolvable:
        raise AssertionError(f"{handle._name} is unknown: {value}")
    return int(value)


def record(name, **figures):
    with (FOLDER / "cases.jsonl").open("a") as output:
        output.write(json.dumps({"case": name, **figures}) + "\n")


def ffe(pre=0, post=0, tail=4):
    return tail << 12 | pre << 8 | post


def enabled_units(dut, tap):
    enables = number(getattr(dut, tap))
    return sum(size for bit, size in enumerate(GROUPS[tap]) if enables >> bit & 1)


def bits_of(words):
    return [(word >> bit) & 1 for word in words for bit in range(8)]


def reference(order, count):
    """The logic's stream from its seed: ORDER ones, then the LFSR."""
    return np.concatenate([np.ones(order, dtype=np.int8), prbs((order, PRBS[order]), count - order)])


def follows_recurrence(bits, order):
    bits = np.asarray(bits)
    return bool(np.all(bits[order:] == bits[:-order] ^ bits[order - PRBS[order]:len(bits) - PRBS[order]]))


# LANE MODEL AROUND THE LOGIC

class Lane:
    """txlogic with the adjuster, pad, detector and comparator of the model on
    dcc, swap, strobe and decision."""

    def __init__(self, dut, table, seed=1):
        self.dut = dut
        self.table = table
        self.comparator = duty.Comparator(table, seed)
        self.trace = []
        self.early = []                  # strobes inside the detector wait
        self.strange = []                # strobes on a pattern that is not 1010 or 0101
        self.code_time = 0.0
        self.release = None
        self.error = None                # pslverr at the end of the last write

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "word", "decision"):
            getattr(dut, name).value = 0
        Clock(dut.clk2g, CLOCK_PS, unit="ps").start()
        await Timer(1100, unit="ps")
        dut.rst_n.value = 1
        self.release = now_ns()
        cocotb.start_soon(self.decide())
        cocotb.start_soon(self.watch_code())
        await RisingEdge(dut.wclk)

    async def watch_code(self):
        while True:
            await ValueChange(self.dut.dcc)
            self.code_time = now_ns()

    async def decide(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.strobe)
            time = now_ns()
            code, swap, data = number(dut.dcc), number(dut.swap), number(dut.d)
            if data not in PATTERNS:
                self.strange.append(time)
                continue
            if time - self.code_time < DETECTOR_WAIT_NS - 1e-6:
                self.early.append(time)
            pattern = PATTERNS[data]
            decision = self.comparator.decide(code, pattern == "0101", swap)
            self.trace.append((round(time, 3), pattern, swap, code, decision))
            await Timer(100, unit="ps")
            dut.decision.value = decision

    # APB
    async def write(self, address, value):
        dut = self.dut
        await RisingEdge(dut.wclk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
        dut.paddr.value, dut.pwdata.value = address, value
        await RisingEdge(dut.wclk)
        dut.penable.value = 1
        await RisingEdge(dut.wclk)
        self.error = number(dut.pslverr)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
        return now_ns()

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.wclk)
        dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 0, 0, address
        await RisingEdge(dut.wclk)
        dut.penable.value = 1
        await RisingEdge(dut.wclk)
        value = number(dut.prdata)
        dut.psel.value, dut.penable.value = 0, 0
        return value

    async def state(self):
        return await self.read(STATUS) & 0x7

    # CALIBRATION
    async def calibrate(self, post_code=POST_CODE, control=ENABLE | PRBS7, pre_code=0, tail_code=4):
        await self.write(FFE, ffe(pre_code, post_code, tail_code))
        requested = await self.write(CTRL, control | CALIBRATE)
        for _ in range(POLLS):
            status = await self.read(STATUS)
            if status & DONE:
                return requested, status
            await Timer(POLL_NS, unit="ns")
        raise AssertionError(f"calibration never ended: STATUS {status:#06x}")

    def trips(self):
        packed = number(self.dut.duty.trips)
        return [(packed >> 8 * search) & 0xFF for search in range(4)]

    async def outcome(self):
        trips = self.trips()
        status = await self.read(STATUS)
        register = await self.read(DCC)
        found = number(self.dut.duty.result)
        return {
            "corner": self.table.corner,
            "trips": {"1010": trips[:2], "0101": trips[2:]},
            "dcc_code": found,
            "dcc_register": register & 0xFF,
            "override": bool(register & OVERRIDE),
            "status": status,
            "failed": bool(status & FAILED),
            "timed_out": bool(status & TIMED_OUT),
            "pad_ps": float(self.table.pad_ps(found)),
            "clock_ps": float(self.table.clock_ps(found)),
            "decisions": len(self.trace),
        }

    async def mission_bits(self, words):
        samples = []
        for _ in range(words):
            await FallingEdge(self.dut.clk2g)
            samples.append(number(self.dut.d))
        return bits_of(samples)

    def check_protocol(self):
        assert not self.early, f"{len(self.early)} strobes inside the detector wait, first at {self.early[0]} ns"
        assert not self.strange, f"{len(self.strange)} strobes without a calibration pattern"


def trip_errors_ps(table, trips):
    """Each trip against the model's noiseless trip, in ps at the pad."""
    codes = [*trips["1010"], *trips["0101"]]
    errors = []
    for code, (pattern, swap) in zip(codes, SEARCHES):
        expected = table.trip_code(pattern == "0101", swap)
        errors.append(abs(float(table.pad_ps(code + 0.5) - table.pad_ps(expected))))
    return errors


async def converge(dut, name, table, post_code=POST_CODE):
    lane = Lane(dut, table)
    await lane.start()
    await lane.calibrate(post_code)
    found = await lane.outcome()
    bits = await lane.mission_bits(32)
    errors = trip_errors_ps(table, found["trips"])
    record(name, **found, trip_errors_ps=errors)
    dut._log.info("%s: trips %s, code %d, pad %.2f ps", name, found["trips"], found["dcc_code"], found["pad_ps"])

    lane.check_protocol()
    assert not found["failed"], f"calibration flagged, trips {found['trips']}"
    assert found["status"] & 0x7 == MISSION and found["status"] & DONE
    assert found["dcc_register"] == found["dcc_code"] == number(dut.dcc)
    assert found["dcc_code"] == duty.middle_code([*found["trips"]["1010"], *found["trips"]["0101"]])
    assert max(errors) <= TRIP_TOLERANCE_PS, f"trips {found['trips']} off the model by {max(errors):.2f} ps"
    assert follows_recurrence(bits, 7), "mission PRBS7 broken after calibration"
    return lane, found


# CASES

@cocotb.test(timeout_time=20, timeout_unit="us")
@cocotb.parametrize(corner=list(duty.CORNERS))
async def convergence(dut, corner):
    lane, found = await converge(dut, f"convergence_{corner}", TABLES[corner])
    duty.write_trace(FOLDER / f"trace_{corner}.csv", lane.trace)
    assert abs(found["pad_ps"]) <= LIMIT_PS, f"pad mismatch {found['pad_ps']:.2f} ps at code {found['dcc_code']}"


@cocotb.test(timeout_time=20, timeout_unit="us")
@cocotb.parametrize(offset_mv=[25.0, -25.0, 45.0])
async def comparator_offset(dut, offset_mv):
    table = replace(TABLES["tt"], offset_mv=offset_mv)
    _, found = await converge(dut, f"offset_tt_{offset_mv:+.0f}mv", table)
    assert abs(found["pad_ps"]) <= LIMIT_PS, f"pad mismatch {found['pad_ps']:.2f} ps at code {found['dcc_code']}"


# Both trips must stay inside the adjuster's range at the cold corners for offsets up to 3 sigma.
@cocotb.test(timeout_time=20, timeout_unit="us")
@cocotb.parametrize(corner=["ss_cold", "ff_cold"], offset_mv=[15.0, -15.0, 30.0, -30.0, 45.0, -45.0])
async def offset_range(dut, corner, offset_mv):
    name = f"offset_{corner}_{offset_mv:+.0f}mv"
    lane = Lane(dut, replace(TABLES[corner], offset_mv=offset_mv))
    await lane.start()
    await lane.calibrate()
    found = await lane.outcome()
    record(name, **found)
    dut._log.info("%s: 1010 trips %s, 0101 trips %s", name, found["trips"]["1010"], found["trips"]["0101"])

    lane.check_protocol()
    ends = duty.out_of_range([*found["trips"]["1010"], *found["trips"]["0101"]])
    assert found["failed"] == ends, "the flag disagrees with the trip codes"
    assert not ends, f"a trip reached the end of the adjuster: {found['trips']}"


@cocotb.test(timeout_time=20, timeout_unit="us")
async def beyond_range(dut):
    table = TABLES["tt"]

    # The pad line is steeper than the adjuster step and the pulse-width term moves the 1010
    # trips toward code 0, so the reach is taken on the pad line with that term added.
    reach = float(table.pad_ps(128) - table.pad_ps(0)) + 2.0 * abs(table.pulse_width_ps)
    table = table.shifted(reach + 5.0 - float(table.pad_ps(128)))
    lane = Lane(dut, table)
    await lane.start()
    _, status = await lane.calibrate()
    found = await lane.outcome()
    record("beyond_range", **found)

    lane.check_protocol()
    assert status & (DONE | FAILED) == DONE | FAILED and not status & TIMED_OUT, f"STATUS {status:#06x}"
    assert status & 0x7 == MISSION
    assert duty.out_of_range([*found["trips"]["1010"], *found["trips"]["0101"]])
    assert found["dcc_register"] == 128 and number(dut.dcc) == 128, "a failed calibration moved the DCC code"


@cocotb.test(timeout_time=20, timeout_unit="us")
async def time_out(dut):
    lane = Lane(dut, TABLES["tt"])
    await lane.start()
    await lane.write(POST, POST_CODE)
    requested = await lane.write(CTRL, ENABLE | PRBS7 | CALIBRATE)

    # POST writes every 600 ns restart calibration, which needs about 2 us
    status = 0
    for _ in range(POLLS):
        await Timer(600, unit="ns")
        await lane.write(POST, POST_CODE)
        status = await lane.read(STATUS)
        if status & DONE:
            break
    ended = now_ns()
    found = await lane.outcome()
    record("time_out", status=found["status"], dcc_register=found["dcc_register"], ended_ns=ended - requested)

    assert status & (DONE | FAILED | TIMED_OUT) == DONE | FAILED | TIMED_OUT, f"STATUS {status:#06x}"
    assert ended - requested >= TIMEOUT_NS, f"timed out after {ended - requested:.0f} ns"
    assert found["dcc_register"] == 128, "a timed-out calibration moved the DCC code"
    assert await lane.state() in (SETTLE, MISSION)


@cocotb.test(timeout_time=20, timeout_unit="us")
@cocotb.parametrize(order=[7, 31])
async def prbs_pattern(dut, order):
    lane = Lane(dut, TABLES["tt"])
    await lane.start()
    await lane.write(CTRL, ENABLE | RESTART | (PRBS7 if order == 7 else PRBS31))

    # the seed word leaves on the second clk2g edge after the write
    bits = (await lane.mission_bits(2 + 2000 // 8))[16:]
    expected = reference(order, len(bits))
    wrong = int(np.count_nonzero(np.asarray(bits) != expected))
    record(f"prbs{order}", bits=len(bits), errors=wrong)
    assert wrong == 0, f"PRBS{order}: {wrong} of {len(bits)} bits differ from the reference"


@cocotb.test(timeout_time=20, timeout_unit="us")
async def disable_enable(dut):
    lane = Lane(dut, TABLES["tt"])
    await lane.start()

    # disable in the middle of a calibration
    await lane.write(POST, POST_CODE)
    await lane.write(CTRL, ENABLE | PRBS7 | CALIBRATE)
    await Timer(500, unit="ns")
    await lane.write(CTRL, PRBS7)
    await RisingEdge(dut.wclk)
    cut = {name: number(getattr(dut, name)) for name in ("en", "dcc", "swap", "strobe")}
    cut_status = await lane.read(STATUS)
    strobes = len(lane.trace)

    # a request while disabled is dropped
    await lane.write(CTRL, PRBS7 | CALIBRATE)
    disabled = await lane.read(STATUS)

    enabled = await lane.write(CTRL, ENABLE | PRBS7 | RESTART)
    capture = cocotb.start_soon(lane.mission_bits(2 + 64))
    settling = await lane.state()
    bits = (await capture)[16:]
    await Timer(SETTLE_NS + 4, unit="ns")
    status = await lane.read(STATUS)
    record("disable_enable", cut_status=cut_status, disabled_status=disabled, settling_state=settling,
           status=status)

    assert cut == {"en": 0, "dcc": 128, "swap": 0, "strobe": 0}, cut
    assert cut_status == DISABLED | DONE | FAILED, f"STATUS {cut_status:#06x} after a disable cut calibration"
    assert disabled == cut_status, f"STATUS {disabled:#06x}: the request made while disabled must be dropped"
    assert len(lane.trace) == strobes, "the comparator was strobed while disabled"
    assert number(dut.en) == 1
    assert settling == SETTLE, f"state {settling} within the settle wait"
    assert status == MISSION | DONE | FAILED, f"STATUS {status:#06x} after re-enable"
    assert list(bits) == list(reference(7, len(bits))), "PRBS7 broken after re-enable"
    assert now_ns() - enabled > SETTLE_NS


@cocotb.test(timeout_time=20, timeout_unit="us")
async def bias_write_restarts(dut):
    lane = Lane(dut, TABLES["tt"])
    await lane.start()
    await lane.write(POST, 4)
    requested = await lane.write(CTRL, ENABLE | PRBS7 | CALIBRATE)
    await Timer(1000, unit="ns")
    restarted = await lane.write(POST, POST_CODE)
    strobes = len(lane.trace)
    for _ in range(POLLS):
        status = await lane.read(STATUS)
        if status & DONE:
            break
        await Timer(POLL_NS, unit="ns")
    found = await lane.outcome()
    record("bias_write_restarts", **found, strobes_before_write=strobes, ended_ns=now_ns() - requested)

    lane.check_protocol()
    assert not found["failed"], f"STATUS {status:#06x}"
    assert len(lane.trace) - strobes == 4 * 8 * 7, "the search did not start again from its first step"
    assert lane.trace[strobes][0] - restarted >= SETTLE_NS + DETECTOR_WAIT_NS
    assert abs(found["pad_ps"]) <= LIMIT_PS


@cocotb.test(timeout_time=20, timeout_unit="us")
async def bring_up(dut):
    lane = Lane(dut, TABLES["tt"])
    await lane.start()

    # power-on wait, then a settle wait after a bias write
    codes = {name: number(getattr(dut, name)) for name in ("pre", "post", "tail", "cm", "dcc", "en")}
    powered = await poll_until_mission(lane) - lane.release
    written = await lane.write(TAIL, 5)
    settled = await poll_until_mission(lane) - written
    written = await lane.write(FFE, ffe(3, 18, 3))
    settled_ffe = await poll_until_mission(lane) - written
    record("bring_up", power_on_ns=powered, settle_ns=settled, ffe_settle_ns=settled_ffe)

    assert codes == {"pre": 0, "post": 0, "tail": 4, "cm": 1, "dcc": 128, "en": 1}, codes
    assert POWER_ON_NS <= powered <= POWER_ON_NS + 10, f"power-on wait {powered:.1f} ns"
    assert SETTLE_NS <= settled <= SETTLE_NS + 10, f"settle wait {settled:.1f} ns"
    assert SETTLE_NS <= settled_ffe <= SETTLE_NS + 10, f"settle wait {settled_ffe:.1f} ns after an FFE write"


async def poll_until_mission(lane):
    for _ in range(POLLS):
        state = await lane.state()
        if state == MISSION:
            return now_ns()
        assert state in (POWER_ON, SETTLE), f"state {state}"
    raise AssertionError("the sequencer never reached the mission state")


@cocotb.test(timeout_time=20, timeout_unit="us")
async def pulse_width(dut):
    table = replace(TABLES["tt"], pulse_width_ps=1.0)
    _, found = await converge(dut, "pulse_width_tt", table)
    assert abs(found["pad_ps"]) <= PULSE_WIDTH_LIMIT_PS, f"{found['pad_ps']:.2f} ps from the PRBS zero"


@cocotb.test(timeout_time=20, timeout_unit="us")
async def override(dut):
    lane = Lane(dut, TABLES["tt"])
    await lane.start()
    await lane.write(DCC, OVERRIDE | 77)
    await lane.calibrate()
    found = await lane.outcome()
    record("override", **found)

    lane.check_protocol()
    assert not found["failed"]
    assert abs(found["pad_ps"]) <= LIMIT_PS
    assert found["dcc_register"] == 77 and number(dut.dcc) == 77, "the loop overwrote an overridden code"


# FFE REGISTER

async def ffe_fields(lane):
    """FFE, TAIL and POST as read back, and the code pins."""
    dut = lane.dut
    reads = {"ffe": await lane.read(FFE), "tail": await lane.read(TAIL), "post": await lane.read(POST)}
    pins = {"pre": enabled_units(dut, "pre"), "post": enabled_units(dut, "post"), "tail": number(dut.tail)}
    return reads, pins


@cocotb.test(timeout_time=20, timeout_unit="us")
async def ffe_write_read(dut):
    lane = Lane(dut, TABLES["tt"])
    await lane.start()
    reset = await ffe_fields(lane)
    seen = []
    for pre, post, tail in [(3, 18, 3), (7, 19, 2), (1, 2, 6), (0, 0, 4)]:
        await lane.write(FFE, ffe(pre, post, tail) | 0x8080)
        assert lane.error == 0, f"pslverr on FFE pre {pre} post {post} tail {tail}"
        reads, pins = await ffe_fields(lane)
        seen.append((reads["ffe"], pins))
        assert reads == {"ffe": ffe(pre, post, tail), "tail": tail, "post": post}, reads
        assert pins == {"pre": pre, "post": post, "tail": tail}, pins
    record("ffe_write_read", reset=reset[0]["ffe"], reads=[read for read, _ in seen])

    assert reset == ({"ffe": ffe(), "tail": 4, "post": 0}, {"pre": 0, "post": 0, "tail": 4}), reset


@cocotb.test(timeout_time=20, timeout_unit="us")
async def old_addresses_alias(dut):
    lane = Lane(dut, TABLES["tt"])
    await lane.start()
    await lane.write(FFE, ffe(5, 9, 6))
    await lane.write(TAIL, 0xFFF1)
    assert lane.error == 0
    after_tail = await ffe_fields(lane)
    await lane.write(POST, 0xFFF1)
    assert lane.error == 0
    after_post = await ffe_fields(lane)
    await lane.write(POST, 19)
    after_top = await ffe_fields(lane)
    record("old_addresses_alias", after_tail=after_tail[0], after_post=after_post[0], after_top=after_top[0])

    # bits above each old field are ignored, as before
    assert after_tail == ({"ffe": ffe(5, 9, 1), "tail": 1, "post": 9}, {"pre": 5, "post": 9, "tail": 1}), after_tail
    assert after_post == ({"ffe": ffe(5, 17, 1), "tail": 1, "post": 17}, {"pre": 5, "post": 17, "tail": 1}), after_post
    assert after_top == ({"ffe": ffe(5, 19, 1), "tail": 1, "post": 19}, {"pre": 5, "post": 19, "tail": 1}), after_top


@cocotb.test(timeout_time=20, timeout_unit="us")
@cocotb.parametrize(tap=["pre", "post"])
async def tap_decode(dut, tap):
    lane = Lane(dut, TABLES["tt"])
    await lane.start()
    top = PRE_UNITS if tap == "pre" else POST_UNITS
    found = {}
    for count in range(top + 1):
        await lane.write(FFE, ffe(**{tap: count}))
        assert lane.error == 0, f"pslverr on {tap} {count}"
        await RisingEdge(dut.wclk)
        found[count] = (number(getattr(dut, tap)), enabled_units(dut, tap), enabled_units(dut, "post" if tap == "pre" else "pre"))
    record(f"tap_decode_{tap}", enables={count: enables for count, (enables, _, _) in found.items()})

    wrong = {count: units for count, (_, units, _) in found.items() if units != count}
    assert not wrong, f"{tap} counts that turn on another number of units: {wrong}"
    assert all(other == 0 for _, _, other in found.values()), f"a {tap} write moved the other tap"
    if tap == "post":
        second_four = [count for count, (enables, _, _) in found.items() if enables >> 4 & 1]
        assert second_four == [16, 17, 18, 19], f"second group of 4 on at {second_four}"
    else:
        assert all(enables == count for count, (enables, _, _) in found.items())


@cocotb.test(timeout_time=20, timeout_unit="us")
async def refused_writes(dut):
    lane = Lane(dut, TABLES["tt"])
    await lane.start()
    await poll_until_mission(lane)
    await lane.write(FFE, ffe(5, 17, 3))
    await poll_until_mission(lane)
    kept = await ffe_fields(lane)

    writes = [(f"FFE post {post}", FFE, ffe(2, post, 6)) for post in range(20, 32)]
    writes += [(f"POST {post}", POST, post) for post in range(20, 32)]
    writes += [(f"FFE pre {pre}", FFE, ffe(pre, 4, 6)) for pre in range(8, 16)]
    not_flagged, changed, settled = [], [], []
    for name, address, value in writes:
        await lane.write(address, value)
        if lane.error != 1:
            not_flagged.append(name)
        if await ffe_fields(lane) != kept:
            changed.append(name)
        if await lane.state() != MISSION:
            settled.append(name)
    cleared = number(dut.pslverr)
    await lane.write(FFE, ffe(1, 19, 2))
    accepted = lane.error, await ffe_fields(lane)
    record("refused_writes", writes=len(writes), not_flagged=not_flagged, changed=changed, settled=settled)

    assert not not_flagged, f"pslverr low on {not_flagged}"
    assert not changed, f"the register moved on {changed}"
    assert not settled, f"a refused write restarted the settle wait: {settled}"
    assert cleared == 0, "pslverr held after the refused write"
    assert accepted == (0, ({"ffe": ffe(1, 19, 2), "tail": 2, "post": 19}, {"pre": 1, "post": 19, "tail": 2}))


# TRAINING RUN FOR THE LANE

@cocotb.test(timeout_time=20, timeout_unit="us")
async def train(dut):
    settings = json.loads((FOLDER / "settings.json").read_text())
    values = settings["table"]
    table = duty.table_from(values.pop("corner"), values)
    lane = Lane(dut, table, seed=settings["seed"])
    await lane.start()
    await lane.calibrate(settings["post_code"], pre_code=settings.get("pre_code", 0),
                         tail_code=settings.get("tail_code", 4))
    found = await lane.outcome()
    found["ffe_register"] = await lane.read(FFE)
    lane.check_protocol()

    duty.write_trace(FOLDER / "trace.csv", lane.trace)
    found["table"] = asdict(table)
    (FOLDER / "train.json").write_text(json.dumps(found, indent=1))
