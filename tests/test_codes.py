import pytest

from durbridge import codes

ROOT = codes.ROOT


def test_parse_bit_order():
    result = codes.parse("codes post=0101 tail=100 cm=01 dcc=01011010 en=1\n")
    assert [result[f"post{i}"] for i in range(4)] == [1, 0, 1, 0]
    assert codes.value(result, "post") == 5
    assert codes.value(result, "tail") == 4
    assert codes.value(result, "dcc") == 90
    assert result["en"] == 1


@pytest.mark.parametrize("text", [
    "",
    "codes post=0101 tail=100 cm=01 dcc=01011010 en=x",
    "codes post=01z1 tail=100 cm=01 dcc=01011010 en=1",
    "codes post=0101 tail=100 cm=01 dcc=0101101 en=1",
    "codes post=0101 tail=100 cm=01 dcc=01011010 en=1\ncodes post=0101 tail=100 cm=01 dcc=01011010 en=1",
])
def test_garbled_or_unknown_fails(text):
    with pytest.raises(codes.CodeError):
        codes.parse(text)


def test_sources_need_every_pin():
    result = codes.parse("codes post=1000 tail=100 cm=01 dcc=10000000 en=1")
    lines = codes.sources(result, high="0.7")
    assert "vcode_post3 post3 0 0.7" in lines and "vcode_post0 post0 0 0" in lines
    del result["en"]
    with pytest.raises(codes.CodeError):
        codes.sources(result)


def test_missing_host_fails(tmp_path):
    with pytest.raises(codes.CodeError):
        codes.levels(post=1, host=tmp_path / "none.vvp")


def test_logic_writes_reach_the_pins():
    reset = codes.levels()
    assert [codes.value(reset, n) for n in ("post", "tail", "cm", "dcc", "en")] == [0, 4, 1, 128, 1]
    written = codes.levels(post=11, tail=6, cm=3, dcc=90, enable=0)
    assert [codes.value(written, n) for n in ("post", "tail", "cm", "dcc", "en")] == [11, 6, 3, 90, 0]
