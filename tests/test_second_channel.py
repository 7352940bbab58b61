import os
import subprocess
import sys
from pathlib import Path

import pytest

from durbridge import second_channel

ROOT = Path(__file__).resolve().parent.parent

LANE_LOG = """prbs_errors = 0
prbs_bits = 127
post_code = 15
eye_height_mv = 70.5
ui_mismatch_ps = 2.5
model_eye_height_mv = 80.1
pad_term_error_ps = 0.2
eye_agreement_pct = 13.6
channel_loss_8ghz_db = 11.4
"""
MODEL_LOG = "eye_height_1e12_mv = 12.5\n"


def folder(root, bench, corner, text):
    where = root / bench / "spec" / bench / f"{corner}_wfac_1.0"
    where.mkdir(parents=True)
    (where / "command.log").write_text(text)
    return root / bench


def test_document_quotes_figures_and_marks_misses(tmp_path):
    runs = [second_channel.read_run("lane", "ss_hot", folder(tmp_path, "lane", "ss_hot", LANE_LOG), "abc1234"),
            second_channel.read_run("model", "ss_hot", folder(tmp_path, "model", "ss_hot", MODEL_LOG), "abc1234")]
    text = second_channel.document(runs)
    assert "`` of abc1234" in text and "DURBRIDGE_CHANNEL" in text
    assert "   * - Lane eye (mV)\n     - 70.5\n" in text
    assert "   * - Model eye, same bits (mV)\n     - 80.1\n" in text
    assert "   * - Agreement (%)\n     - 13.60\n" in text
    assert "   * - UI mismatch (ps)\n     - 2.500 (misses)\n" in text
    assert "   * - Pad term error (ps)\n     - 0.200\n" in text
    assert "   * - Model eye at 1e-12 (mV)\n     - 12.5\n" in text
    assert "   * - Bits compared\n     - 127\n" in text


def test_failed_and_missing_runs_are_recorded(tmp_path):
    failed = folder(tmp_path, "lane", "tt", "prbs_errors = 0\ntransmitter: the lane never opened\n")
    runs = [second_channel.read_run("lane", "tt", failed, "abc1234"),
            second_channel.read_run("model", "tt", tmp_path / "nothing", "abc1234")]
    assert runs[0].failure == "the lane never opened"
    assert "no single command.log" in runs[1].failure
    text = second_channel.document(runs)
    assert "failed: the lane never opened" in text
    # the errors were printed before the lane failed
    assert text.count("     - failed\n") == len(second_channel.LANE_FIGURES) + len(second_channel.MODEL_FIGURES) - 1


def test_a_log_without_its_figures_fails(tmp_path):
    run = second_channel.read_run("lane", "tt", folder(tmp_path, "lane", "tt", "eye_height_mv = 70\n"), "abc1234")
    assert "eye_agreement_pct" in run.failure


def test_garbled_figure_fails():
    with pytest.raises(second_channel.RecordError):
        second_channel.read_log("eye_height_mv = seventy\n")


def test_a_corner_needs_both_runs(tmp_path):
    runs = [second_channel.read_run("lane", "ss_hot", folder(tmp_path, "lane", "ss_hot", LANE_LOG), "abc1234")]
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
