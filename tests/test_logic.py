import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "tb"
RTL = sorted((ROOT / "rtl").glob("*.sv"))

RESET_VALUES = {
    "d": 0, "post": 0, "tail": 4, "cm": 1, "dcc": 128,
    "en": 1, "swap": 0, "strobe": 0, "wclk": 0, "prdata": 0,
}
LOGIC_FIELDS = [
    ("d", 8), ("post", 4), ("tail", 3), ("cm", 2), ("dcc", 8),
    ("en", 1), ("swap", 1), ("strobe", 1), ("wclk", 1), ("prdata", 16),
]
HOST_FIELDS = [
    ("d", 8), ("post", 4), ("tail", 3), ("cm", 2), ("dcc", 8),
    ("en", 1), ("swap", 1), ("strobe", 1), ("seen", 1), ("done", 1), ("wclk", 1),
]


# REFERENCE AND CHECKERS

def reference_prbs(order, tap, count):
    register = [1] * order
    bits = []
    for _ in range(count):
        bits.append(register[0])
        register = register[1:] + [register[0] ^ register[order - tap]]
    return bits


def serial_bits(samples):
    return [(value >> bit) & 1 for value in samples for bit in range(8)]


def first_mismatch(received, expected):
    for index, (got, want) in enumerate(zip(received, expected)):
        if got != want:
            return index
    if len(received) != len(expected):
        return min(len(received), len(expected))
    return None


def split_fields(bits, fields):
    values = {}
    position = 0
    for name, width in fields:
        values[name] = bits[position:position + width]
        position += width
    return values


def unknown_fields(values):
    return [name for name, bits in values.items() if set(bits) - {"0", "1"}]


# SIMULATION

def compile_bench(directory, top, sources):
    image = directory / f"{top}.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top,
         *map(str, sources)],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == "", result.stderr
    return image


def simulate(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs],
                            capture_output=True, text=True, check=True)
    return [line.split() for line in result.stdout.splitlines()]


def records(lines, kind):
    return [line[1:] for line in lines if line and line[0] == kind]


def data_after(lines, start):
    return [int(value, 16) for time, value in records(lines, "data")
            if int(time) >= start]


@pytest.fixture(scope="session")
def logic_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("txlogic"), "tb_txlogic",
                         [BENCHES / "tb_txlogic.sv", *RTL])


@pytest.fixture(scope="session")
def host_bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("lane_host"), "tb_lane_host",
                         [BENCHES / "tb_lane_host.sv",
                          ROOT / "bench" / "lane_host.sv", *RTL])


@pytest.fixture(scope="session")
def prbs7_run(logic_bench):
    return simulate(logic_bench, "+case=prbs7")


# REFERENCE

def test_reference_prbs7_has_full_period():
    bits = reference_prbs(7, 6, 127 + 7)
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127
    assert bits[127:] == bits[:7]
    assert sum(bits[:127]) == 64


# PATTERNS

def test_prbs7_matches_reference(prbs7_run):
    (write_time, _, _), = records(prbs7_run, "write")
    received = serial_bits(data_after(prbs7_run, int(write_time) + 1000))
    assert len(received) >= 254
    assert first_mismatch(received, reference_prbs(7, 6, len(received))) is None


def test_prbs31_matches_reference(logic_bench):
    lines = simulate(logic_bench, "+case=prbs31")
    (write_time, _, _), = records(lines, "write")
    received = serial_bits(data_after(lines, int(write_time) + 1000))
    assert len(received) >= 1000
    assert first_mismatch(received, reference_prbs(31, 28, len(received))) is None


