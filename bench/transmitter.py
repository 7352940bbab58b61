#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from durbridge import (bringup, codes, duty, interface, lane, longrun, measure, model, padterm, progress, pulses,
                       refload, spice)
import duty_detect
from durbridge.prbs import prbs7

FAILURES = (spice.SimulationError, codes.CodeError, model.ModelError, measure.MeasureError,
            padterm.PadTermError, duty.DutyError, bringup.BringupError, interface.BudgetError,
            refload.RefLoadError)


# MODEL

def run_model(folder, header, cells, vdd, budget=model.Budget()):
    """Pulse bench at the corner, and the model's choice on its pulses."""
    measured = pulses.measure(folder, header, cells, vdd, budget)
    return measured, measured.choice


# A closed eye leaves the bathtub no tails to fit, so the long run, which no row reads, is
# left out there and the model's own figures still print for their rows.

def long_run_figures(pulses, choice, budget=model.Budget(), bits=longrun.BITS):
    height = choice.best.height
    if not height > 0:
        print(f"transmitter: no long run, the eye at 1e-12 is closed at pre code {choice.pre} and post code "
              f"{choice.post} ({height * 1e3:.1f} mV)", file=sys.stderr)
        return {}
    return longrun.run(pulses, choice.codes, budget, bits).figures()


def choice_figures(choice):
    best = choice.best
    return {
        "eye_height_1e12_mv": best.height * 1e3,
        "timing_margin_ui": best.width,
        "pre_code": choice.pre,
        "post_code": choice.post,
        "tail_code": choice.tail,
        "post_range_end_mv": choice.post_range_end_mv,
        "pre_range_end_mv": choice.pre_range_end_mv,
    }


def model_figures(measured, choice, budget=model.Budget()):
    best = choice.best
    ones = measured.pulses.ones
    prbs = model.sequence_eye(measured.pulses, choice.codes, prbs7(127))
    stream_eye, stream_model_eye = measured.stream_eyes()
    pre_peak, post_peak = measured.unit_peaks
    stream = measured.pulses.codes
    figures = {
        **choice_figures(choice),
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
        "superposed_pre_code": measured.superposed.pre,
        "superposed_post_code": measured.superposed.post,
        "stream_pre_code": stream.pre,
        "stream_post_code": stream.post,
        "stream_tail_code": stream.tail,
        "stream_rounds": measured.rounds,
        "main_peak_mv": measured.pulses.main.max() * 1e3,
        "pre_unit_peak_mv": pre_peak * 1e3,
        "post_unit_peak_mv": post_peak * 1e3,
        **{f"one_{before}1{after}_peak_mv": ones[before, after].max() * 1e3
           for before, after in ((0, 0), (1, 0), (1, 1))},
        "zero_101_peak_mv": measured.pulses.between[np.argmax(np.abs(measured.pulses.between))] * 1e3,
        "stream_eye_mv": stream_eye * 1e3,
        "stream_model_eye_mv": stream_model_eye * 1e3,
        "ck8_phase_ps": measured.ck8_phase * 1e12,
        "ck8_clearance_ps": measured.clearance * 1e12,
        "zero_level_mv": measured.zero_level * 1e3,
        "pulse_cpu_s": measured.cpu_seconds,
    }
    if measured.tail_ratio is not None:
        peak = model.read_peak()
        expected = peak.scale(pulses.CHECK_TAIL)
        figures[f"main_peak_ratio_t{pulses.CHECK_TAIL}"] = measured.tail_ratio
        figures[f"tail_scale_error_pct_t{pulses.CHECK_TAIL}"] = (measured.tail_ratio / expected - 1) * 100
    figures.update(long_run_figures(measured.pulses, choice, budget))
    for (pre, post), row in choice.rows.items():
        if pre == choice.pre:
            figures[f"eye_1e12_mv_p{post}"] = row.height * 1e3
            figures[f"timing_margin_ui_p{post}"] = row.width
        if post == choice.post:
            figures[f"eye_1e12_mv_q{pre}"] = row.height * 1e3
    return figures


def figure_lines(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def model_mode():
    header, cells, folder, vdd = lane.environment()
    try:
        progress.say("pulse runs for the model")
        measured, choice = run_model(folder, header, cells, vdd)
        figures = model_figures(measured, choice)
        model.write_eye_map(folder / model.EYE_MAP_FILE, choice)
    except (*FAILURES, OSError) as error:
        print(f"transmitter: {error}", file=sys.stderr)
        raise SystemExit(1)
    print("\n".join(figure_lines(figures)))
    return measured, choice


# LANE
# The codes that the lane writes come from the logic: the post code that the model chose,
# and the DCC code that the logic's loop found on the model of the pad and the detector.
# At tt the host also clears the enable and sets it again before the restart, which costs
# the typical lane 15 ns more than a second lane with its own training would.

ENABLE_CYCLE_CORNERS = {"tt"}
# That typical lane is the longest run of the sign-off, so the other lanes give way to it
# for the cores (a higher nice value), which moves no figure.
SHORTER_LANE_NICE = 5

def sense(folder, header, cells, vdd, taps):
    """The detector's gain and ripple at its output, and its offset straight against swapped."""
    figures = duty_detect.characterise(folder, header, cells, vdd, taps)
    return {"gain_mv_per_ps": figures["gain_mv_per_ps"], "ripple_mv": figures["ripple_mv"],
            "offset_mv": figures["output_offset_mv"]}


def lane_mode():
    header, cells, folder, vdd = lane.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    cycle_enable = corner in ENABLE_CYCLE_CORNERS
    if not cycle_enable:
        os.nice(SHORTER_LANE_NICE)
    try:
        trained = bringup.train(folder / "training", header, cells, vdd, corner, sense)
        plan = lane.Plan(pre_code=trained.pre_code, post_code=trained.post_code, tail_code=trained.tail_code,
                         dcc_code=trained.dcc_code, cycle_enable=cycle_enable)
        lane_folder = folder / "lane"
        lane_folder.mkdir(exist_ok=True)
        progress.say(f"transistor lane and reference load at pre code {plan.pre_code}, post code "
                     f"{plan.post_code}, tail code {plan.tail_code} and DCC code {plan.dcc_code}")
        # The reference load runs beside the lane's own runs, so it adds no time.
        process = os.environ.get("SIGNOFF_PROCESS", "tt")
        result, reference = spice.side_by_side(lambda job: job(), [
            lambda: lane.run(plan, header, cells, lane_folder, vdd, process),
            lambda: refload.run(header, cells, folder / "refload", vdd, {**trained.taps, "dcc": plan.dcc_code}),
        ], workers=2)
        figures = {**result.figures, **reference.figures(), **trained.figures(), **bringup.compare(trained, result)}
    except FAILURES as error:
        print(f"transmitter: {error}", file=sys.stderr)
        raise SystemExit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


MODES = {"model": model_mode, "lane": lane_mode}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        raise SystemExit(f"usage: transmitter.py {'|'.join(MODES)}")
    MODES[sys.argv[1]]()
