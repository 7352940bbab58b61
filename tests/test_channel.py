import math

import numpy as np
import pytest

from durbridge import channel

SPACING = 62.5e6
PULSE = {"start": 50e-12, "width": 62.5e-12, "edge": 10e-12, "amplitude": 1.0}


def grid(top):
    return np.arange(int(round(top / SPACING)) + 1) * SPACING


def rc_pulse(time, tau, start, width, edge, amplitude):
    """Exact response of a first-order low-pass to the trapezoid."""
    def ramp(t):
        t = np.maximum(t, 0)
        return t - tau * (1 - np.exp(-t / tau))

    parts = ramp(time - start) - ramp(time - start - edge) - ramp(time - start - width) + ramp(time - start - width - edge)
    return amplitude * parts / edge


# S-PARAMETERS

def test_through_of_matched_attenuator():
    # a 6 dB pad between matched ports leaves a quarter of the EMF at the far end
    frequency = grid(10e9)
    far = 0.25 * np.exp(-2j * math.pi * frequency * 100e-12)
    s21 = channel.through(far, 1.0)
    assert np.allclose(np.abs(s21), 0.5)
    assert channel.loss_db(frequency, s21, 8e9) == pytest.approx(6.0206, abs=1e-3)
    assert channel.loss_db(frequency, channel.through(far, 2.0), 8e9) == pytest.approx(12.0412, abs=1e-3)


def test_through_keeps_sign():
    assert channel.through(np.array([-0.2]), 0.5)[0] == pytest.approx(-0.8)


def test_through_refuses_nan():
    with pytest.raises(ValueError):
        channel.through(np.array([0.1, np.nan]), 1.0)


def test_loss_of_rc_low_pass():
    frequency = np.linspace(0, 16e9, 1001)
    s21 = 1 / (1 + 1j * frequency / 8e9)
    assert channel.loss_db(frequency, s21, 8e9) == pytest.approx(3.0103, abs=1e-3)
    assert channel.loss_db(frequency, s21, 4e9) == pytest.approx(10 * math.log10(1.25), abs=1e-3)


@pytest.mark.parametrize("frequency, s21", [
    ([], []),
    ([0, 4e9, 8e9], [1, np.nan, 0.5]),
    ([0, 4e9], [1, 0.5]),
    ([0, 8e9, 4e9], [1, 0.5, 0.7]),
])
def test_loss_refuses_bad_sweeps(frequency, s21):
    with pytest.raises(ValueError):
        channel.loss_db(np.array(frequency), np.array(s21, dtype=complex), 8e9)


# INVERSE FFT

def test_pulse_through_pure_delay():
    frequency = grid(1e12)
    delay = 1.2e-9
    time, values = channel.pulse_response(frequency, np.exp(-2j * math.pi * frequency * delay),
                                          channel.trapezoid_spectrum(frequency, **PULSE), 0.5e-12)
    expected = channel.trapezoid(time - delay, **PULSE)
    assert np.max(np.abs(values - expected)) < 0.01


def test_pulse_through_rc_low_pass():
    frequency = grid(400e9)
    tau = 20e-12
    time, values = channel.pulse_response(frequency, 1 / (1 + 2j * math.pi * frequency * tau),
                                          channel.trapezoid_spectrum(frequency, **PULSE), 1e-12)
    expected = rc_pulse(time, tau, **PULSE)
    assert np.max(np.abs(values - expected)) < 0.005 * np.max(expected)


@pytest.mark.parametrize("frequency", [grid(50e9)[1:], np.array([0.0, 1e9, 3e9, 4e9]), np.array([0.0])])
def test_pulse_refuses_bad_grids(frequency):
    with pytest.raises(ValueError):
        channel.pulse_response(frequency, np.ones(len(frequency)), np.ones(len(frequency)), 1e-12)


def test_pulse_refuses_step_too_long():
    frequency = grid(50e9)
    with pytest.raises(ValueError):
        channel.pulse_response(frequency, np.ones(len(frequency)), np.ones(len(frequency)), 20e-12)


def test_pulse_refuses_nan():
    frequency = grid(50e9)
    transfer = np.ones(len(frequency), dtype=complex)
    transfer[10] = np.nan
    with pytest.raises(ValueError):
        channel.pulse_response(frequency, transfer, np.ones(len(frequency)), 1e-12)


# PULSE COMPARISON

def bumped(first, second):
    time = np.arange(0, 1e-9, 1e-12)
    reference = channel.trapezoid(time, 100e-12, 200e-12, 50e-12, 0.2)
    simulated = reference.copy()
    simulated[300] += first * 0.2
    simulated[600] += second * 0.2
    return time, simulated, reference


