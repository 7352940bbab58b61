import numpy as np

from durbridge.measure import MeasureError, _checked, crossings, sample


def window(t, v, start, stop):
    t, v = _checked(t, v)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    return t[inside], v[inside]


def peak_to_peak(t, v, start, stop):
    _, v = window(t, v, start, stop)
    return float(v.max() - v.min())


def time_average(t, v, start, stop):
    """Mean over time; the simulator's steps are uneven, so samples are weighted by their span."""
    t, v = window(t, v, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


# SWING

def settled_swing(t, diff, ui, start, stop, min_bits=4):
    """High less low level at the last bit of the longest run of each sign.

    Runs are the spans between zero crossings. Each level is read 0.6 UI before the crossing
    that ends its run, before the next edge has begun.
    """
    t, diff = window(t, diff, start, stop)
    edges = crossings(t, diff, 0.0)
    if edges.size < 3:
        raise MeasureError("fewer than three crossings: no pattern at the pad")
    spans = np.diff(edges)
    middles = sample(t, diff, edges[:-1] + spans / 2)
    levels = {}
    for sign, name in ((1, "high"), (-1, "low")):
        chosen = np.nonzero(np.sign(middles) == sign)[0]
        if chosen.size == 0:
            raise MeasureError(f"no {name} run between crossings")
        longest = chosen[np.argmax(spans[chosen])]
        if spans[longest] < min_bits * ui:
            raise MeasureError(f"the longest {name} run is {spans[longest] / ui:.1f} UI, under {min_bits}")
        levels[name] = float(sample(t, diff, [edges[longest + 1] - 0.6 * ui])[0])
    return levels["high"] - levels["low"]


def transition_peaks(t, diff, ui, start, stop):
    """(time, sign) of the largest |diff| within the UI after each zero crossing."""
    t, diff = window(t, diff, start, stop)
    peaks = []
    for edge in crossings(t, diff, 0.0):
        inside = (t > edge) & (t <= edge + ui)
        if edge + ui > t[-1] or np.count_nonzero(inside) < 2:
            continue
        index = np.argmax(np.abs(diff[inside]))
        peaks.append((float(t[inside][index]), int(np.sign(diff[inside][index]))))
    if not peaks:
        raise MeasureError("no transition with a whole UI after it")
    return peaks


def conducting(currents):
    """The key of the largest |current| among a pair of switches or more: the one that conducts."""
    if len(currents) < 2:
        raise MeasureError("need the currents of two switches or more")
    values = {key: abs(float(value)) for key, value in currents.items()}
    if not all(np.isfinite(v) for v in values.values()):
        raise MeasureError(f"a switch current is not finite: {currents}")
    if max(values.values()) <= 0:
        raise MeasureError("no switch conducts")
    return max(values, key=values.get)


def lowest_seed(swings, seeds):
    """The seed with the lowest swing and that swing, from {seed: swing}. Every seed asked for
    must be there with a finite value."""
    missing = [seed for seed in seeds if seed not in swings]
    if missing or not swings:
        raise MeasureError(f"no swing for seeds {missing or list(seeds)}")
    for seed, value in swings.items():
        if not np.isfinite(value):
            raise MeasureError(f"seed {seed} has a swing of {value}")
    seed = min(swings, key=lambda s: swings[s])
    return seed, float(swings[seed])


# DE-EMPHASIS

def transition_and_steady(t, diff, ui, start, stop, phases=(0.75, 1.75)):
    """Transition-bit and steady-bit peak-to-peak levels of a 0011 pattern.

    After each zero crossing the transition bit is read phases[0] UI later and the repeated
    bit phases[1] UI later. Crossings must come every two UI, or the pattern is not 0011.
    """
    if not 0 < phases[0] < 1 <= phases[1] < 2:
        raise MeasureError(f"phases {phases} do not fall in the two bits after a crossing")
    t, diff = window(t, diff, start, stop)
    edges = crossings(t, diff, 0.0)
    edges = edges[edges + 2 * ui <= t[-1]]
    if edges.size < 4:
        raise MeasureError("fewer than four whole 0011 periods in the window")
    spans = np.diff(edges)
    if np.any(np.abs(spans - 2 * ui) > 0.5 * ui):
        raise MeasureError(f"crossings are {spans.min() / ui:.2f} to {spans.max() / ui:.2f} UI apart, not 2")
    first = sample(t, diff, edges + phases[0] * ui)
    second = sample(t, diff, edges + phases[1] * ui)
    high, low = first > 0, first < 0
    if not high.any() or not low.any():
        raise MeasureError("the window holds transitions of one sign only")
    transition = first[high].mean() - first[low].mean()
    steady = second[high].mean() - second[low].mean()
    return float(transition), float(steady)


def deemphasis_db(transition, steady):
    transition, steady = np.asarray(transition, float), np.asarray(steady, float)
    if transition.shape != steady.shape or transition.size == 0:
        raise MeasureError("transition and steady levels differ in count")
    if np.any(steady <= 0) or np.any(transition <= 0) or not np.all(np.isfinite(transition / steady)):
        raise MeasureError("a level is not a positive finite swing")
    return 20 * np.log10(transition / steady)


def preshoot_db(before, steady):
    """Pre-shoot: the level of the bit before a transition over that of a steady run, in dB,
    one value a pre code."""
    before, steady = np.asarray(before, float), np.asarray(steady, float)
    if before.shape != steady.shape or before.size == 0:
        raise MeasureError("the levels before a transition and of a steady run differ in count")
    if not np.all(np.isfinite(before)) or not np.all(np.isfinite(steady)):
        raise MeasureError("a level is not finite")
    if np.any(steady <= 0) or np.any(before <= 0):
        raise MeasureError("a level is not a positive swing")
    return 20 * np.log10(before / steady)


def deemphasis_summary(db):
    """Largest de-emphasis (or pre-shoot), and the largest and smallest step between adjacent
    codes from code 0."""
    db = np.asarray(db, float)
    if db.size < 2 or not np.all(np.isfinite(db)):
        raise MeasureError("need de-emphasis at two codes or more")
    steps = np.diff(db)
    return {"max_db": float(db.max()), "step_max_db": float(np.abs(steps).max()),
            "step_min_db": float(steps.min())}


# RETURN LOSS

def return_loss_db(z, reference=100.0):
    z = np.asarray(z, complex)
    if z.size == 0 or not np.all(np.isfinite(z)):
        raise MeasureError("impedance holds no finite values")
    return 20 * np.log10(np.abs((z - reference) / (z + reference)))


def worst_return_loss(frequency, impedances, fmax, reference=100.0):
    """(loss dB, frequency, key) of the highest return loss up to fmax over every key."""
    frequency = np.asarray(frequency, float)
    if not impedances:
        raise MeasureError("no impedance to judge")
    if frequency.size < 2 or frequency.max() < fmax:
        raise MeasureError(f"the sweep stops below {fmax:.3g} Hz")
    band = frequency <= fmax
    worst = None
    for key, z in impedances.items():
        z = np.asarray(z, complex)
        if z.shape != frequency.shape:
            raise MeasureError(f"{key}: impedance and frequency differ in length")
        loss = return_loss_db(z[band])
        index = int(np.argmax(loss))
        if worst is None or loss[index] > worst[0]:
            worst = (float(loss[index]), float(frequency[band][index]), key)
    return worst


# COMMON MODE

def cm_target(vdd, code):
    if code not in range(4):
        raise ValueError(f"no CM code {code}")
    return vdd * (31 + code) / 64


def worst_error(records):
    """The record with the largest |error|; records are dicts with an 'error' entry."""
    records = list(records)
    if not records:
        raise MeasureError("no common-mode result")
    for record in records:
        if not np.isfinite(record["error"]):
            raise MeasureError(f"error is not finite in {record}")
    return max(records, key=lambda r: abs(r["error"]))


def mirror_shift(ratio_error, diode_current, pairs):
    """Predicted pad common-mode shift when the diode that feeds the top sources' gates is
    made stronger by ratio_error. The loop must then draw ratio_error x diode_current more
    from the reference sides of the sense pairs, and each pair gives up reference current at
    gs gr / (gs + gr + gt) per volt of common mode. pairs holds (gs, gr, gt) in siemens."""
    if not pairs:
        raise MeasureError("no sense pair")
    conductance = 0.0
    for sense, reference, tail in pairs:
        if min(sense, reference) <= 0 or tail < 0:
            raise MeasureError("a pair conductance is not positive")
        conductance += sense * reference / (sense + reference + tail)
    return -ratio_error * abs(diode_current) / conductance
