from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durbridge import duty, lane, measure, model, padterm, progress, pulses, spice

# DCC codes of the pad term. The adjuster's switched capacitors are sized with one wire load
# each, so with doubled loads every set bit adds about 0.35 ps at ss_hot to its binary
# weight. Both codes carry four set bits, like most codes near the corners' zeros (79 to
# 107), and lie close around those zeros, because the line through 64 and 192 missed code
# 90 by 1.1 ps there.
PAD_CODES = (86, 108)
# Hand estimate, as in the logic bench's tables: 0.7 to 1.0 mV rms at the sense point times
# the detector's gain of 4.6 to 7.3. ngspice's .noise is unusable with the kit's model.
COMPARATOR_NOISE_MV = 5.0


class BringupError(RuntimeError):
    """A step of the bring-up on the model could not give its code."""


@dataclass
class Trained:
    measured: pulses.Measured
    choice: model.Choice
    pad: padterm.Result
    table: duty.Table
    found: dict

    @property
    def pre_code(self):
        return int(self.choice.pre)

    @property
    def post_code(self):
        return int(self.choice.post)

    @property
    def tail_code(self):
        return int(self.choice.tail)

    @property
    def taps(self):
        """The FFE write: pre and post units and the tail code."""
        return {"pre": self.pre_code, "post": self.post_code, "tail": self.tail_code}

    @property
    def dcc_code(self):
        return int(self.found["dcc_code"])

    def figures(self):
        best = self.choice.best
        phase = getattr(self.pad, "even_phase", None)
        return {
            "model_eye_height_1e12_mv": best.height * 1e3,
            "model_timing_margin_ui": best.width,
            "trained_pre_code": self.pre_code,
            "trained_post_code": self.post_code,
            "trained_tail_code": self.tail_code,
            "trained_dcc_code": self.dcc_code,
            "pad_mismatch_slope_ps_per_code": self.pad.lines["midpoint"].slope * 1e12,
            "pad_zero_code": self.pad.lines["midpoint"].zero,
            "pad_pulse_width_ps": self.table.pulse_width_ps * 2,
            "detector_gain_mv_per_ps": self.table.gain_mv_per_ps,
            "predicted_ui_mismatch_ps": float(self.table.pad_ps(self.dcc_code)),
            **({} if phase is None else {"pad_even_boundary_phase_ps": phase * 1e12}),
            **{f"trip_{pattern}_{side}": code for pattern, trips in self.found["trips"].items()
               for side, code in zip(("straight", "swapped"), trips)},
        }


def duty_table(corner, pad, sense, offset_mv=0.0):
    """The logic's model of the loop at this corner, from the pad term and the detector run.

    sense holds the detector's gain in mV per ps and its ripple in mV. The adjuster's step
    is the pad line's slope, since the pad term runs the adjuster itself; its reach is that
    step over the codes either side of 128. The pad term does not part the clock's own zero
    from the pad's, so the pad's stands in for it in the loop's records.
    """
    line = pad.lines["midpoint"]
    step = line.slope * 1e12
    if step <= 0:
        raise BringupError(f"the pad's mismatch falls with the DCC code ({step:.3f} ps a code)")
    codes = PAD_CODES if set(pad.codes) == set(PAD_CODES) else tuple(sorted(pad.codes))
    table = duty.Table(
        corner=corner,
        run=f"pad term and detector runs at {corner} in this bench",
        adjuster_step_ps=step,
        adjuster_range_ps=(-128 * step, 127 * step),
        clock_zero_code=float(line.zero),
        pad_codes=tuple(int(c) for c in codes),
        pad_mismatch_ps=tuple(float(line.at(c)) * 1e12 for c in codes),
        pulse_width_ps=float(pad.pulse_width.at(np.mean(codes))) * 1e12 / 2,
        gain_mv_per_ps=float(sense["gain_mv_per_ps"]),
        ripple_mv=float(sense["ripple_mv"]),
        noise_mv=COMPARATOR_NOISE_MV,
        offset_mv=float(offset_mv),
    )
    return duty.check_table(table)


