import os
import subprocess
import sys
from pathlib import Path

import pytest

from durbridge import second_channel

ROOT = Path(__file__).resolve().parent.parent

LANE_LOG = """[12:00:00] transistor lane
prbs_errors = 0
prbs_bits = 127
trained_pre_code = 3
trained_post_code = 18
trained_tail_code = 3
trained_dcc_code = 89
eye_height_mv = 70.5
eye_width_ui = 0.62
ui_mismatch_ps = 2.5
ref_load_ui_mismatch_ps = 0.31
predicted_ui_mismatch_ps = -0.14
model_eye_height_mv = 80.1
pad_term_error_ps = 0.2
eye_agreement_pct = 13.6
model_eye_height_1e12_mv = 31.2
channel_loss_8ghz_db = 14.2
"""


def folder(root, name, corner, text):
    where = root / name / "spec" / "lane" / f"{corner}_wfac_1.0"
    where.mkdir(parents=True)
    (where / "command.log").write_text(text)
    return root / name


def test_document_quotes_figures_and_marks_misses(tmp_path):
    runs = [second_channel.read_run("ss_hot", folder(tmp_path, "lane", "ss_hot", LANE_LOG), "abc1234")]
    text = second_channel.document(runs)
    assert "`` of abc1234" in text and "DURBRIDGE_CHANNEL" in text
    assert "     - ss_hot, reflective\n" in text
    assert "   * - Lane eye (mV)\n     - 70.5\n" in text
    assert "   * - DCC code from the loop\n     - 89\n" in text
    assert "   * - Pre code\n     - 3\n" in text
    assert "   * - Agreement (%)\n     - 13.60\n" in text
    assert "   * - UI mismatch at the pads (ps)\n     - 2.500 (misses)\n" in text
    assert "   * - UI mismatch into the reference load (ps)\n     - 0.310\n" in text
    assert "   * - Pad term error (ps)\n     - 0.200\n" in text
    assert "   * - Bits compared\n     - 127\n" in text


def test_first_channel_lane_stands_beside_its_corner(tmp_path):
    first_log = LANE_LOG.replace("trained_dcc_code = 89", "trained_dcc_code = 92")
    runs = [second_channel.read_run("ss_hot", folder(tmp_path, "reflective", "ss_hot", LANE_LOG), "abc1234"),
            second_channel.read_run("tt", folder(tmp_path, "reflective_tt", "tt", LANE_LOG), "abc1234"),
            second_channel.read_run("ss_hot", folder(tmp_path, "first", "ss_hot", first_log), "def5678", "first")]
    text = second_channel.document(runs)
    headings = text.split("   * - Figure\n")[1].split("   * - ")[0]
    assert headings == "     - ss_hot, reflective\n     - ss_hot, first channel\n     - tt, reflective\n"
    assert "   * - DCC code from the loop\n     - 89\n     - 92\n     - 89\n" in text
    assert "DURBRIDGE_CHANNEL" not in next(line for line in text.splitlines() if "def5678" in line)


def test_failed_and_missing_runs_are_recorded(tmp_path):
    failed = folder(tmp_path, "lane", "tt", "prbs_errors = 0\ntransmitter: the lane never opened\n")
    runs = [second_channel.read_run("tt", failed, "abc1234"),
            second_channel.read_run("ss_hot", tmp_path / "nothing", "abc1234")]
    assert runs[0].failure == "the lane never opened"
    assert "no single command.log" in runs[1].failure
    text = second_channel.document(runs)
    assert "failed: the lane never opened" in text
    # the errors were printed before the lane failed
    assert text.count("     - failed\n") == 2 * len(second_channel.LANE_FIGURES) - 1


def test_a_failed_run_fails_the_record_after_writing_it(tmp_path):
    failed = folder(tmp_path, "lane", "tt", "transmitter: the lane never opened\n")
    out = tmp_path / "record.rst"
    with pytest.raises(SystemExit) as stop:
        second_channel.main(["--run", "tt", str(failed), "abc1234", "--out", str(out)])
    assert stop.value.code == 1
    assert "failed: the lane never opened" in out.read_text()


def test_a_log_without_its_figures_fails(tmp_path):
    run = second_channel.read_run("tt", folder(tmp_path, "lane", "tt", "eye_height_mv = 70\n"), "abc1234")
    assert "ref_load_ui_mismatch_ps" in run.failure


def test_garbled_figure_fails():
    with pytest.raises(second_channel.RecordError):
        second_channel.read_log("eye_height_mv = seventy\n")


def test_a_record_needs_a_reflective_run(tmp_path):
    runs = [second_channel.read_run("ss_hot", folder(tmp_path, "first", "ss_hot", LANE_LOG), "abc1234", "first")]
    with pytest.raises(second_channel.RecordError):
        second_channel.document(runs)


def channel_part(environment):
    code = "from durbridge import lane; print(lane.PARTS[0])"
    done = subprocess.run([sys.executable, "-c", code], env=environment, cwd=ROOT, capture_output=True, text=True,
                          check=True)
    return done.stdout.strip()


def test_lane_takes_the_first_channel_unless_told():
    environment = {key: value for key, value in os.environ.items() if key != "DURBRIDGE_CHANNEL"}
    assert channel_part(environment) == "build/bench/channel.sp"
    assert channel_part({**environment, "DURBRIDGE_CHANNEL": "build/bench/channel2.sp"}) == "build/bench/channel2.sp"
