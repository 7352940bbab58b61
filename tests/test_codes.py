import pytest

from durbridge import codes

ROOT = codes.ROOT
LINE = "codes pre=011 post=10101 tail=100 cm=01 dcc=01011010 en=1\n"


def test_parse_bit_order():
    result = codes.parse(LINE)
    assert [result[f"post{i}"] for i in range(5)] == [1, 0, 1, 0, 1]
    assert [result[f"pre{i}"] for i in range(3)] == [1, 1, 0]
    assert codes.value(result, "post") == 21
    assert codes.units(result, "post") == 9
    assert codes.units(result, "pre") == 3
    assert codes.value(result, "tail") == 4
    assert codes.value(result, "dcc") == 90
    assert result["en"] == 1


@pytest.mark.parametrize("text", [
    "",
    LINE.replace("en=1", "en=x"),
    LINE.replace("post=10101", "post=10z01"),
    LINE.replace("pre=011", "pre=01x"),
    LINE.replace("post=10101", "post=0101"),
    LINE.replace("dcc=01011010", "dcc=0101101"),
    LINE + LINE,
    "refused\n" + LINE,
])
def test_garbled_unknown_or_refused_fails(text):
    with pytest.raises(codes.CodeError):
        codes.parse(text)


def test_sources_need_every_pin():
    result = codes.parse(LINE.replace("post=10101", "post=10000"))
    lines = codes.sources(result, high="0.7")
    assert "vcode_post4 post4 0 0.7" in lines and "vcode_post0 post0 0 0" in lines
    assert "vcode_pre1 pre1 0 0.7" in lines and "vcode_pre2 pre2 0 0" in lines
    del result["pre2"]
    with pytest.raises(codes.CodeError):
        codes.sources(result)


def test_missing_host_fails(tmp_path):
    with pytest.raises(codes.CodeError):
        codes.levels(post=1, host=tmp_path / "none.vvp")


def test_peak_tail():
    assert [codes.peak_tail(0, p) for p in (0, 15, 16, 19)] == [4, 4, 3, 3]
    assert [codes.peak_tail(q, p) for q, p in ((7, 8), (7, 9), (4, 18), (4, 19), (7, 19))] == [4, 3, 3, 2, 2]
    with pytest.raises(codes.CodeError):
        codes.peak_tail(8, 19)


def test_deck_sets():
    sets = codes.DECK_SETS
    assert sets["full"] == {"pre": 7, "post": 19, "tail": 2}
    assert [sets[f"post{p}"]["tail"] for p in (15, 16)] == [4, 3]
    assert all(f"post{p}" in sets for p in range(20)) and all(f"pre{q}" in sets for q in range(8))


def test_logic_writes_reach_the_pins():
    reset = codes.levels()
    assert [codes.value(reset, n) for n in ("pre", "post", "tail", "cm", "dcc", "en")] == [0, 0, 4, 1, 128, 1]
    written = codes.levels(pre=5, post=11, tail=6, cm=3, dcc=90, enable=0)
    assert [codes.value(written, n) for n in ("tail", "cm", "dcc", "en")] == [6, 3, 90, 0]
    assert (codes.units(written, "pre"), codes.units(written, "post")) == (5, 11)


def test_fields_left_out_keep_reset_values():
    only_pre = codes.levels(pre=2)
    assert (codes.units(only_pre, "post"), codes.value(only_pre, "tail")) == (0, 4)
    only_tail = codes.levels(tail=3)
    assert (codes.units(only_tail, "pre"), codes.units(only_tail, "post")) == (0, 0)


@pytest.mark.parametrize("post", [16, 17, 18, 19])
def test_upper_post_counts_take_the_second_four(post):
    result = codes.levels(post=post, tail=3)
    assert result["post4"] == 1 and codes.units(result, "post") == post


@pytest.mark.parametrize("writes", [{"post": 20}, {"post": 31}, {"pre": 8}, {"pre": 15}])
def test_refused_write_fails(writes):
    with pytest.raises(codes.CodeError, match="refused"):
        codes.levels(**writes)


@pytest.mark.parametrize("writes", [{"post": 32}, {"pre": 16}, {"pre": -1}, {"tail": 8}])
def test_value_wider_than_its_field_fails(writes):
    with pytest.raises(codes.CodeError, match="field"):
        codes.levels(**writes)
