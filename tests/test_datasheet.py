import shutil
import subprocess
from pathlib import Path

import pytest
from PIL import Image, PngImagePlugin

from durbridge import datasheet, plots
from durbridge.config import Row
from durbridge.datasheet import DatasheetError

CASE = Path(__file__).parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parent.parent
NAME = "test run of 0000003"
PLACEHOLDER = "0" * 40  # the case's margins name this commit until the copy has its own
OTHER = "1" * 40


def git(folder, *args):
    return subprocess.run(["git", "-C", str(folder), "-c", "user.name=test", "-c", "user.email=test@example.invalid",
                           "-c", "commit.gpgsign=false", *args], check=True, capture_output=True, text=True).stdout.strip()


@pytest.fixture
def case(tmp_path):
    """A writable copy of the case in a git checkout that tracks its limits file, with the
    margins document naming the checkout's HEAD. The run folder is untracked, as build/ is."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    git(folder, "init", "-q")
    git(folder, "add", "signoff/limits.toml")
    git(folder, "commit", "-q", "-m", "case")
    margins = folder / "margins.rst"
    margins.write_text(margins.read_text().replace(PLACEHOLDER, head(folder)))
    return folder


def head(folder):
    return git(folder, "rev-parse", "HEAD")


def context(case, name=NAME, images=None):
    return datasheet.context_of(case / "run", name, config=case / "signoff" / "project.toml", root=case,
                                margins=case / "margins.rst", pending=case / "pending",
                                images=images or case / "img")


def png(path, source):
    info = PngImagePlugin.PngInfo()
    if source is not None:
        info.add_text("Source", source)
    Image.new("RGB", (4, 4)).save(path, pnginfo=info)


def images(case, source=NAME):
    folder = case / "img"
    folder.mkdir(exist_ok=True)
    for name in ("eye_ss_hot", "eye_ss_cold", "eye_tt", "eye_map_ss_cold", "bathtub", "training_tt"):
        png(folder / f"{name}.png", source)
    png(folder / "channel_loss.png", None)
    return folder


# TABLES

def test_specification_table_matches_the_known_table(case):
    found = context(case)
    assert "\n".join(datasheet.specification_block(found)) + "\n" == (CASE / "specification.rst").read_text()


def test_sources_of_each_kind(case):
    found = context(case)
    rows, figures = found["rows"], found["figures"]
    assert datasheet.source_label(rows["eye_height"], figures) == "schematic"
    assert datasheet.source_label(rows["timing_margin"], figures) == "model estimate"
    assert datasheet.source_label(rows["logic_failures"], figures) == "RTL simulation"
    assert datasheet.source_label(rows["eye_height_wire2x"], figures) == "schematic, wfac = 2.0"
    assert datasheet.source_label(rows["eye_height"], figures, found["lanes"]) == "schematic, 127 bits"
    assert datasheet.source_label(rows["timing_margin"], figures, found["lanes"]) == "model estimate"


def test_lane_rows_count_the_bits_of_every_lane(case):
    log = case / "run" / "spec" / "lane" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("prbs_bits = 127", "prbs_bits = 254"))
    found = context(case)
    assert datasheet.source_label(found["rows"]["energy"], found["figures"], found["lanes"]) == \
        "schematic, 127 to 254 bits"
    assert "127 PRBS7 bits at tt, 127 PRBS7 bits at ss_hot, 254 PRBS7 bits at ss_cold" in \
        " ".join(datasheet.run_block(found))


def test_project_rows_come_from_the_configuration(case):
    with (case / "signoff" / "project.toml").open("a") as handle:
        handle.write('\n[[spec]]\nname = "new_row"\nfigure = "swing.swing_mvppd"\nmin = 300\nunit = "mVppd"\n'
                     'corners = ["ss_cold"]\nabout = "a row added later"\n')
    with (case / "run" / "spec" / "values.csv").open("a") as handle:
        handle.write("new_row,ss_cold,288.5,mVppd,schematic\n")
    found = context(case)
    table = "\n".join(datasheet.project_block(found))
    assert "a row added later (``new_row``)" in table
    assert "288.5 (missed)" in table
    assert "* ``new_row`` (project row) at ss_cold: 288.5 mVppd against ≥ 300 mVppd." in datasheet.unmet_block(found)


def test_a_row_of_the_configuration_that_the_run_lacks_is_not_run(case):
    found = context(case)
    cells = datasheet.project_block(found)
    start = cells.index("   * - pad common-mode drift (``lane_cm_drift``)")
    assert cells[start + 2:start + 5] == ["     - 0.77", "     - 1.21", "     - not run"]
    assert "* ``lane_cm_drift`` at ss_cold: no figure in this run." in datasheet.unmet_block(found)


def test_figures_at_corners_that_a_row_does_not_name_are_printed_unjudged(case):
    found = context(case)
    lookup = datasheet.printed_at(found)
    rows = found["rows"]
    assert lookup(rows["eye_height"], "tt") == pytest.approx(96.7987)
    assert datasheet.cell(rows["eye_height"], found["figures"], "tt", lookup) == "(96.8)"
    assert datasheet.cell(rows["eye_height"], found["figures"], "tt") == ""
    # the doubled-load row reads the bench's doubled-load folder, which exists at ss_hot alone
    assert lookup(rows["eye_height_wire2x"], "ss_hot") == pytest.approx(76.8785)
    assert lookup(rows["eye_height_wire2x"], "ss_cold") is None
    assert lookup(rows["logic_failures"], "ss_hot") is None


def test_an_unjudged_figure_outside_the_limit_says_so(case):
    log = case / "run" / "spec" / "lane" / "tt" / "command.log"
    log.write_text(log.read_text().replace("eye_height_mv = 96.7987", "eye_height_mv = 42.5"))
    found = context(case)
    cell = datasheet.cell(found["rows"]["eye_height"], found["figures"], "tt", datasheet.printed_at(found))
    assert cell == "(42.5, outside the limit)"
    assert "outside the limit" not in "\n".join(datasheet.unmet_block(found))


def test_a_garbled_log_at_an_unnamed_corner_fails(case):
    with (case / "signoff" / "project.toml").open("a") as handle:
        handle.write('\n[[spec]]\nname = "swing"\nfigure = "swing.swing_mvppd"\nmin = 300\nunit = "mVppd"\n'
                     'corners = ["ss_cold"]\n')
    with (case / "run" / "spec" / "values.csv").open("a") as handle:
        handle.write("swing,ss_cold,370.5,mVppd,schematic\n")
    folder = case / "run" / "spec" / "swing" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("swing_mvppd = 455.1\nswing was large\n")
    found = context(case)
    with pytest.raises(DatasheetError, match="is not a 'name = value' line"):
        datasheet.project_block(found)


@pytest.mark.parametrize("order", [("80", "60"), ("60", "80")])
def test_worst_corner_in_either_order(order):
    row = Row("eye", "lane.x", "mV", ("ss_hot", "ss_cold"), minimum=50)
    figures = {("eye", "ss_hot"): datasheet.Figure(float(order[0]), "mV", "schematic"),
               ("eye", "ss_cold"): datasheet.Figure(float(order[1]), "mV", "schematic")}
    (value, corner, margin), missing = datasheet.worst(row, figures, [row])
    assert value == 60 and margin == pytest.approx(10) and missing == []
    assert corner == ("ss_cold" if order[1] == "60" else "ss_hot")


# MARGINS AND WHAT IS NOT MET

def test_doubled_loads_from_the_run_and_from_the_margins_document(case):
    table = datasheet.margins_block(context(case))
    eye = table.index("   * - ``eye_height``")
    assert table[eye + 3] == "     - 76.88 at ss_hot, margin +26.9; 75.5 at ss_cold, margin +25.5 from Margins"
    assert table[eye + 4] == ("     - this run; Margins (estimated-load-run-of-0000001; "
                              "doubled-load-run-of-0000002)")
    drift = table.index("   * - ``lane_cm_drift``")
    assert table[drift + 3] == "     - 2.5 at ss_cold, margin -0.5 (missed) (not run at tt)"
    assert not any("logic_failures" in line for line in table), "a row without wire loads has no margin here"


def test_unmet_names_stretch_misses_quoted_misses_and_pending(case):
    text = "\n".join(datasheet.unmet_block(context(case)))
    assert "* ``timing_margin`` (stretch row) at ss_cold: 0.15 UI against ≥ 0.2 UI." in text
    assert "* ``lane_cm_drift`` with doubled wire loads at ss_cold: 2.5 mV against ≤ 2 mV" in text
    assert "``fault_post_sign``" in text and "a post tap of the wrong sign" in text
    assert "No run with doubled wire loads gives a figure for ``timing_margin``." in text
    assert "``eye_height``" not in text.split("These items")[0]


# INPUTS THAT MUST FAIL

def test_missing_values_fail(case):
    (case / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="no figures"):
        context(case)


@pytest.mark.parametrize("line, message", [
    ("energy,ss_hot,0.4,pJ/bit,schematic", "does not ask for"),
    ("swing,tt,400,mVppd,schematic", "does not ask for"),
    ("eye_height,ss_hot,85,mV,schematic", "given twice"),
    ("lane_cm_drift,ss_cold,abc,mV,schematic", "unparsed value"),
    ("lane_cm_drift,ss_cold,nan,mV,schematic", "unparsed line"),
    ("lane_cm_drift,ss_cold,1.1,V,schematic", "configuration says"),
])
def test_garbled_values_fail(case, line, message):
    with (case / "run" / "spec" / "values.csv").open("a") as handle:
        handle.write(line + "\n")
    with pytest.raises(DatasheetError, match=message):
        context(case)


def test_values_without_their_columns_fail(case):
    (case / "run" / "spec" / "values.csv").write_text("row,value\neye_height,85\n")
    with pytest.raises(DatasheetError, match="not a table"):
        context(case)


def test_missing_report_fails(case):
    (case / "run" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json"):
        context(case)


def test_garbled_log_fails(case):
    with (case / "run" / "spec" / "lane" / "tt" / "command.log").open("a") as handle:
        handle.write("energy went up\n")
    with pytest.raises(DatasheetError, match="not a 'name = value' line"):
        context(case)


def test_progress_lines_in_a_log_are_passed_over(case):
    log = case / "run" / "spec" / "lane" / "tt" / "command.log"
    text = log.read_text()
    plain = log.with_name("plain.log")
    plain.write_text(text)
    log.write_text("[13:45:04] pulse runs for the model\n" + text + "[13:59:10] lane transient: finished\n")
    assert datasheet.read_log(log) == datasheet.read_log(plain)
    assert datasheet.read_log(log)


def test_missing_printed_figure_fails(case):
    log = case / "run" / "spec" / "model" / "ss_hot" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "receiver_noise" not in line))
    with pytest.raises(DatasheetError, match="receiver_noise_mv_rms"):
        datasheet.run_block(context(case))


def test_unknown_source_fails(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("eye_height,ss_hot,85.2709,mV,schematic",
                                                 "eye_height,ss_hot,85.2709,mV,nokit"))
    found = context(case)
    with pytest.raises(DatasheetError, match="no source"):
        datasheet.specification_block(found)


def test_pending_entry_without_reason_fails(case):
    (case / "pending").write_text("fault_post_sign\n")
    with pytest.raises(DatasheetError, match="has no text"):
        context(case)


def test_garbled_margins_document_fails(case):
    margins = case / "margins.rst"
    margins.write_text(margins.read_text().replace("     - 75.5 at ss_cold, margin +25.5\n", ""))
    with pytest.raises(DatasheetError, match="five cells"):
        context(case)


# DOCUMENT

def with_ui_mismatch_row(found, maximum=2.0):
    row = Row("ui_mismatch", "lane.ui_mismatch_ps", "ps", ("tt", "ss_hot", "ss_cold"), maximum=maximum)
    return found | {"rows": {**found["rows"], "ui_mismatch": row}}


def test_template_blocks_must_all_appear_once(case):
    found = with_ui_mismatch_row(context(case, images=images(case)))
    template = "\n".join(f".. datasheet:: {name}" for name in datasheet.BLOCKS)
    assert datasheet.render(template, found).startswith(".. Generated by durbridge/datasheet.py")
    with pytest.raises(DatasheetError, match="lacks blocks"):
        datasheet.render(template.replace(".. datasheet:: power", ""), found)
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.render(template + "\n.. datasheet:: power", found)
    with pytest.raises(DatasheetError, match="unknown block"):
        datasheet.render(template + "\n.. datasheet:: energy", found)


def test_plots_from_another_run_are_refused(case):
    found = context(case, images=images(case, source="test run of 0000002"))
    with pytest.raises(DatasheetError, match="drawn from"):
        datasheet.figures_block(found)
    (case / "img" / "bathtub.png").unlink()
    with pytest.raises(DatasheetError, match="missing plot"):
        datasheet.figures_block(context(case, images=images(case)) | {"images": case / "nothing"})


# NEW BLOCKS

def test_power_of_each_block_its_sum_and_the_remainder(case):
    table = datasheet.power_block(context(case))
    serializer = table.index("   * - serializer")
    assert table[serializer + 1:serializer + 4] == ["     - 0.0800", "     - 1.280", "     - 24.0"]
    total = table.index("   * - sum of the six blocks")
    assert table[total + 1:total + 4] == ["     - 0.3296", "     - 5.274", "     - 98.8"]
    rest = table.index("   * - unassigned, drawn at the slice's own ``vdd`` pin")
    assert table[rest + 1:rest + 4] == ["     - 0.0040", "     - 0.064", "     - 1.2"]
    assert table[-6:-3] == ["     - 0.3336", "     - 5.338", "     - 100.0"]
    assert "logic and the bench's clock and reference sources" in " ".join(table)


def test_power_without_the_energy_by_block_fails(case):
    log = case / "run" / "spec" / "lane" / "tt" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith("energy_") or line.startswith("energy_pj")))
    with pytest.raises(DatasheetError, match="prints no energy by block .*energy_clock_receivers_pj_per_bit"):
        datasheet.power_block(context(case))


def test_power_needs_the_remainder(case):
    log = case / "run" / "spec" / "lane" / "tt" / "command.log"
    log.write_text(log.read_text().replace("energy_unassigned_pj_per_bit = 0.004\n", ""))
    with pytest.raises(DatasheetError, match="energy_unassigned_pj_per_bit"):
        datasheet.power_block(context(case))


def test_common_mode_of_every_lane_run(case):
    table = datasheet.common_mode_block(context(case))
    assert [line for line in table if line.startswith("   * - ")] == [
        "   * - Lane", "   * - tt", "   * - ss_hot", "   * - ss_cold", "   * - ss_hot (wfac = 2.0)"]
    hot = table.index("   * - ss_hot")
    assert table[hot + 1:hot + 5] == ["     - 331.2", "     - 30.1", "     - 29.5", "     - 5.81"]
    doubled = table.index("   * - ss_hot (wfac = 2.0)")
    assert table[doubled + 1:doubled + 5] == ["     - 330.7", "     - 31.4", "     - 30.8", "     - 6.02"]


def test_common_mode_figure_missing_fails(case):
    log = case / "run" / "spec" / "lane" / "ss_hot_wfac_2.0" / "command.log"
    log.write_text(log.read_text().replace("cm_ac_rms_mv = 6.02\n", ""))
    with pytest.raises(DatasheetError, match="ss_hot_wfac_2.0 prints no cm_ac_rms_mv"):
        datasheet.common_mode_block(context(case))


def test_codes_of_every_lane_and_model(case):
    table = datasheet.codes_block(context(case))
    cold = table.index("   * - ss_cold")
    assert table[cold + 1:cold + 5] == ["     - 2", "     - 18", "     - 3", "     - 107"]
    doubled = table.index("   * - ss_hot (wfac = 2.0)")
    assert table[doubled + 1:doubled + 5] == ["     - 3", "     - 19", "     - 3", "     - 93"]
    model = table.index("   * - Model")
    cold = table.index("   * - ss_cold", model)
    assert table[cold + 1:cold + 5] == ["     - 2", "     - 18", "     - 3", "     - 24.0"]


def test_codes_missing_fails(case):
    log = case / "run" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("tail_code = 3\n", ""))
    with pytest.raises(DatasheetError, match="model run tt prints no tail_code"):
        datasheet.codes_block(context(case))


def recalibration(found):
    return " ".join(line.strip() for line in datasheet.recalibration_block(found))


def test_recalibration_gives_the_cold_and_hot_codes_and_what_they_leave(case):
    found = with_ui_mismatch_row(context(case))
    lines = datasheet.recalibration_block(found)
    assert all(line.startswith("   ") for line in lines), "the note continues step 3 of the list"
    text = recalibration(found)
    assert "codes are 107 at ss_cold and 92 at ss_hot, 15 apart" in text
    assert "by 0.364 ps, so the code found at ss_cold would leave about 5.5 ps there" in text
    assert "more than the 2 ps that the UI mismatch row allows" in text
    assert "Start calibration again after the die temperature has moved" in text


def test_recalibration_counts_the_codes_apart_in_either_order(case):
    for log, code in (("ss_cold", "92"), ("ss_hot", "107")):
        path = case / "run" / "spec" / "lane" / log / "command.log"
        path.write_text(path.read_text().replace("\ndcc_code = 107\n" if log == "ss_cold" else "\ndcc_code = 92\n",
                                                 f"\ndcc_code = {code}\n"))
    text = recalibration(with_ui_mismatch_row(context(case)))
    assert "codes are 92 at ss_cold and 107 at ss_hot, 15 apart" in text and "about 5.5 ps" in text


def test_recalibration_within_the_row_says_so(case):
    text = recalibration(with_ui_mismatch_row(context(case), maximum=6.0))
    assert "within the 6 ps of the UI mismatch row in this run" in text and "more than" not in text


def test_recalibration_without_its_figures_fails(case):
    with pytest.raises(DatasheetError, match="no ui_mismatch row"):
        datasheet.recalibration_block(context(case))
    path = case / "run" / "spec" / "lane" / "ss_hot" / "command.log"
    path.write_text(path.read_text().replace("pad_mismatch_slope_ps_per_code = 0.364\n", ""))
    with pytest.raises(DatasheetError, match="lane run at ss_hot prints no pad_mismatch_slope_ps_per_code"):
        datasheet.recalibration_block(with_ui_mismatch_row(context(case)))


def test_recalibration_refuses_two_lanes_at_one_corner(case):
    found = with_ui_mismatch_row(context(case))
    lanes = {**found["lanes"], "ss_cold_wfac_1.0": found["lanes"]["ss_cold"]}
    with pytest.raises(DatasheetError, match="2 lane runs at ss_cold"):
        datasheet.recalibration_block(found | {"lanes": lanes})


def test_emphasis_at_each_corner_with_its_own_loads(case):
    table = datasheet.emphasis_block(context(case))
    headers = [index for index, line in enumerate(table) if line == "   * - Code"]
    assert len(headers) == 2
    assert table[headers[0] + 1:headers[0] + 4] == ["     - Ideal", "     - tt", "     - ss_hot"]
    assert not any("wfac" in line for line in table), "the doubled-load run is left out"
    q7 = table.index("   * - Q = 7")
    assert table[q7 + 1:q7 + 4] == ["     - 3.86", "     - 3.86", "     - 3.79"]
    p19 = table.index("   * - P = 19")
    assert table[p19 + 1:p19 + 4] == ["     - 11.87", "     - 13.00", "     - 12.74"]
    step = table.index("   * - largest step", p19)
    assert table[step + 1:step + 4] == ["     - 0.82", "     - 0.95", "     - 0.93"]
    assert sum(line.startswith("   * - P = ") for line in table) == 20
    assert sum(line.startswith("   * - Q = ") for line in table) == 8


@pytest.mark.parametrize("line", ["de_p13_db = ", "preshoot_q0_db = ", "de_step_max_db = "])
def test_emphasis_figure_missing_fails(case, line):
    log = case / "run" / "spec" / "deemph" / "ss_hot" / "command.log"
    log.write_text("".join(each + "\n" for each in log.read_text().splitlines() if not each.startswith(line)))
    with pytest.raises(DatasheetError, match=f"deemph run ss_hot prints no {line.split()[0]}"):
        datasheet.emphasis_block(context(case))


def test_printed_figures_of_the_three_tap_benches(case):
    table = datasheet.printed_block(context(case))
    start = table.index("   * - UI mismatch of the slice into the receiver's load alone (ps)")
    assert table[start + 1:start + 5] == ["     - 0.15", "     - 0.42", "     - 0.61", "     - 0.47"]
    assert "   * - eye at 1e-12 from the PRBS31 long run, dual-Dirac tails (mV)" in table


# COMMIT OF THE RUN

def test_run_section_names_the_commit(case):
    found = context(case)
    assert found["commit"] == head(case)
    assert f"``{head(case)}``" in " ".join(datasheet.run_block(found))


def test_a_modified_checkout_is_refused(case):
    with (case / "signoff" / "limits.toml").open("a") as handle:
        handle.write("# changed\n")
    with pytest.raises(DatasheetError, match=r"modified tracked files \(signoff/limits.toml\)"):
        context(case)


def test_margins_of_another_commit_are_refused(case):
    margins = case / "margins.rst"
    margins.write_text(margins.read_text().replace(head(case), OTHER))
    with pytest.raises(DatasheetError, match=f"quotes runs of 111111111111, and the run is of {head(case)[:12]}"):
        context(case)


@pytest.mark.parametrize("first", [True, False])
def test_margins_of_two_commits_are_refused_in_either_order(case, first):
    margins = case / "margins.rst"
    lines = margins.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("* ")) + (0 if first else 1)
    lines[index] = lines[index].replace(head(case), OTHER)
    margins.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="quotes runs of 2 commits"):
        context(case)


def test_margins_without_commits_are_refused(case):
    margins = case / "margins.rst"
    margins.write_text(margins.read_text().replace(f" (commit ``{head(case)}``)", ""))
    with pytest.raises(DatasheetError, match="names no commit"):
        context(case)


def test_readme_block_is_rewritten_and_markers_are_required(case, tmp_path):
    found = context(case)
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{datasheet.README_BEGIN}\nold table\n{datasheet.README_END}\n\nafter\n")
    datasheet.rewrite_readme(readme, found)
    text = readme.read_text()
    assert "old table" not in text and text.endswith("\n\nafter\n") and NAME in text
    assert "| model timing margin at 1e-12 (`timing_margin`, stretch) | ≥ 0.2 UI | 0.3091 | 0.3244 | 0.15 (missed) |" in text
    assert "lane_cm_drift" not in text, "the README holds the specification's rows only"
    readme.write_text("# title\n")
    with pytest.raises(DatasheetError, match="generated results block"):
        datasheet.rewrite_readme(readme, found)


# HAND-WRITTEN PARTS AGAINST THE NETLIST AND RTL

def test_template_matches_the_slice_the_logic_and_the_registers():
    datasheet.check_template(datasheet.TEMPLATE.read_text())


@pytest.mark.parametrize("old, new, message", [
    ("   * - ``iref``\n", "   * - ``iref_n``\n", "txslice port table"),
    ("``d0`` to ``d7``", "``d0`` to ``d6``", "txslice port table"),
    ("   * - ``decision``\n     - in", "   * - ``decisions``\n     - in", "txlogic port table"),
    ("   * - 0x14\n", "   * - 0x18\n", "register table"),
    ("   * - 0x18\n     - FFE", "   * - 0x1C\n     - FFE", "register table"),
    ("   * - ``pslverr``\n", "   * - ``pslverr_n``\n", "txlogic port table"),
])
def test_template_with_a_wrong_port_or_address_fails(old, new, message):
    text = datasheet.TEMPLATE.read_text()
    assert old in text
    with pytest.raises(DatasheetError, match=message):
        datasheet.check_template(text.replace(old, new, 1))


# PLOTS

def test_training_plot_keeps_its_run(case, tmp_path):
    out = tmp_path / "training.png"
    plots.training(case / "run" / "spec" / "logic" / "tt", "tt", out, NAME)
    assert datasheet.png_source(out) == NAME


def test_training_plot_needs_every_search(case, tmp_path):
    trace = case / "run" / "spec" / "logic" / "tt" / "trace_tt.csv"
    trace.write_text("\n".join(line for line in trace.read_text().splitlines() if ",0101,1," not in line) + "\n")
    with pytest.raises(plots.PlotError, match="no 0101 search with swap 1"):
        plots.training(trace.parent, "tt", tmp_path / "training.png", NAME)


def test_post_scan_with_a_gap_fails(case, tmp_path):
    log = case / "run" / "spec" / "model" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("eye_1e12_mv_p1 = 4.25\n", ""))
    with pytest.raises(plots.PlotError, match="gaps"):
        plots.post_scan([case / "run" / "spec" / "model" / "ss_hot"], tmp_path / "scan.png", NAME)


def test_eye_without_its_data_fails(case, tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.eye(case / "run" / "spec" / "lane" / "tt", tmp_path / "eye.png", "eye", NAME)
