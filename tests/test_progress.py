import io
import threading

import pytest

from durbridge import progress


def test_stop_time_reads_the_tran_line():
    deck = "title\n.control\ntran 2.000e-12 3.6425e-08 0 2.000e-12\n.endc\n"
    assert progress.stop_time(deck) == pytest.approx(36.425e-9)
    assert progress.stop_time("tran 1p 40n") == pytest.approx(40e-9)
    assert progress.stop_time("op\n") is None
    assert progress.stop_time("tran 1p forty") is None


def test_reached_takes_the_last_time_point(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b" Reference value :  4.56000e-12\r Reference value :  2.25600e-11\r Reference value :  8.4560e-11\r")
    assert progress.reached(log) == pytest.approx(84.56e-12)
    log.write_bytes(b" Reference value :  8.4560e-11\r Reference value :  2.25600e-11\r")
    assert progress.reached(log) == pytest.approx(22.56e-12)


def test_reached_is_none_without_a_time_point(tmp_path):
    assert progress.reached(tmp_path / "missing.log") is None
    log = tmp_path / "run.log"
    log.write_text("Circuit: lane\nDoing analysis at TEMP = 25\n")
    assert progress.reached(log) is None
    log.write_bytes(b" Reference value :  garbled\r")
    assert progress.reached(log) is None


def test_watch_reports_share_of_the_run(tmp_path):
    deck = tmp_path / "lane.sp"
    deck.write_text("tran 2e-12 40e-9\n")
    log = tmp_path / "lane.log"
    log.write_bytes(b" Reference value :  1.00000e-08\r")
    lines = []
    reported = threading.Event()

    def report(text):
        lines.append(text)
        if len(lines) >= 2:
            reported.set()

    with progress.Watch("lane transient", deck, log, every=0.01, report=report):
        assert reported.wait(5)
    assert lines[0] == "lane transient: started"
    assert lines[1] == "lane transient: 10.00 of 40.00 ns (25 %)"
    assert lines[-1] == "lane transient: finished"


def test_say_writes_no_figure():
    stream = io.StringIO()
    progress.say("pad term transient at DCC code 64: 1.00 of 8.00 ns (12 %)", stream)
    assert " = " not in stream.getvalue()
    assert stream.getvalue().endswith("(12 %)\n")


def test_progress_lines_are_told_from_figures():
    stream = io.StringIO()
    progress.say("pulse runs for the model", stream)
    assert progress.is_progress(stream.getvalue())
    assert not progress.is_progress("eye_height_1e12_mv = 25.8217")
    assert not progress.is_progress("[13:45] pulse runs")
    assert not progress.is_progress("garbled [13:45:04] line")
