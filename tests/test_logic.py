import importlib.util
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from durbridge import duty

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "tb"
RTL = sorted((ROOT / "rtl").glob("*.sv"))

RESET_VALUES = {
    "d": 0, "pre": 0, "post": 0, "tail": 4, "cm": 1, "dcc": 128,
    "en": 1, "swap": 0, "strobe": 0, "wclk": 0, "prdata": 0, "pslverr": 0,
}
LOGIC_FIELDS = [
    ("d", 8), ("pre", 3), ("post", 5), ("tail", 3), ("cm", 2), ("dcc", 8),
    ("en", 1), ("swap", 1), ("strobe", 1), ("wclk", 1), ("prdata", 16), ("pslverr", 1),
]
HOST_FIELDS = [
    ("d", 8), ("pre", 3), ("post", 5), ("tail", 3), ("cm", 2), ("dcc", 8),
    ("en", 1), ("seen", 1), ("done", 1),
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
        (0x10, 0x0001), (0x14, 0x0080), (0x18, 0x4000), (0x3C, 0x0000),
        (0x00, 0x0004), (0x04, 0x0004), (0x08, 0x0002), (0x0C, 0x0009),
        (0x10, 0x0002), (0x14, 0x0137), (0x18, 0x2009), (0x3C, 0x0000),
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

@pytest.mark.parametrize("plusargs, pre, post, tail, dcc, release", [
    (["+post=11", "+dcc=150"], 0, 11, 4, 150, 1000),
    (["+pre=3", "+post=18", "+tail=3", "+dcc=77"], 3, 0b11110, 3, 77, 2000),
    (["+pre=7", "+post=19", "+tail=2"], 7, 0b11111, 2, 128, 1000),
    ([], 0, 0, 4, 128, 1000),
])
def test_host_bring_up(host_bench, plusargs, pre, post, tail, dcc, release):
    lines = simulate(host_bench, *plusargs, f"+release={release}")
    (done_time,), = records(lines, "done")
    assert int(done_time) < 16000

    snapshots = [(int(time), split_fields(bits, HOST_FIELDS))
                 for time, bits in records(lines, "outputs")]
    for time, values in snapshots:
        assert unknown_fields(values) == [], f"unknown output at {time} ps"
        if time < release:
            assert {name: int(values[name], 2) for name in ("pre", "post", "tail", "cm", "dcc", "en", "done")} == \
                {"pre": 0, "post": 0, "tail": 4, "cm": 1, "dcc": 128, "en": 1, "done": 0}
    assert snapshots[0][0] == 0

    _, final = snapshots[-1]
    assert {name: int(final[name], 2) for name in ("pre", "post", "tail", "cm", "dcc", "en", "done")} == \
        {"pre": pre, "post": post, "tail": tail, "cm": 1, "dcc": dcc, "en": 1, "done": 1}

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
    bits = "00000000" "000" "00000" "1x0" "01" "10000000" "1" "0" "0" "0" + "0" * 16 + "0"
    assert unknown_fields(split_fields(bits, LOGIC_FIELDS)) == ["tail"]
    assert unknown_fields(split_fields(bits[:-1] + "x", LOGIC_FIELDS)) == ["tail", "pslverr"]


# DUTY MODEL

def load_script(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def flat_table(**changes):
    values = dict(corner="tt", run="test", adjuster_step_ps=0.25, adjuster_range_ps=(-30.0, 30.0),
                  clock_zero_code=110.0, pad_codes=(0, 200), pad_mismatch_ps=(-25.0, 25.0),
                  pulse_width_ps=0.0, gain_mv_per_ps=2.0, ripple_mv=0.0, noise_mv=0.0, offset_mv=0.0)
    values.update(changes)
    return duty.Table(**values)


@pytest.fixture(scope="session")
def tables():
    return duty.load_tables()


def test_tables_hold_every_corner_with_its_run(tables):
    assert list(tables) == list(duty.CORNERS)
    for table in tables.values():
        assert table.run
        # the pad line follows the adjuster step by the pad-to-clock ratio measured at tt
        slope = (table.pad_mismatch_ps[1] - table.pad_mismatch_ps[0]) / (table.pad_codes[1] - table.pad_codes[0])
        assert slope == pytest.approx(table.adjuster_step_ps * 0.273 / 0.2241, rel=0.002)


def test_tt_table_puts_pad_and_clock_zeros_where_measured(tables):
    assert tables["tt"].pad_zero_code() == pytest.approx(98.8, abs=0.05)
    assert float(tables["tt"].clock_ps(97)) == 0.0
    assert float(tables["tt"].pad_ps(128)) == pytest.approx(0.273 * 29.2, abs=0.02)
    assert 2.0 * tables["tt"].pulse_width_ps == pytest.approx(-3.75)


def test_pad_line_known_values():
    table = flat_table()
    assert float(table.pad_ps(100)) == pytest.approx(0.0)
    assert float(table.pad_ps(160)) == pytest.approx(15.0)
    assert table.pad_zero_code() == pytest.approx(100.0)
    assert float(table.shifted(5.0).pad_ps(100)) == pytest.approx(5.0)


def test_detector_reverses_skew_and_keeps_pulse_width():
    table = flat_table(pulse_width_ps=1.0)
    # 4 ps of skew at code 116, plus twice the pulse width
    assert table.detector_mv(116, odd=False) == pytest.approx(2.0 * (4.0 + 2.0))
    assert table.detector_mv(116, odd=True) == pytest.approx(2.0 * (-4.0 + 2.0))


def test_ripple_changes_sign_with_the_pattern():
    table = flat_table(ripple_mv=3.0)
    assert table.detector_mv(100, odd=False) == pytest.approx(1.5)
    assert table.detector_mv(100, odd=True) == pytest.approx(-1.5)


def test_trip_codes_split_by_offset_over_gain():
    table = flat_table(offset_mv=20.0)
    # 20 mV at 2 mV/ps is 10 ps, 40 codes at 0.25 ps a code
    assert table.trip_code(odd=False, swap=0) == pytest.approx(60.0)
    assert table.trip_code(odd=False, swap=1) == pytest.approx(140.0)
    assert table.trip_code(odd=True, swap=0) == pytest.approx(140.0)
    assert table.trip_code(odd=True, swap=1) == pytest.approx(60.0)


def test_pulse_width_moves_both_patterns_the_other_way():
    table = flat_table(pulse_width_ps=1.0)
    assert table.trip_code(odd=False, swap=0) == pytest.approx(92.0)
    assert table.trip_code(odd=True, swap=0) == pytest.approx(108.0)


def test_comparator_decisions_follow_the_sign():
    comparator = duty.Comparator(flat_table(offset_mv=20.0), seed=1)
    assert [comparator.decide(code, False, 0) for code in (59, 61)] == [0, 1]
    assert [comparator.decide(code, False, 1) for code in (139, 141)] == [1, 0]
    assert [comparator.decide(code, True, 0) for code in (139, 141)] == [1, 0]


def test_comparator_noise_is_seeded():
    table = flat_table(noise_mv=5.0)
    first, second = duty.Comparator(table, seed=3), duty.Comparator(table, seed=3)
    runs = [[comparator.decide(100, False, 0) for _ in range(50)] for comparator in (first, second)]
    assert runs[0] == runs[1] and 10 < sum(runs[0]) < 40


def test_middle_code_rounds_the_half_code_and_clamps():
    assert duty.middle_code([80, 81, 96, 97]) == 89
    assert duty.middle_code([255, 255, 255, 255]) == 255
    assert duty.out_of_range([10, 0, 20, 30]) and duty.out_of_range([255, 1, 2, 3])
    assert not duty.out_of_range([1, 254, 100, 100])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("gain_mv_per_ps = 13.87", "gain_mv_per_ps = \"13.87\""), "finite number"),
    (lambda text: text.replace("noise_mv = 5.0 ", "", 1), "missing"),
    (lambda text: text.replace("[ff_hot]", "[nokit]"), "corners"),
    (lambda text: text.replace("pad_mismatch_ps = [-9.500, 25.444]", "pad_mismatch_ps = [25.444, -9.500]"), "rise"),
    (lambda text: text + "\n[tt.extra]\n", "unknown"),
    (lambda text: text[:200], "can't read"),
])
def test_garbled_tables_fail(tmp_path, change, message):
    path = tmp_path / "tables.toml"
    path.write_text(change(duty.TABLES.read_text()))
    with pytest.raises(duty.DutyError, match=message):
        duty.load_tables(path)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(duty.DutyError):
        duty.load_tables(tmp_path / "none.toml")


