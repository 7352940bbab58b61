import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import settle  # noqa: E402
from durbridge.prbs import prbs7  # noqa: E402

VDD = 0.7
UI = settle.UI


def waveforms(cm, diff, post_at=None, stop=56e-9, step=2e-12):
    t = np.arange(0.0, stop, step)
    vdd = np.clip(t / 0.3e-9, 0, 1) * VDD
    post = np.zeros_like(t) if post_at is None else np.where(t > post_at, VDD, 0.0)
    c, d = cm(t), diff(t)
    return {"time": t, "v(vdd)": vdd, "v(txp)": c + d / 2, "v(txn)": c - d / 2,
            "v(en)": vdd, f"v({settle.STEP_PIN})": post, "v(dmain)": np.zeros_like(t)}


def write(path, data):
    names = list(data)
    rows = np.column_stack([data[n] for n in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in r) for r in rows) + "\n")


def exponential(t, start, final, step, tau):
    return final - step * np.exp(-np.clip(t - start, 0, None) / tau) * (t >= start) - step * (t < start)


# KNOWN ANSWERS

def test_ramp_settle_times_match_the_exponentials():
    data = waveforms(lambda t: exponential(t, 0.15e-9, 0.35, 0.1, 1e-9),
                     lambda t: exponential(t, 0.15e-9, 0.2, 0.2, 0.8e-9))
    out = settle.figures(data, VDD)
    assert out["ramp_cm_settle_ns"] == pytest.approx(np.log(0.1 / 2e-3), abs=0.15)
    assert out["ramp_swing_settle_ns"] == pytest.approx(0.8 * np.log(100), abs=0.1)
    assert out["ramp_swing_mvppd"] == pytest.approx(400, abs=1)
    assert abs(out["ramp_cm_error_at_30ns_mv"]) < 0.1


def test_a_step_down_settles_like_a_step_up():
    up = waveforms(lambda t: 0.35 + exponential(t, 40e-9, 0.0, 0.02, 0.5e-9) * (t > 40e-9),
                   lambda t: 0.2 + 0 * t, post_at=40e-9)
    down = waveforms(lambda t: 0.35 - exponential(t, 40e-9, 0.0, 0.02, 0.5e-9) * (t > 40e-9),
                     lambda t: -0.2 + 0 * t, post_at=40e-9)
    reference = waveforms(lambda t: 0.35 + 0 * t, lambda t: 0.2 + 0 * t, post_at=-1.0)
    first, second = settle.figures(up, VDD, reference), settle.figures(down, VDD, reference)
    expected = 0.5 * np.log(20 / 2)
    assert first["post_cm_settle_ns"] == pytest.approx(expected, abs=0.15)
    assert second["post_cm_settle_ns"] == pytest.approx(first["post_cm_settle_ns"], abs=0.02)


@pytest.mark.parametrize("slope", [0.2e-3 / 1e-9, -0.1e-3 / 1e-9])
def test_drift_reads_a_slow_ramp_after_the_budget(slope):
    data = waveforms(lambda t: 0.35 + slope * t, lambda t: 0.2 + 0 * t)
    out = settle.figures(data, VDD)
    assert out["ramp_cm_drift_mv"] == pytest.approx(abs(slope) * 127 * UI * 1e3, rel=0.01)


def test_wander_about_the_line_is_not_drift():
    # 3 mV of wander, even about the middle of the window, leaves the fitted line flat
    middle = 0.15e-9 + settle.RAMP_WAIT + settle.DRIFT / 2
    data = waveforms(lambda t: 0.35 + 1.5e-3 * np.cos(4 * np.pi * (t - middle) / settle.DRIFT),
                     lambda t: 0.2 + 0 * t)
    assert settle.figures(data, VDD)["ramp_cm_drift_mv"] < 0.02


# WORST OF TWO BIT KINDS

def pattern():
    """PRBS7 at the pad: time, sign of each UI, and whether the UI starts with a transition."""
    t = np.arange(0.0, 20e-9, 1e-12)
    bits = np.tile(prbs7(127), 3)
    index = (t / UI).astype(int)
    sign = np.where(bits[index] > 0, 1.0, -1.0)
    transition = bits[index] != np.roll(bits, 1)[index]
    return t, sign, transition


@pytest.mark.parametrize("slow", ["transition", "repeat"])
def test_swing_settle_takes_the_slower_bit_kind(slow):
    t, sign, transition = pattern()
    tau = {True: 1e-9, False: 0.25e-9} if slow == "transition" else {True: 0.25e-9, False: 1e-9}
    level = np.where(transition, 0.3 * (1 - 0.5 * np.exp(-t / tau[True])),
                     0.2 * (1 - 0.5 * np.exp(-t / tau[False])))
    settle_time, settled = settle.swing(t, sign * level, UI / 2, 0.0, t[-1])
    assert settle_time == pytest.approx(1e-9 * np.log(50), abs=4 * UI)
    assert settled == pytest.approx(0.6, abs=1e-3)