@pytest.mark.parametrize("first, second, worst", [(0.03, -0.05, 5.0), (-0.05, 0.03, 5.0), (0.01, 0.02, 2.0)])
def test_pulse_error_takes_the_worst(first, second, worst):
    time, simulated, reference = bumped(first, second)
    assert channel.pulse_error_pct(time, simulated, time, reference) == pytest.approx(worst, rel=1e-6)


def test_pulse_error_of_double_and_inverted():
    time, _, reference = bumped(0, 0)
    assert channel.pulse_error_pct(time, 2 * reference, time, reference) == pytest.approx(100)
    assert channel.pulse_error_pct(time, -reference, time, reference) == pytest.approx(200)


def test_pulse_error_interpolates_uneven_times():
    # corners on multiples of 3 ps, so a 3 ps grid holds the pulse exactly
    time = np.arange(0, 1e-9, 1e-12)
    shape = (99e-12, 201e-12, 51e-12, 0.2)
    uneven = np.concatenate([time[:400:3], time[400:], time[-1:]])
    error = channel.pulse_error_pct(uneven, channel.trapezoid(uneven, *shape), time, channel.trapezoid(time, *shape))
    assert error < 1e-6


@pytest.mark.parametrize("case", ["nan", "empty", "short", "backwards", "zero"])
def test_pulse_error_refuses_bad_input(case):
    time, simulated, reference = bumped(0, 0)
    simulated_time = time
    if case == "nan":
        simulated[500] = np.nan
    elif case == "empty":
        simulated_time, simulated = np.array([]), np.array([])
    elif case == "short":
        simulated_time, simulated = time[:500], simulated[:500]
    elif case == "backwards":
        simulated_time = time[::-1]
    elif case == "zero":
        reference = np.zeros_like(reference)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(simulated_time, simulated, time, reference)


# TIMING AND RESONANCE

def test_pulse_timing_of_a_known_pulse():
    time = np.arange(0, 2e-9, 1e-12)
    values = channel.trapezoid(time, 1e-9, 100e-12, 20e-12, -0.3)
    peak, first, last = channel.pulse_timing(time, values)
    assert 1.02e-9 <= peak <= 1.1e-9
    assert first == pytest.approx(1.001e-9, abs=1e-13)
    assert last == pytest.approx(1.119e-9, abs=1e-13)


def test_capacitance_of_a_capacitor():
    frequency = np.logspace(6, 9, 31)
    impedance = 1 / (2j * math.pi * frequency * 50e-12) + 2.0
    assert channel.capacitance(frequency, impedance, 10e6) == pytest.approx(50e-12, rel=1e-9)


@pytest.mark.parametrize("sign, hertz", [(-1, 10e6), (1, 10e9)])
def test_capacitance_refuses_inductance_and_other_bands(sign, hertz):
    frequency = np.logspace(6, 9, 31)
    impedance = sign / (2j * math.pi * frequency * 50e-12)
    with pytest.raises(ValueError):
        channel.capacitance(frequency, impedance, hertz)


@pytest.mark.parametrize("low, high", [(300e6, 1e9), (1e9, 300e6)])
def test_resonance_takes_the_larger_peak(low, high):
    frequency = np.linspace(1e6, 3e9, 3000)

    def tank(centre, ohms):
        inductance = 1e-9
        capacitance = 1 / ((2 * math.pi * centre) ** 2 * inductance)
        omega = 2 * math.pi * frequency
        return 1 / (1 / ohms + 1j * omega * capacitance + 1 / (1j * omega * inductance))

    impedance = tank(low, 150) + tank(high, 80)
    hertz, ohms = channel.resonance(frequency, impedance, 100e6, 2e9)
    assert hertz == pytest.approx(low, rel=0.01)
    assert ohms == pytest.approx(150, rel=0.05)


def test_resonance_refuses_an_empty_band():
    frequency = np.linspace(1e6, 50e6, 10)
    with pytest.raises(ValueError):
        channel.resonance(frequency, np.ones(10, dtype=complex), 100e6, 1e9)


# WRDATA FILES

