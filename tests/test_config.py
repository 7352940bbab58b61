import pytest

from durbridge import config
from durbridge.config import ConfigError, Row

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
params = { rfac = 1.0, cfac = 1.0, wfac = 1.0 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
params = { rfac = 1.15, cfac = 1.15, wfac = 1.0 }

[[spec]]
name = "swing"
figure = "swing.swing_mvppd"
min = 300
unit = "mVppd"
corners = ["ss_hot"]
about = "peak swing"
"""

PROJECT = """include = "limits.toml"

[[spec]]
name = "return_loss"
figure = "rl.rl_max_db"
max = -8
unit = "dB"

[[spec]]
name = "swing_wire2x"
figure = "swing.swing_mvppd"
min = 300
unit = "mVppd"
stretch = true
corners = ["ss_hot"]
at = { wfac = 2.0 }
"""

ROW = '\n[[spec]]\nname = "{name}"\nfigure = "{figure}"\n{limit}\nunit = "mV"\n{extra}\n'


def write(tmp_path, project=PROJECT, limits=LIMITS):
    (tmp_path / "limits.toml").write_text(limits)
    path = tmp_path / "project.toml"
    path.write_text(project)
    return path


def read(tmp_path, **texts):
    return config.read(write(tmp_path, **texts), root=tmp_path)


# ROWS AND CORNERS

def test_included_rows_come_first_and_are_locked(tmp_path):
    rows, corners = read(tmp_path)
    assert list(rows) == ["swing", "return_loss", "swing_wire2x"]
    assert list(corners) == ["tt", "ss_hot"] and corners["ss_hot"]["params"]["rfac"] == 1.15
    swing, loss, doubled = rows.values()
    assert swing.locked and not loss.locked and not doubled.locked
    assert swing == Row("swing", "swing.swing_mvppd", "mVppd", ("ss_hot",), minimum=300, about="peak swing",
                        locked=True)
    assert loss.corners == ("tt", "ss_hot") and loss.maximum == -8 and loss.minimum is None
    assert doubled.at == "wfac=2.0" and doubled.stretch and doubled.base == "swing"
    assert doubled.where("ss_hot") == "ss_hot wfac=2.0" and swing.where("ss_hot") == "ss_hot"
    assert loss.bench == "rl"


def test_includes_of_an_included_file_are_read(tmp_path):
    (tmp_path / "outer.toml").write_text('include = "project.toml"\n[[corner]]\nname = "x_hot"\n')
    write(tmp_path)
    rows, corners = config.read(tmp_path / "outer.toml", root=tmp_path)
    assert list(corners) == ["tt", "ss_hot", "x_hot"]
    assert list(rows) == ["swing", "return_loss", "swing_wire2x"]


def test_the_project_configuration_reads():
    rows, corners = config.read()
    assert list(corners) == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    assert rows["eye_height"].locked and not rows["enable_clock_kept"].locked


def test_margin_of_a_lower_and_an_upper_limit():
    low = Row("swing", "swing.x", "mVppd", ("tt",), minimum=300)
    high = Row("rl", "rl.x", "dB", ("tt",), maximum=-8)
    assert low.margin(350) == pytest.approx(50)
    assert low.margin(280) == pytest.approx(-20)
    assert high.margin(-8.5) == pytest.approx(0.5)
    assert high.margin(-7.5) == pytest.approx(-0.5)


def test_limits_and_margins_of_either_side():
    low = Row("swing", "swing.x", "mVppd", ("tt",), minimum=300)
    high = Row("rl", "rl.x", "dB", ("tt",), maximum=-8)
    both = Row("loss", "channel.x", "dB", ("tt",), minimum=14, maximum=14.5)
    assert low.margin(350) == pytest.approx(50) and low.margin(280) == pytest.approx(-20)
    assert high.margin(-8.5) == pytest.approx(0.5) and high.margin(-7.5) == pytest.approx(-0.5)
    assert both.margin(14.1) == pytest.approx(0.1) and both.margin(14.6) == pytest.approx(-0.1)
    assert (low.limit, high.limit, both.limit) == ("≥ 300 mVppd", "≤ -8 dB", "14 to 14.5 dB")


# INPUTS THAT MUST FAIL

def test_row_without_a_limit_fails(tmp_path):
    with pytest.raises(ConfigError, match="row x has no limit"):
        read(tmp_path, project=PROJECT + ROW.format(name="x", figure="a.b", limit="", extra=""))


@pytest.mark.parametrize("extra, message", [
    (ROW.format(name="return_loss", figure="rl.x", limit="max = 1", extra=""), "return_loss is given twice"),
    (ROW.format(name="swing", figure="swing.x", limit="min = 1", extra=""), "swing is given twice"),
    (ROW.format(name="x", figure="a.b", limit="min = 1", extra='corners = ["tt", "nokit"]'), "unknown corners"),
    (ROW.format(name="x", figure="a.b", limit='min = "high"', extra=""), "min must be a number"),
    (ROW.format(name="x", figure="a.b", limit="max = true", extra=""), "max must be a number"),
    (ROW.format(name="x", figure="ab", limit="max = 1", extra=""), "not bench.name"),
    (ROW.format(name="x", figure="a.b", limit="max = 1", extra='corners = "tt"'), "list of names"),
    (ROW.format(name="x", figure="a.b", limit="max = 1", extra='stretch = "yes"'), "true or false"),
    (ROW.format(name="x", figure="a.b", limit="max = 1", extra="at = 2.0"), "at must be a table"),
    ('\n[[spec]]\nname = "x"\nmax = 1\n', "has no figure"),
    ('\n[[spec]]\nfigure = "a.b"\nmax = 1\n', "has no name"),
    ('\n[[corner]]\nname = "tt"\n', "corner tt is given twice"),
    ('\n[[corner]]\nprocess = "tt"\n', "a corner has no name"),
    ("\n[[spec]\n", "project.toml"),
])
def test_garbled_rows_and_corners_fail(tmp_path, extra, message):
    with pytest.raises(ConfigError, match=message):
        read(tmp_path, project=PROJECT + extra)


def test_spec_that_is_no_array_of_tables_fails(tmp_path):
    with pytest.raises(ConfigError, match="array of tables"):
        read(tmp_path, project='include = "limits.toml"\nspec = "swing"\n')


def test_garbled_limits_file_fails(tmp_path):
    with pytest.raises(ConfigError, match="limits.toml"):
        read(tmp_path, limits=LIMITS.replace('min = 300', 'min = 300 300'))


def test_missing_files_fail(tmp_path):
    with pytest.raises(ConfigError, match="no configuration"):
        config.read(tmp_path / "none.toml", root=tmp_path)
    with pytest.raises(ConfigError, match="no configuration .*limits.toml"):
        path = write(tmp_path)
        (tmp_path / "limits.toml").unlink()
        config.read(path, root=tmp_path)


def test_no_corner_fails(tmp_path):
    with pytest.raises(ConfigError, match="name no corner"):
        read(tmp_path, limits="")


def test_an_include_loop_fails(tmp_path):
    with pytest.raises(ConfigError, match="includes itself"):
        read(tmp_path, limits='include = "project.toml"\n' + LIMITS)
