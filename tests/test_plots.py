import numpy as np
import pytest
from PIL import Image

from durbridge import model, plots
from durbridge.plots import PlotError

NAME = "test run of 0000004"
UI = plots.UI

# A map of two pre codes by four post codes, with (0, 3) never scored and the tallest eye
# at (0, 1), away from the chosen pair (1, 2), as the stream rule can leave it.
MAP_ROWS = [
    "0,0,4,-12.5,-0.1",
    "0,1,4,31.25,0.3",
    "0,2,4,20,0.25",
    "1,0,4,3.5,0.05",
    "1,1,4,18,0.22",
    "1,2,3,24.0442,0.312907",
    "1,3,3,21,0.3",
]
MODEL_LOG = {"pre_code": "1", "post_code": "2", "tail_code": "3", "eye_height_1e12_mv": "24.0442",
             "timing_margin_ui": "0.312907", "stream_pre_code": "1", "stream_post_code": "2"}
LANE_LOG = {"prbs_errors": "0", "pre_code": "3", "post_code": "17", "tail_code": "3", "dcc_code": "106"}


def write_log(folder, figures, extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["[22:29:44] pulse runs for the model", *(f"{name} = {value}" for name, value in figures.items()), *extra]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def model_run(tmp_path, rows=MAP_ROWS, header="pre,post,tail,eye_1e12_mv,timing_margin_ui", figures=None):
    run = tmp_path / "ss_cold"
    write_log(run, MODEL_LOG if figures is None else figures)
    (run / model.EYE_MAP_FILE).write_text("\n".join([model.EYE_MAP_COMMENT, header, *rows]) + "\n")
    return run


def lane_run(tmp_path, figures=LANE_LOG, extra=()):
    run = tmp_path / "ss_cold"
    write_log(run, figures, extra)
    (run / "lane").mkdir()
    bits = 16
    pattern = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1])
    t = np.arange(0, (pattern.size + 1) * UI, 0.5e-12)
    v = np.interp(t, (np.arange(pattern.size) + 0.5) * UI, 0.1 * pattern - 0.05)
    np.savez(run / "lane" / "eye.npz", t=t, v=v, start=2 * UI, phase=0.0, bits=bits)
    return run / "lane"


# EYE MAP

def test_map_circles_the_chosen_pair_and_leaves_unscored_cells_blank(tmp_path):
    out = tmp_path / "eye_map.png"
    eyes, chosen = plots.eye_map(model_run(tmp_path), out, NAME)
    assert chosen == (1, 2)
    assert eyes.shape == (8, 20)
    assert eyes[1, 2] == pytest.approx(24.0442) and eyes[0, 1] == pytest.approx(31.25)
    assert eyes[0, 0] == pytest.approx(-12.5) and eyes[1, 0] == pytest.approx(3.5)
    assert np.isnan(eyes[0, 3]) and np.isnan(eyes[7, 19])
    assert np.count_nonzero(np.isfinite(eyes)) == len(MAP_ROWS)
    with Image.open(out) as image:
        assert image.text["Source"] == NAME
        assert image.width <= 600


def test_map_of_another_search_fails(tmp_path):
    stale = dict(MODEL_LOG, eye_height_1e12_mv="24.0443")
    with pytest.raises(PlotError, match="24.0443"):
        plots.eye_map(model_run(tmp_path, figures=stale), tmp_path / "map.png", NAME)
    other_tail = dict(MODEL_LOG, tail_code="4")
    with pytest.raises(PlotError, match="tail 3"):
        plots.eye_map(model_run(tmp_path, figures=other_tail), tmp_path / "map.png", NAME)
    unscored = dict(MODEL_LOG, post_code="3", pre_code="0")
    with pytest.raises(PlotError, match="not in the eye map"):
        plots.eye_map(model_run(tmp_path, figures=unscored), tmp_path / "map.png", NAME)


def test_map_with_a_missing_column_fails(tmp_path):
    rows = [row.rsplit(",", 1)[0] for row in MAP_ROWS]
    run = model_run(tmp_path, rows, header="pre,post,tail,eye_1e12_mv")
    with pytest.raises(PlotError, match="lacks the column timing_margin_ui"):
        plots.eye_map(run, tmp_path / "map.png", NAME)


def test_map_with_a_garbled_number_fails(tmp_path):
    rows = [row.replace("20,0.25", "2O,0.25") for row in MAP_ROWS]
    with pytest.raises(PlotError, match=r"eye_map.csv:5 holds a value that is not a number"):
        plots.eye_map(model_run(tmp_path, rows), tmp_path / "map.png", NAME)


def test_map_without_its_files_fails(tmp_path):
    run = model_run(tmp_path)
    (run / model.EYE_MAP_FILE).unlink()
    with pytest.raises(PlotError, match="missing eye map"):
        plots.eye_map(run, tmp_path / "map.png", NAME)
    run = model_run(tmp_path)
    (run / "command.log").unlink()
    with pytest.raises(PlotError, match="missing .*command.log"):
        plots.eye_map(run, tmp_path / "map.png", NAME)


def test_map_log_garbled_or_short_fails(tmp_path):
    run = model_run(tmp_path)
    write_log(run, MODEL_LOG, ["transmitter: crashed"])
    with pytest.raises(PlotError, match="not a 'name = value' line"):
        plots.eye_map(run, tmp_path / "map.png", NAME)
    write_log(run, {name: value for name, value in MODEL_LOG.items() if name != "stream_post_code"})
    with pytest.raises(PlotError, match="lacks stream_post_code"):
        plots.eye_map(run, tmp_path / "map.png", NAME)
    write_log(run, dict(MODEL_LOG, pre_code="1.5"))
    with pytest.raises(PlotError, match="pre_code = 1.5, not a code"):
        plots.eye_map(run, tmp_path / "map.png", NAME)


def test_map_command_line(tmp_path):
    out = tmp_path / "map.png"
    plots.main(["--eye-map", str(model_run(tmp_path)), "--source", NAME, "--out", str(out)])
    with Image.open(out) as image:
        assert image.text["Source"] == NAME


# EYE

def test_eye_title_carries_the_written_codes(tmp_path):
    out = tmp_path / "eye.png"
    title = plots.eye(lane_run(tmp_path), out, "far-end eye at ss_cold", NAME)
    assert title == "far-end eye at ss_cold\nwritten codes: pre 3, post 17, tail 3, DCC 106"
    with Image.open(out) as image:
        assert image.text["Source"] == NAME


def test_eye_without_the_lane_log_fails(tmp_path):
    lane = lane_run(tmp_path)
    (lane.parent / "command.log").unlink()
    with pytest.raises(PlotError, match="missing .*command.log"):
        plots.eye(lane, tmp_path / "eye.png", "eye", NAME)


@pytest.mark.parametrize("figures, extra, message", [
    ({name: value for name, value in LANE_LOG.items() if name != "dcc_code"}, (), "lacks dcc_code"),
    (dict(LANE_LOG, tail_code="3.0.1"), (), "not a 'name = value' line"),
    (LANE_LOG, ("lane: no operating point",), "not a 'name = value' line"),
    (dict(LANE_LOG, dcc_code="-2"), (), "dcc_code = -2, not a code"),
])
def test_eye_with_a_garbled_lane_log_fails(tmp_path, figures, extra, message):
    with pytest.raises(PlotError, match=message):
        plots.eye(lane_run(tmp_path, figures, extra), tmp_path / "eye.png", "eye", NAME)