def test_trace_round_trip_and_garbled_rows(tmp_path):
    path = tmp_path / "trace.csv"
    duty.write_trace(path, [(40.5, "1010", 0, 128, 1), (72.5, "0101", 1, 64, 0)])
    trace = duty.read_trace(path)
    assert list(trace["code"]) == [128, 64] and list(trace["pattern"]) == ["1010", "0101"]
    path.write_text(path.read_text().replace("64", "sixty"))
    with pytest.raises(duty.DutyError, match="unreadable"):
        duty.read_trace(path)
    with pytest.raises(duty.DutyError, match="missing"):
        duty.read_trace(tmp_path / "none.csv")


def test_results_read_failures_and_reject_garbage(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/>'
                    '<testcase name="b"><failure message="off by 3 ps"/></testcase></testsuite></testsuites>')
    assert duty.read_results(path) == [("a", True, ""), ("b", False, "off by 3 ps")]
    path.write_text("<testsuites><testcase")
    with pytest.raises(duty.DutyError):
        duty.read_results(path)


# TRAINING ON THE RTL

def test_train_converges_at_tt(tables, tmp_path):
    found = duty.train(tables["tt"], 15, tmp_path)
    assert not found["failed"] and not found["timed_out"]
    assert abs(found["pad_ps"]) <= 2.0
    trips = [*found["trips"]["1010"], *found["trips"]["0101"]]
    assert found["dcc_code"] == duty.middle_code(trips)
    assert len(found["trace"]) == 4 * 8 * 7
    assert set(found["trace"]["pattern"]) == {"1010", "0101"}