def test_clock_pattern_alternates(logic_bench):
    lines = simulate(logic_bench, "+case=clock")
    (write_time, _, _), = records(lines, "write")
    received = serial_bits(data_after(lines, int(write_time) + 500))
    assert len(received) >= 64
    assert first_mismatch(received, [1, 0] * (len(received) // 2)) is None


def test_gearbox_sends_word_bits_in_order(logic_bench):
    lines = simulate(logic_bench, "+case=gearbox")
    words = [(int(time), int(value, 16)) for time, value in records(lines, "word")]
    samples = {int(time): int(value, 16) for time, value in records(lines, "data")}
    assert len(words) >= 8

    # every byte two and a half clock cycles after its word is driven
    for time, value in words:
        for index in range(4):
            assert samples[time + 2500 + 500 * index] == (value >> 8 * index) & 0xFF

    start = words[0][0] + 2500
    stream = [samples[time] for time in sorted(samples) if time >= start]
    expected = [(value >> bit) & 1 for _, value in words for bit in range(32)]
    assert first_mismatch(serial_bits(stream)[:len(expected)], expected) is None


# RESET

def test_outputs_known_from_time_zero_under_reset(logic_bench):
    lines = simulate(logic_bench, "+case=reset")
    (release,), = records(lines, "release")
    held = 0
    for time, *bits in records(lines, "outputs"):
        values = split_fields("".join(bits), LOGIC_FIELDS)
        assert unknown_fields(values) == [], f"unknown output at {time} ps"
        if int(time) < int(release):
            held += 1
            assert {name: int(field, 2) for name, field in values.items()} == RESET_VALUES
    assert records(lines, "outputs")[0][0] == "0"
    assert held == 501


# REGISTERS

def test_register_write_and_read_back(logic_bench):
    lines = simulate(logic_bench, "+case=registers")
    reads = [(int(address, 16), int(value, 16)) for _, address, value in records(lines, "read")]
    assert reads == [
        (0x00, 0x0003), (0x04, 0x0000), (0x08, 0x0004), (0x0C, 0x0000),
        (0x10, 0x0001), (0x14, 0x0080), (0x3C, 0x0000),
        (0x00, 0x0004), (0x04, 0x0000), (0x08, 0x0002), (0x0C, 0x0009),
        (0x10, 0x0002), (0x14, 0x0137), (0x3C, 0x0000),
    ]
    before, after = (split_fields("".join(bits), LOGIC_FIELDS)
                     for _, *bits in records(lines, "outputs"))
    assert {name: int(before[name], 2) for name in ("post", "tail", "cm", "dcc", "en")} == \
        {"post": 0, "tail": 4, "cm": 1, "dcc": 128, "en": 1}
    assert {name: int(after[name], 2) for name in ("post", "tail", "cm", "dcc", "en")} == \
        {"post": 9, "tail": 2, "cm": 2, "dcc": 0x37, "en": 0}


def test_disable_keeps_wclk_and_enable_returns(logic_bench):
    lines = simulate(logic_bench, "+case=enable")
    disabled, enabled = (split_fields("".join(bits), LOGIC_FIELDS)
                         for _, *bits in records(lines, "outputs"))
    assert disabled["en"] == "0"
    assert records(lines, "wclk") == [["high", "20", "of", "40"]]
    assert enabled["en"] == "1"


# LANE HOST

@pytest.mark.parametrize("plusargs, post, dcc, release", [
    (["+post=11", "+dcc=150"], 11, 150, 1000),
    (["+post=3", "+dcc=77", "+release=2000"], 3, 77, 2000),
    ([], 0, 128, 1000),
])
def test_host_bring_up(host_bench, plusargs, post, dcc, release):
    lines = simulate(host_bench, *plusargs, f"+release={release}")
    (done_time,), = records(lines, "done")
    assert int(done_time) < 16000

    snapshots = [(int(time), split_fields(bits, HOST_FIELDS))
                 for time, bits in records(lines, "outputs")]
    for time, values in snapshots:
        assert unknown_fields(values) == [], f"unknown output at {time} ps"
        if time < release:
            assert {name: int(values[name], 2) for name in ("post", "tail", "cm", "dcc", "en", "done")} == \
                {"post": 0, "tail": 4, "cm": 1, "dcc": 128, "en": 1, "done": 0}
    assert snapshots[0][0] == 0

    _, final = snapshots[-1]
    assert {name: int(final[name], 2) for name in ("post", "tail", "cm", "dcc", "en", "done")} == \
        {"post": post, "tail": 4, "cm": 1, "dcc": dcc, "en": 1, "done": 1}

    received = serial_bits(data_after(lines, int(done_time) + 1000))
    assert len(received) >= 254
    assert first_mismatch(received, reference_prbs(7, 6, len(received))) is None


def test_host_disables_and_reenables(host_bench):
    lines = simulate(host_bench, "+post=8", "+cycle_enable=1")
    (done_time,), = records(lines, "done")
    changes = [(int(time), level) for time, level in records(lines, "en")]
    after = [level for time, level in changes if time > 1000]
    assert after == ["0", "1"]
    assert all(time <= int(done_time) for time, _ in changes if time > 1000)
    received = serial_bits(data_after(lines, int(done_time) + 1000))
    assert first_mismatch(received, reference_prbs(7, 6, len(received))) is None


# CHECKERS CATCH PLANTED ERRORS

def test_checker_flags_wrong_prbs_bit(prbs7_run):
    (write_time, _, _), = records(prbs7_run, "write")
    received = serial_bits(data_after(prbs7_run, int(write_time) + 1000))
    received[100] ^= 1
    assert first_mismatch(received, reference_prbs(7, 6, len(received))) == 100


def test_checker_flags_wrong_polynomial(prbs7_run):
    (write_time, _, _), = records(prbs7_run, "write")
    received = serial_bits(data_after(prbs7_run, int(write_time) + 1000))
    assert first_mismatch(received, reference_prbs(7, 3, len(received))) is not None


def test_checker_flags_byte_order():
    words = [0x03020100, 0x07060504]
    swapped = [0x01, 0x00, 0x02, 0x03, 0x04, 0x05, 0x06, 0x07]
    expected = [(value >> bit) & 1 for value in words for bit in range(32)]
    assert first_mismatch(serial_bits(swapped), expected) == 0


def test_checker_flags_unknown_output():
    bits = "00000000" "0000" "1x0" "01" "10000000" "1" "0" "0" "0" + "0" * 16
    assert unknown_fields(split_fields(bits, LOGIC_FIELDS)) == ["tail"]