def train(folder, header, cells, vdd, corner, sense_of):
    """Tap codes from the model, then the DCC code from the logic's loop on the model, with
    the FFE written first.

    sense_of(folder, header, cells, vdd, taps) runs the detector at the corner with the taps
    (the FFE write) and returns its gain, ripple and the comparator's nominal offset.
    """
    folder = Path(folder)
    # The logic's loop reads its comparator as high when the even UI is long on 1010. With
    # the pads the other way round it walks away from both trips and ends flagged, while the
    # loop's model, which assumes that sense, would still find a code.
    if not padterm.detector_reads_1010_high_in_the_even_ui():
        raise BringupError("the duty detector's positive input is the pad that is low in the even UI on 1010, "
                           "so the logic's loop would search away from its trips")
    for part in ("model", "padterm", "detector", "train"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    progress.say("pulse runs for the model")
    measured = pulses.measure(folder / "model", header, cells, vdd, tail_check=False)
    choice = measured.choice
    taps = {"pre": int(choice.pre), "post": int(choice.post), "tail": int(choice.tail)}
    progress.say(f"pre code {taps['pre']}, post code {taps['post']} and tail code {taps['tail']} from the model; "
                 "pad term and detector")
    # the pad term (its two codes side by side) and the detector run side by side
    pad, sense = spice.side_by_side(lambda job: job(), [
        lambda: padterm.run(header, cells, folder / "padterm", vdd, taps["post"], codes=PAD_CODES,
                            pre_code=taps["pre"], tail_code=taps["tail"]),
        lambda: sense_of(folder / "detector", header, cells, vdd, taps),
    ], workers=2)
    table = duty_table(corner, pad, sense, sense.get("offset_mv", 0.0))
    progress.say("the logic's duty loop on the model")
    found = duty.train(table, taps["post"], folder / "train", pre_code=taps["pre"], tail_code=taps["tail"])
    return Trained(measured, choice, pad, table, found)


def compare(trained, result):
    """The model's eye for the bits that the lane compared, and the pad term's mismatch at
    the written code, against the transistor lane."""
    bits = result.sent[result.first:]
    before = result.sent[:result.first]
    eye = model.sequence_eye(trained.measured.pulses, trained.choice.codes, bits, before)
    lane_height = result.figures["eye_height_mv"]
    model_height = eye.best.height * 1e3
    figures = {"model_eye_height_mv": model_height}
    # A lane boundary of unclear parity leaves the error row without a value, so it fails
    # while the lane's own figures still print.
    try:
        lane_ps = lane_signed_mismatch(trained, result) * 1e12
    except measure.MeasureError as error:
        progress.say(f"no signed UI mismatch at the pads: {error}")
    else:
        predicted = float(trained.table.pad_ps(trained.dcc_code))
        figures["lane_signed_ui_mismatch_ps"] = lane_ps
        figures["pad_term_error_ps"] = abs(predicted - lane_ps)
    # A closed transistor eye has no agreement to give, so its row reads no value and fails,
    # while the lane's own figures still print.
    if lane_height > 0:
        figures["eye_agreement_pct"] = abs(model_height - lane_height) / lane_height * 100
    return figures


def lane_signed_mismatch(trained, result):
    """The lane's even UI less odd UI at the pads, s, with each boundary's parity taken
    from its phase against the bench clock as the pad term found it."""
    if result.pad is None:
        raise measure.MeasureError("the lane kept no pad waveform")
    even_phase = getattr(trained.pad, "even_phase", None)
    if even_phase is None:
        raise measure.MeasureError("the pad term gave no even-UI boundary phase")
    t, tx, clock_rises, start, stop = result.pad
    return measure.signed_ui_mismatch(t, tx, lane.UI, start, stop, clock_rises, even_phase)