def test_train_writes_every_tap_and_the_tail(tables, tmp_path):
    found = duty.train(tables["tt"], 18, tmp_path, pre_code=3, tail_code=3)
    assert found["ffe_register"] == 0x3312
    assert not found["failed"] and abs(found["pad_ps"]) <= 2.0


@pytest.mark.parametrize("codes", [{"post_code": 20}, {"post_code": -1}, {"pre_code": 8}, {"tail_code": 8}])
def test_train_refuses_codes_out_of_range(tables, tmp_path, codes):
    arguments = {"post_code": 15, **codes}
    with pytest.raises(duty.DutyError, match="outside"):
        duty.train(tables["tt"], arguments.pop("post_code"), tmp_path, **arguments)


def test_ffe_cases_pass_on_the_rtl(tmp_path):
    cases = duty.run_cases(tmp_path, ["ffe_write_read", "old_addresses_alias", "refused_writes"])
    assert [(name, passed) for name, passed, _ in cases] == \
        [("ffe_write_read", True), ("old_addresses_alias", True), ("refused_writes", True)]


def test_train_finds_offset_in_both_trips(tables, tmp_path):
    table = replace(tables["tt"], offset_mv=20.0, noise_mv=0.0)
    found = duty.train(table, 15, tmp_path)
    straight, swapped = found["trips"]["1010"]
    slope = (table.pad_mismatch_ps[1] - table.pad_mismatch_ps[0]) / (table.pad_codes[1] - table.pad_codes[0])
    assert swapped - straight == pytest.approx(2 * 20.0 / table.gain_mv_per_ps / slope, abs=3)


def test_train_fails_loudly_out_of_range(tables, tmp_path):
    # 40 ps puts the 1010 trips below code 0 as well, because the pulse-width term
    # places them 3.75 ps above the pad zero
    table = tables["tt"].shifted(40.0)
    with pytest.raises(duty.DutyError, match="flagged"):
        duty.train(table, 15, tmp_path)
    found = duty.train(table, 15, tmp_path, allow_failure=True)
    assert found["failed"] and found["dcc_register"] == 128


def test_train_without_image_fails(tables, tmp_path):
    with pytest.raises(duty.DutyError, match="missing"):
        duty.train(tables["tt"], 15, tmp_path, image=tmp_path / "none.vvp")


# RESET BENCH

@pytest.fixture(scope="session")
def reset_bench():
    return load_script("reset")


def reset_text(reset_bench, held=None, after=None):
    """A reset run as the testbench prints it: two samples under reset, one after."""
    def fields(bits):
        words, start = [], 0
        for _, width, _ in reset_bench.OUTPUTS:
            words.append(bits[start:start + width])
            start += width
        return " ".join(words)

    expected = reset_bench.expected_bits()
    held, after = held or expected, after or expected
    return "\n".join([f"outputs 0 {fields(held)}", f"outputs 10 {fields(held)}", "release 20",
                      f"outputs 30 {fields(after)}"])


def test_reset_parser_counts_every_output(reset_bench):
    release, samples = reset_bench.parse(reset_text(reset_bench))
    checked, unknown, wrong = reset_bench.check(release, samples)
    assert (checked, unknown, wrong) == (50, set(), set())
    names = reset_bench.bit_names()
    assert names[:2] == ["d[7]", "d[6]"] and len(names) == 50
    assert {"pre[2]", "post[4]", "pslverr"} <= set(names)


def set_bit(bits, names, name, value):
    index = names.index(name)
    return bits[:index] + value + bits[index + 1:]


def test_reset_check_flags_unknown_and_wrong_bits(reset_bench):
    names = reset_bench.bit_names()
    expected = reset_bench.expected_bits()
    held = set_bit(set_bit(expected, names, "tail[2]", "x"), names, "post[4]", "x")
    after = set_bit(set_bit(expected, names, "d[7]", "z"), names, "pslverr", "x")
    wrong = set_bit(set_bit(expected, names, "dcc[7]", "0"), names, "pre[1]", "1")
    _, unknown, _ = reset_bench.check(*reset_bench.parse(reset_text(reset_bench, held, after)))
    assert sorted(names[index] for index in unknown) == ["d[7]", "post[4]", "pslverr", "tail[2]"]
    _, _, flagged = reset_bench.check(*reset_bench.parse(reset_text(reset_bench, wrong)))
    assert sorted(names[index] for index in flagged) == ["dcc[7]", "pre[1]"]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("release 20\n", ""),
    lambda text: text.replace("outputs 0 ", "outputs 5 "),
    lambda text: text.replace("outputs 30", "outputs thirty"),
    lambda text: text.replace(" 100 ", " 10 ", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("outputs 30")),
])
def test_reset_parser_rejects_garbled_runs(reset_bench, garble):
    with pytest.raises(reset_bench.ResetError):
        reset_bench.parse(garble(reset_text(reset_bench)))