def test_pattern_levels_alone_do_not_read_as_settling():
    t, sign, transition = pattern()
    settle_time, settled = settle.swing(t, sign * np.where(transition, 0.3, 0.2), UI / 2, 0.0, t[-1])
    assert settle_time == 0.0
    assert settled == pytest.approx(0.6)


# POST STEP AGAINST ITS REFERENCE

DATA_AT, POST_AT, RUN_STOP = 40e-9, 60e-9, 80e-9


def prbs_run(cm, post_at, shift=0, stop=RUN_STOP):
    """PRBS7 from DATA_AT on dmain and the pads; cm(t, transition) gives the common mode."""
    t = np.arange(0.0, stop, 2e-12)
    bits = np.array([int(b) for b in prbs7(800)])
    index = np.clip(np.floor((t - DATA_AT) / UI).astype(int) - shift, 0, None)
    running = t >= DATA_AT + shift * UI
    bit = np.where(running, bits[index], 0)
    transition = running & (bits[index] != bits[np.clip(index - 1, 0, None)])
    vdd = np.clip(t / 0.3e-9, 0, 1) * VDD
    diff = np.where(running, np.where(bit > 0, 0.2, -0.2), 0.2)
    c = cm(t, transition)
    return {"time": t, "v(vdd)": vdd, "v(txp)": c + diff / 2, "v(txn)": c - diff / 2, "v(en)": vdd,
            f"v({settle.STEP_PIN})": np.where(t > post_at, VDD, 0.0), "v(dmain)": bit * VDD}


def wander(t, transition, since=DATA_AT):
    """10 mV in every UI that starts with a transition, about PRBS7's density of 64/127."""
    return 10e-3 * (transition - 64 / 127) * (t >= since)


def tail(t, step, tau):
    return step * np.exp(-np.clip(t - POST_AT, 0, None) / tau) * (t > POST_AT)


def block_gain(tau):
    """A 16 UI mean of an exponential, against its value at the block's centre."""
    block = settle.BLOCK
    return tau / block * (np.exp(block / 2 / tau) - np.exp(-block / 2 / tau))


def test_the_pattern_wander_cancels_against_the_reference():
    run = prbs_run(lambda t, x: 0.35 + wander(t, x, POST_AT) + tail(t, 0.02, 0.5e-9), POST_AT)
    reference = prbs_run(lambda t, x: 0.35 + wander(t, x), -1.0)
    flat = prbs_run(lambda t, x: 0.35 + 0 * t, -1.0)
    out = settle.figures(run, VDD, reference)
    assert out["post_cm_settle_ns"] == pytest.approx(0.5 * np.log(10 * block_gain(0.5e-9)), abs=0.1)
    assert abs(out["post_cm_error_at_8ns_mv"]) < 0.01
    assert out["post_pattern_cm_wander_mv"] > 2
    # the same run read against a reference without the wander keeps it and reads late
    assert settle.figures(run, VDD, flat)["post_cm_settle_ns"] > 12


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_a_slow_tail_under_the_pattern_reads_slow(step):
    run = prbs_run(lambda t, x: 0.35 + wander(t, x, POST_AT) + tail(t, step, 4e-9), POST_AT)
    reference = prbs_run(lambda t, x: 0.35 + wander(t, x), -1.0)
    out = settle.figures(run, VDD, reference)
    assert out["post_cm_settle_ns"] == pytest.approx(4 * np.log(10 * block_gain(4e-9)), abs=0.1)
    assert out["post_cm_error_at_8ns_mv"] == pytest.approx(step * 1e3 * np.exp(-2) * block_gain(4e-9), rel=0.01)


def test_the_wander_figure_reads_a_known_wander():
    # 1.5 mV at the PRBS7 period, whose 16 UI mean keeps sinc(16/127) of it
    def periodic(t, x):
        return 0.35 + 1.5e-3 * np.sin(2 * np.pi * (t - DATA_AT) / settle.DRIFT)
    out = settle.figures(prbs_run(periodic, POST_AT), VDD, prbs_run(periodic, -1.0))
    assert out["post_pattern_cm_wander_mv"] == pytest.approx(1.5 * np.sinc(16 / 127), rel=0.01)
    assert out["post_cm_settle_ns"] == 0.0


def test_a_post_step_without_its_reference_fails():
    run = prbs_run(lambda t, x: 0.35 + 0 * t, POST_AT)
    with pytest.raises(settle.SettleError):
        settle.figures(run, VDD)


