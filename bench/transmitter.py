#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from durbridge import codes, measure, model, pulses, spice
from durbridge.prbs import prbs7

FAILURES = (spice.SimulationError, codes.CodeError, model.ModelError, measure.MeasureError)


def corner_files():
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise SystemExit("transmitter: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return header, cells, Path(os.environ.get("SIGNOFF_DIR", "."))


# MODEL

def run_model(folder, header, cells, budget=model.Budget()):
    """Pulse bench at the corner, then the model on its pulses."""
    measured = pulses.measure(folder, header, cells)
    choice = model.choose(measured.pulses, budget)
    return measured, choice


def model_figures(measured, choice, budget=model.Budget()):
    best = choice.best
    prbs = model.sequence_eye(measured.pulses, choice.code, prbs7(127))
    figures = {
        "eye_height_1e12_mv": best.height * 1e3,
        "timing_margin_ui": best.width,
        "post_code": choice.code,
        "worst_case_eye_mv": best.worst_case * 1e3,
        "sampling_offset_ps": best.offset * 1e12,
        "prbs7_eye_mv": prbs.best.height * 1e3,
        "prbs7_eye_width_ui": prbs.width,
        "random_jitter_ps_rms": budget.random_jitter * 1e12,
        "receiver_offset_mv": budget.offset * 1e3,
        "receiver_noise_mv_rms": budget.noise * 1e3,
        "dcc_residual_ps": budget.dcc_residual * 1e12,
        "q_at_target_ber": budget.q,
        "voltage_budget_mv": budget.voltage * 1e3,
        "jitter_each_side_ps": budget.jitter * 1e12,
        "main_peak_mv": measured.pulses.main.max() * 1e3,
        "post_unit_peak_mv": measured.post_peak * 1e3,
        f"post_unit_peak_ratio_p{pulses.MIDDLE_CODE}": measured.middle_peak_ratio,
        f"post_linearity_eye_mv_p{pulses.MIDDLE_CODE}": measured.middle_eye_error(budget) * 1e3,
        "zero_level_mv": measured.zero_level * 1e3,
        "pulse_cpu_s": measured.cpu_seconds,
    }
    for row in choice.rows:
        figures[f"eye_1e12_mv_p{row.code}"] = row.height * 1e3
        figures[f"timing_margin_ui_p{row.code}"] = row.width
    return figures


def model_mode():
    header, cells, folder = corner_files()
    try:
        measured, choice = run_model(folder, header, cells)
        figures = model_figures(measured, choice)
    except FAILURES as error:
        print(f"transmitter: {error}", file=sys.stderr)
        raise SystemExit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return measured, choice


MODES = {"model": model_mode}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        raise SystemExit(f"usage: transmitter.py {'|'.join(MODES)}")
    MODES[sys.argv[1]]()