def test_read_table(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency v(a) v(a)\n 0.0 1.0 0.0\n 1e9 0.5 -0.5\n")
    table = channel.read_table(path, 3)
    assert table.shape == (2, 3)
    assert table[1, 2] == -0.5


@pytest.mark.parametrize("text", [None, "", "0 1 0\n1e9 0.5\n", "0 1 0\n1e9 nan 0\n", "0 1 0\nnan 1 0\n",
                                  "0 1 0\n1e9 x 0\n"])
def test_read_table_refuses_bad_files(tmp_path, text):
    path = tmp_path / "data.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_table(path, 3)


# LADDER

def test_node_voltages_of_rc_low_pass():
    elements = [("R1", "a", "b", 1e3), ("C1", "b", "0", 1e-12), ("Rsource", "a", "0", 1e-3)]
    frequency = np.array([0.0, 1 / (2 * math.pi * 1e-9)])
    volts = channel.node_voltages(elements, frequency, {"a": [1e3]}, ("b",))["b"][:, 0]
    assert abs(volts[0]) == pytest.approx(1, rel=1e-5)
    assert abs(volts[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-5)


def test_node_voltages_of_coupled_inductors():
    # an open secondary carries k * sqrt(L2 / L1) of the primary voltage
    elements = [("Lprimary", "a", "0", 1e-9), ("Lsecondary", "b", "0", 4e-9), ("Kpair", "Lprimary", "Lsecondary", 0.5),
                ("Rsource", "a", "0", 50.0), ("Rload", "b", "0", 1e9)]
    volts = channel.node_voltages(elements, np.array([1e9]), {"a": [1.0]}, ("a", "b"))
    assert volts["b"][0, 0] / volts["a"][0, 0] == pytest.approx(1.0, rel=1e-4)


def test_ladder_netlist():
    ladder = channel.build()
    text = ladder.spice()
    assert ".subckt channel inp inn outp outn" in text
    names = [element[0].lower() for element in ladder.elements]
    assert len(names) == len(set(names))
    assert {"inp", "inn", "outp", "outn"} <= set(ladder.nodes())
    assert all(0 < element[3] < 1 for element in ladder.elements if element[0][0] == "K")
    assert not any(word in text for word in ("rfac", "cfac", "wfac"))
    assert len(ladder.nodes()) < 1500


# SECOND CHANNEL

def test_second_channel_loss_and_section():
    frequency = np.array([4e9, 8e9, 8.1e9])
    first, _ = channel.mixed_mode(channel.build(), frequency)
    second, _ = channel.mixed_mode(channel.build(channel.SECOND_CHANNEL), frequency)
    assert 13.5 < channel.loss_db(frequency, first, 8e9) < 15
    assert 10 < channel.loss_db(frequency, second, 8e9) < 12
    assert 70 <= 2 * channel.NARROW.z_odd <= 85
    assert channel.NARROW in channel.SECOND_CHANNEL and channel.NARROW not in channel.CHANNEL


def test_second_channel_leaves_the_first_alone(tmp_path):
    assert channel.build().spice() == channel.build(channel.CHANNELS["first"]).spice()
    assert channel.build(channel.SECOND_CHANNEL).spice() != channel.build().spice()


# REFLECTIVE CHANNEL

def test_reflective_channel_keeps_the_loss_and_notches_at_the_stub():
    frequency = np.linspace(0.1e9, 20e9, 400)
    first, _ = channel.mixed_mode(channel.build(), frequency)
    reflective, _ = channel.mixed_mode(channel.build(channel.REFLECTIVE_CHANNEL), frequency)
    assert channel.loss_db(frequency, reflective, 8e9) == pytest.approx(
        channel.loss_db(frequency, first, 8e9), abs=0.1)
    # an open quarter-wave stub, 2.5 mm at 6.67 ps/mm, shorts the line near 15 GHz
    stub = channel.VIA_STUB.line
    quarter_wave = 1 / (4 * stub.length_mm * stub.delay_ps_per_mm * 1e-12)
    band = (frequency > 10e9) & (frequency < 20e9)
    at = np.flatnonzero(band)[np.argmin(np.abs(reflective[band]))]
    assert frequency[at] == pytest.approx(quarter_wave, rel=0.05)
    # the first channel has no notch there
    assert np.abs(first[at]) > 5 * np.abs(reflective[at])


def test_stub_hangs_open_from_the_launch_via():
    ladder = channel.build(channel.REFLECTIVE_CHANNEL)
    nodes = set(ladder.nodes())
    assert {"stpo", "stno", "vap", "van"} <= nodes
    # the open end connects only through the stub's own elements
    at_open_end = {element[0] for element in ladder.elements if "stpo" in element[1:3]}
    assert at_open_end and all(name[1:3] == "st" for name in at_open_end)
    names = [element[0].lower() for element in ladder.elements]
    assert len(names) == len(set(names))


def test_stub_at_either_end_fails():
    with pytest.raises(ValueError):
        channel.build((channel.VIA_STUB, *channel.CHANNEL))
    with pytest.raises(ValueError):
        channel.build((*channel.CHANNEL, channel.VIA_STUB))


def test_reflective_channel_leaves_the_first_and_second_alone():
    assert channel.build(channel.CHANNELS["first"]).spice() == channel.build().spice()
    assert channel.VIA_STUB not in channel.CHANNEL and channel.VIA_STUB not in channel.SECOND_CHANNEL