@pytest.mark.parametrize("fault", ["post code low", "bits a UI late", "short"])
def test_a_wrong_reference_fails(fault):
    run = prbs_run(lambda t, x: 0.35 + 0 * t, POST_AT)
    reference = prbs_run(lambda t, x: 0.35 + 0 * t, POST_AT if fault == "post code low" else -1.0,
                         shift=1 if fault == "bits a UI late" else 0,
                         stop=POST_AT + 10e-9 if fault == "short" else RUN_STOP)
    with pytest.raises(settle.SettleError):
        settle.figures(run, VDD, reference)


# CODE PINS

def test_each_code_pin_follows_its_own_event():
    reset = {pin: 0 for pin in settle.decks.CODE_PINS} | {"en": 1, "tail2": 1}
    disabled = reset | {"en": 0}
    # the FFE write of Q = 3, P = 18 at tail code 3
    post = reset | {"pre0": 1, "pre1": 1, "post1": 1, "post2": 1, "post3": 1, "post4": 1,
                    "tail0": 1, "tail1": 1, "tail2": 0}
    lines = {line.split()[0]: line for line in settle.code_lines(reset, disabled, post)}
    assert lines["bpre0"].endswith("(0 + (1)*v(post_step))*v(vdd)")
    assert lines["bpre2"].endswith("= 0*v(vdd)")
    assert lines["bpost4"].endswith("(0 + (1)*v(post_step))*v(vdd)")
    assert lines["bpost0"].endswith("= 0*v(vdd)")
    assert lines["ben"].endswith("(1 + (-1)*v(enable_step))*v(vdd)")
    assert lines["btail2"].endswith("(1 + (-1)*v(post_step))*v(vdd)")
    assert lines["btail0"].endswith("(0 + (1)*v(post_step))*v(vdd)")
    assert lines["bcm0"].endswith("= 0*v(vdd)")
    assert lines["rcm1"] == "rcm1 cm1_source cm1 50"


def test_the_reference_deck_differs_only_in_its_post_code():
    reset = {pin: 0 for pin in settle.decks.CODE_PINS} | {"en": 1, "tail2": 1}
    levels = (reset, reset | {"en": 0}, reset | {"pre0": 1, "pre1": 1, "post1": 1, "post4": 1})
    corner = settle.decks.Corner(Path("h.spice"), Path("c.spice"), Path("."), VDD, 25.0, Path("h.spice"))
    run = settle.deck_text(corner, "", levels).splitlines()
    reference = settle.deck_text(corner, "", levels, reference=True).splitlines()
    changed = [(a, b) for a, b in zip(run, reference) if a != b]
    assert len(run) == len(reference) and len(changed) == 3
    assert changed[1][1] == "vpost post_step 0 1"
    assert changed[2][1].startswith("wrdata settle_reference.dat ")


def test_a_missing_code_pin_fails():
    reset = {pin: 0 for pin in settle.decks.CODE_PINS if pin != "cm1"}
    with pytest.raises(KeyError):
        settle.code_lines(reset, reset, reset)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(settle.SettleError):
        settle.read(tmp_path / "settle.dat")


def test_garbled_line_fails(tmp_path):
    data = waveforms(lambda t: 0.35 + 0 * t, lambda t: 0.2 + 0 * t, stop=1e-9)
    path = tmp_path / "settle.dat"
    write(path, data)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(settle.SettleError):
        settle.read(path)


def test_missing_vector_fails(tmp_path):
    data = waveforms(lambda t: 0.35 + 0 * t, lambda t: 0.2 + 0 * t, stop=1e-9)
    del data["v(en)"]
    path = tmp_path / "settle.dat"
    write(path, data)
    with pytest.raises(settle.SettleError):
        settle.read(path)


def test_short_window_fails():
    data = waveforms(lambda t: 0.35 + 0 * t, lambda t: 0.2 + 0 * t, stop=12e-9)
    with pytest.raises(settle.SettleError):
        settle.figures(data, VDD)


def test_a_common_mode_that_keeps_moving_reads_late():
    data = waveforms(lambda t: 0.35 + 0.01 * np.sin(t / 1e-9), lambda t: 0.2 + 0 * t)
    assert settle.figures(data, VDD)["ramp_cm_settle_ns"] > 12


def test_no_event_fails():
    data = waveforms(lambda t: 0.35 + 0 * t, lambda t: 0.2 + 0 * t)
    data["v(vdd)"] = np.full_like(data["time"], VDD)
    data["v(en)"] = data["v(vdd)"]
    with pytest.raises(settle.SettleError):
        settle.figures(data, VDD)
