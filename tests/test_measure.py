"""Bench measurement tests."""

import math
from dataclasses import dataclass

import numpy as np
import pytest

from arophase import measure
from arophase.measure import MeasureError

LOSS_DB = 6.0
F0_HZ = 2.44e9
DWELL_S = 40e-9
SOURCE_V = math.sqrt(2 * 50 * 1e-7)
DECK_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def pi_attenuator(loss_db):
    ratio = 10 ** (loss_db / 20)
    shunt = 50 * (ratio + 1) / (ratio - 1)
    series = 50 * (ratio ** 2 - 1) / (2 * ratio)
    return shunt, series


def attenuator_lines(first, second):
    shunt, series = pi_attenuator(LOSS_DB)
    return (f"rshunt1 {first} 0 {shunt:.12g}\n"
            f"rseries {first} {second} {series:.12g}\n"
            f"rshunt2 {second} 0 {shunt:.12g}\n")


# wrdata layout

def test_wrdata_real_layout(run_ngspice):
    folder = run_ngspice(
        "* divider transient\n"
        "vsrc in 0 dc 0 sin(0.5 0.25 100e6)\n"
        "rtop in out 3k\n"
        "rbottom out 0 1k\n"
        + DECK_HEAD +
        "tran 0.1n 20n\n"
        "wrdata tran.dat v(in) v(out) i(vsrc)\n"
        ".endc\n.end\n")
    waves = measure.read_wrdata(folder / "tran.dat")
    assert waves.scale_name == "time"
    assert list(waves.vectors) == ["v(in)", "v(out)", "i(vsrc)"]
    assert not any(np.iscomplexobj(values) for values in waves.vectors.values())
    time = waves.scale
    assert np.all(np.diff(time) > 0) and time[-1] == pytest.approx(20e-9)
    source = 0.5 + 0.25 * np.sin(2 * np.pi * 100e6 * time)
    assert waves["V(IN)"] == pytest.approx(source, abs=1e-6)
    assert waves["v(out)"] == pytest.approx(source / 4, abs=1e-6)
    # ngspice reports the branch current of a delivering source as negative
    assert waves["i(vsrc)"] == pytest.approx(-source / 4000, abs=1e-9)


def test_wrdata_complex_layout(run_ngspice):
    folder = run_ngspice(
        "* rc low-pass\n"
        "vsrc in 0 dc 0 ac 1\n"
        "r1 in out 1k\n"
        "c1 out 0 1n\n"
        + DECK_HEAD +
        "ac lin 5 100e3 500e3\n"
        "wrdata ac.dat v(out) mag(v(out))\n"
        ".endc\n.end\n")
    text = (folder / "ac.dat").read_text().splitlines()
    assert text[0].split() == ["frequency", "v(out)", "v(out)", "mag(v(out))"]
    assert all(len(line.split()) == 4 for line in text[1:])
    waves = measure.read_wrdata(folder / "ac.dat")
    frequency = waves.scale
    assert frequency == pytest.approx(np.linspace(100e3, 500e3, 5))
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    assert waves["v(out)"] == pytest.approx(expected, abs=1e-7)
    assert np.all(waves["v(out)"].imag < 0)
    assert waves["mag(v(out))"] == pytest.approx(np.abs(expected), abs=1e-7)


def test_sparameters_of_an_active_two_port(run_ngspice):
    # A transconductor with feedback and output capacitance is neither reciprocal nor real
    gm, r_in, r_out, r_feedback, c_out = 0.08, 60.0, 45.0, 2000.0, 1e-12
    folder = run_ngspice(
        "* transconductor two-port\n"
        "vin in 0 dc 0 ac 1 portnum 1 z0 50\n"
        "vout out 0 dc 0 ac 0 portnum 2 z0 50\n"
        f"rin in 0 {r_in}\n"
        f"rout out 0 {r_out}\n"
        f"rfeedback in out {r_feedback}\n"
        f"cout out 0 {c_out}\n"
        f"gm out 0 in 0 {gm}\n"
        + DECK_HEAD +
        "sp lin 5 1e9 3e9 0\n"
        "wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2\n"
        ".endc\n.end\n")
    network = measure.read_sparameters(folder / "sp.dat")
    expected = []
    for frequency in network.f:
        y = np.array([
            [1 / r_in + 1 / r_feedback, -1 / r_feedback],
            [gm - 1 / r_feedback, 1 / r_out + 1 / r_feedback + 2j * np.pi * frequency * c_out],
        ])
        unit = np.eye(2)
        expected.append((unit - 50 * y) @ np.linalg.inv(unit + 50 * y))
    assert network.s == pytest.approx(np.array(expected), abs=1e-6)
    assert measure.s21_db(network)[0] > 5 > measure.s11_db(network)[0]


# S-parameters and stability

def test_attenuator_sparameters(run_ngspice):
    folder = run_ngspice(
        "* pi attenuator S-parameters\n"
        "vin in 0 dc 0 ac 1 portnum 1 z0 50\n"
        "vout out 0 dc 0 ac 0 portnum 2 z0 50\n"
        + attenuator_lines("in", "out") + DECK_HEAD +
        "sp lin 3 2.4e9 2.5e9 0\n"
        "wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2\n"
        ".endc\n.end\n")
    network = measure.read_sparameters(folder / "sp.dat")
    stability = measure.stability(network)
    s21 = measure.s21_db(network)
    print(f"attenuator S21 {s21.min():.4f} dB, S11 {measure.s11_db(network).max():.1f} dB, "
          f"K {stability.k_min:.4f}, |Delta| {stability.delta_max:.4f}")
    assert network.f == pytest.approx([2.40e9, 2.45e9, 2.50e9])
    assert s21 == pytest.approx(-LOSS_DB, abs=0.05)
    assert measure.s21_phase_deg(network) == pytest.approx(0, abs=0.01)
    assert np.all(measure.s11_db(network) < -30)
    assert np.all(measure.s22_db(network) < -30)

    # A matched attenuator has Delta = -S21^2 and K = (1 + |S21|^4) / (2 |S21|^2)
    gain = 10 ** (-LOSS_DB / 20)
    assert stability.k_min > 1
    assert stability.k == pytest.approx((1 + gain ** 4) / (2 * gain ** 2), rel=1e-3)
    assert stability.delta_max < 1
    assert stability.delta == pytest.approx(gain ** 2, rel=1e-3)


# Four points with K and |Delta| worked out by hand:
#   S11 0.5, S22 0.5, S12 0.1, S21 4: Delta = 0.25 - 0.4 = -0.15, K = 0.5225 / 0.8 = 0.653125
#   S11 0.5j, S22 0.5j, S12 0.1, S21 4: Delta = -0.25 - 0.4 = -0.65, K = 0.9225 / 0.8 = 1.153125
#   S11 0.3, S22 0.2, S12 0.05, S21 2: Delta = 0.06 - 0.1 = -0.04, K = 0.8716 / 0.2 = 4.358
#   S11 0.9, S22 0.9j, S12 0.01j, S21 1: Delta = 0.81j - 0.01j = 0.8j, K = 0.02 / 0.02 = 1
CONDITIONAL = [
    ((0.5, 0.1, 4, 0.5), 0.653125, 0.15),
    ((0.5j, 0.1, 4, 0.5j), 1.153125, 0.65),
    ((0.3, 0.05, 2, 0.2), 4.358, 0.04),
    ((0.9, 0.01j, 1, 0.9j), 1.0, 0.8),
]


@pytest.mark.parametrize("reverse", [False, True], ids=["worst_k_first", "worst_k_last"])
def test_conditionally_stable_two_port(reverse):
    points = list(reversed(CONDITIONAL)) if reverse else CONDITIONAL
    frequency = np.array([1e9, 2e9, 3e9, 4e9])
    s = np.array([[[s11, s12], [s21, s22]] for (s11, s12, s21, s22), _, _ in points])
    network = measure.network_from_s(frequency, s)
    result = measure.stability(network)
    assert result.k == pytest.approx([k for _, k, _ in points], rel=1e-12)
    assert result.delta == pytest.approx([delta for _, _, delta in points], rel=1e-12)
    assert result.k_min == pytest.approx(0.653125, rel=1e-12)
    assert result.delta_max == pytest.approx(0.8, rel=1e-12)
    assert result.k_min_frequency_hz == (4e9 if reverse else 1e9)
    assert result.delta_max_frequency_hz == (1e9 if reverse else 4e9)


def test_band_selection():
    frequency = np.linspace(2.3e9, 2.6e9, 7)
    s = np.tile(np.array([[0.1, 0.01], [3.0, 0.2]], dtype=complex), (7, 1, 1))
    network = measure.network_from_s(frequency, s)
    assert measure.band(network, 2.4e9, 2.5e9).f == pytest.approx([2.40e9, 2.45e9, 2.50e9])
    with pytest.raises(MeasureError, match="no frequency point"):
        measure.band(network, 3e9, 4e9)


# Group delay

BAND_HZ = np.linspace(2.40e9, 2.50e9, 11)
OMEGA = 2 * np.pi * BAND_HZ


def test_pure_delay_known_answer():
    assert measure.group_delay_ps(BAND_HZ, 0.8 * np.exp(-1j * OMEGA * 500e-12)) == pytest.approx(500.0, abs=0.5)
    assert measure.group_delay_ps(BAND_HZ, 0.8 * np.exp(1j * OMEGA * 500e-12)) == pytest.approx(-500.0, abs=0.5)


def test_two_pole_delay():
    # Compare with the mean of the analytic delay 2p / (p^2 + w^2) over the band
    pole = 2 * np.pi * 1e9
    response = 1 / (1 + 1j * OMEGA / pole) ** 2
    expected_ps = np.mean(2 * pole / (pole ** 2 + OMEGA ** 2)) * 1e12
    delay_ps = measure.group_delay_ps(BAND_HZ, response)
    print(f"two-pole low-pass: {delay_ps:.3f} ps, analytic mean {expected_ps:.3f} ps")
    assert expected_ps == pytest.approx(45.47, abs=0.01)
    assert delay_ps == pytest.approx(expected_ps, abs=0.1)


def test_delay_through_a_phase_wrap():
    # 2 ns turns the phase by 72 degrees over the band, placed across 180 degrees
    response = np.exp(1j * (np.pi - OMEGA * 2e-9 + 2 * np.pi * 2.45e9 * 2e-9))
    assert np.any(np.abs(np.diff(np.angle(response))) > np.pi)
    assert measure.group_delay_ps(BAND_HZ, response) == pytest.approx(2000.0, abs=0.5)


@pytest.mark.parametrize("frequency, s21", [
    (BAND_HZ, np.ones(10)),
    (BAND_HZ[:2], np.ones(2)),
    (np.where(BAND_HZ == BAND_HZ[5], np.nan, BAND_HZ), np.ones(11)),
    (np.where(BAND_HZ == BAND_HZ[5], np.inf, BAND_HZ), np.ones(11)),
    (BAND_HZ, np.where(BAND_HZ == BAND_HZ[5], np.nan, 1.0)),
    (BAND_HZ, np.where(BAND_HZ == BAND_HZ[5], complex(np.inf, 0), 1.0)),
    (BAND_HZ, np.where(BAND_HZ == BAND_HZ[5], 0.0, 1.0)),
    (BAND_HZ[::-1], np.ones(11)),
    (np.where(BAND_HZ == BAND_HZ[5], BAND_HZ[4], BAND_HZ), np.ones(11)),
], ids=["missing_point", "two_points", "nan_frequency", "inf_frequency", "nan_s21", "inf_s21",
        "zero_s21", "falling", "repeated"])
def test_group_delay_rejects_bad_input(frequency, s21):
    with pytest.raises(MeasureError):
        measure.group_delay_ps(frequency, s21)


def test_delay_spread_in_both_orders():
    delays = {0: 480.0, 1: 512.5, 2: 495.0, 3: 530.0}
    reversed_delays = dict(reversed(list(delays.items())))
    assert measure.group_delay_spread_ps(delays) == pytest.approx(50.0)
    assert measure.group_delay_spread_ps(reversed_delays) == pytest.approx(50.0)
    assert measure.path_length_mm(50.0) == pytest.approx(14.98962, abs=1e-5)


@pytest.mark.parametrize("delays", [{0: 480.0}, {0: 480.0, 1: np.nan}, {0: 480.0, 1: np.inf}, {0: 480.0, 1: "x"}])
def test_delay_spread_rejects_bad_input(delays):
    with pytest.raises(MeasureError):
        measure.group_delay_spread_ps(delays)


def test_delay_error_in_both_orders():
    # the worst mode is 1, where the model runs ahead of the macro by 30 ps
    model_delays = {0: 500.0, 1: 520.0, 2: 480.0, 3: 510.0}
    macro_delays = {0: 505.0, 1: 490.0, 2: 482.0, 3: 530.0}
    reversed_model = dict(reversed(list(model_delays.items())))
    assert measure.group_delay_error_ps(model_delays, macro_delays) == pytest.approx(30.0)
    assert measure.group_delay_error_ps(macro_delays, model_delays) == pytest.approx(30.0)
    assert measure.group_delay_error_ps(reversed_model, macro_delays) == pytest.approx(30.0)

    # now the worst is mode 3, with the model behind
    macro_delays[3] = 560.0
    assert measure.group_delay_error_ps(model_delays, macro_delays) == pytest.approx(50.0)
    assert measure.group_delay_error_ps(macro_delays, model_delays) == pytest.approx(50.0)


@pytest.mark.parametrize("model_delays, macro_delays", [
    ({0: 500.0, 1: 520.0, 2: 480.0, 3: 510.0}, {0: 505.0, 1: 490.0, 3: 530.0}),
    ({0: 500.0, 1: 520.0, 2: 480.0}, {0: 505.0, 1: 490.0, 2: 482.0, 3: 530.0}),
    ({}, {}),
    ({0: 500.0, 1: np.nan}, {0: 505.0, 1: 490.0}),
    ({0: 500.0, 1: 520.0}, {0: 505.0, 1: "x"}),
])
def test_delay_error_rejects_bad_input(model_delays, macro_delays):
    with pytest.raises(MeasureError):
        measure.group_delay_error_ps(model_delays, macro_delays)


# Capacitor banks

def test_bank_steps_known_answer():
    phases = {0: 12.0, 1: 9.5, 2: 7.5, 3: 4.0, 4: 2.0, 5: 0.5, 6: -1.5, 7: -3.0}
    falling = measure.bank_steps(phases)
    assert falling.steps_deg == pytest.approx([-2.5, -2.0, -3.5, -2.0, -1.5, -2.0, -1.5])
    assert falling.step_max_deg == pytest.approx(3.5)
    assert falling.monotonic

    # Opposite slope, codes given from 7 down
    rising = measure.bank_steps({code: -phases[code] for code in reversed(range(8))})
    assert rising.step_max_deg == pytest.approx(3.5)
    assert rising.monotonic


def test_bank_steps_not_monotonic():
    phases = {0: 0.0, 1: 2.0, 2: 4.0, 3: 3.0, 4: 6.0, 5: 8.0, 6: 10.0, 7: 12.0}
    result = measure.bank_steps(phases)
    assert result.step_max_deg == pytest.approx(3.0)
    assert not result.monotonic


def test_bank_steps_across_180_degrees():
    phases = {0: 172.0, 1: 174.0, 2: 176.0, 3: 178.0, 4: -179.0, 5: -177.0, 6: -175.0, 7: -173.0}
    result = measure.bank_steps(phases)
    assert result.step_max_deg == pytest.approx(3.0)
    assert result.monotonic


@pytest.mark.parametrize("phases", [
    {code: float(code) for code in range(7)},
    {code: float(code) for code in range(1, 8)},
    {code: float(code) for code in range(9)},
    {code: np.nan if code == 3 else float(code) for code in range(8)},
], ids=["no_code_7", "no_code_0", "code_8", "nan"])
def test_bank_steps_rejects_bad_input(phases):
    with pytest.raises(MeasureError):
        measure.bank_steps(phases)


# Noise figure

def noise_deck(circuit_c, source_parameter):
    return (
        "* pi attenuator noise\n"
        "vin src 0 dc 0 ac 1\n"
        f"rsource src in 50 {source_parameter}\n"
        + attenuator_lines("in", "out") +
        "rload out 0 50 noisy=0\n"
        f".options temp={circuit_c}\n"
        + DECK_HEAD +
        "noise v(out) vin lin 3 2.4e9 2.5e9\n"
        "setplot noise1\n"
        "wrdata noise.dat inoise_spectrum onoise_spectrum\n"
        ".endc\n.end\n")


def expected_nf_db(circuit_c):
    loss = 10 ** (LOSS_DB / 10)
    return 10 * math.log10(1 + (loss - 1) * (circuit_c + 273.15) / 290)


@pytest.mark.parametrize("circuit_c", [16.85, 105.0])
def test_attenuator_noise_figure(run_ngspice, circuit_c):
    folder = run_ngspice(noise_deck(circuit_c, f"dtemp={16.85 - circuit_c:.6g}"))
    frequency, nf_db = measure.read_noise_figure_db(folder / "noise.dat")
    print(f"attenuator at {circuit_c} C: NF {nf_db.max():.4f} dB, expected {expected_nf_db(circuit_c):.4f} dB")
    assert frequency == pytest.approx([2.40e9, 2.45e9, 2.50e9])
    assert nf_db == pytest.approx(expected_nf_db(circuit_c), abs=0.02)
    if circuit_c == 16.85:
        assert nf_db == pytest.approx(LOSS_DB, abs=0.02)


@pytest.mark.xfail(strict=True, reason="ngspice 45 puts a resistor with temp=16.85 at TNOM + 16.85 C for noise")
@pytest.mark.parametrize("circuit_c", [16.85, 105.0])
def test_attenuator_noise_figure_with_instance_temp(run_ngspice, circuit_c):
    folder = run_ngspice(noise_deck(circuit_c, "temp=16.85"))
    _, nf_db = measure.read_noise_figure_db(folder / "noise.dat")
    print(f"attenuator at {circuit_c} C with temp=16.85: NF {nf_db.max():.4f} dB")
    assert nf_db == pytest.approx(expected_nf_db(circuit_c), abs=0.02)


def test_noise_figure_known_answer():
    density = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert measure.noise_figure_db([density, density * math.sqrt(2)]) == pytest.approx([0.0, 3.0103], abs=1e-4)
    with pytest.raises(MeasureError, match="finite and positive"):
        measure.noise_figure_db([density, 0.0])


# Supply rejection

def test_psrr():
    assert measure.psrr_db(12.0, 0.05) == pytest.approx(12.0 + 26.0206, abs=1e-4)
    assert measure.psrr_db([12.0, 14.0], [0.1j, -0.01]) == pytest.approx([32.0, 54.0], abs=1e-9)
    with pytest.raises(MeasureError, match="non-zero"):
        measure.psrr_db(12.0, 0.0)


def test_pin_gain():
    # A pin at 0.25 V under a 1 V feed, and 5 mV at the output: 0.02 from the pin
    gain = measure.pin_gain(0.005 + 0j, 0.25 + 0j)
    assert abs(gain) == pytest.approx(0.02, rel=1e-9)
    assert measure.psrr_db(12.0, gain) == pytest.approx(12.0 + 33.9794, abs=1e-4)

    # Output and pin swapped must not give the same figure
    assert abs(measure.pin_gain(0.25 + 0j, 0.005 + 0j)) == pytest.approx(50.0)

    # Phase follows output over pin
    gain = measure.pin_gain([1j], [1.0])
    assert np.degrees(np.angle(gain[0])) == pytest.approx(90.0)


@pytest.mark.parametrize("output, pin", [(1.0, 0.0), (np.nan, 1.0), (1.0, np.inf), ([1.0, 2.0], [1.0])])
def test_pin_gain_rejects_bad_input(output, pin):
    with pytest.raises(MeasureError):
        measure.pin_gain(output, pin)


def test_worst_mode_psrr_picks_the_lowest():
    # Each mode's S21 over its own supply gain, then the lowest of the four
    psrr = {mode: float(measure.psrr_db(s21, gain))
            for mode, (s21, gain) in enumerate([(15.0, 0.01), (7.0, 0.02), (-1.0, 0.1), (-9.0, 0.02)])}
    assert psrr[2] == pytest.approx(19.0, abs=1e-9)
    assert measure.worst_mode_psrr(psrr) == (pytest.approx(19.0, abs=1e-9), 2)

    # Unequal values in both orders
    assert measure.worst_mode_psrr({0: 33.0, 1: 25.0, 2: 15.0, 3: 6.0}) == (6.0, 3)
    assert measure.worst_mode_psrr({0: 6.0, 1: 15.0, 2: 25.0, 3: 33.0}) == (6.0, 0)
    assert measure.worst_mode_psrr({3: 33.0, 2: 6.0, 1: 15.0, 0: 25.0}) == (6.0, 2)


@pytest.mark.parametrize("psrr", [
    {0: 33.0, 1: 25.0, 2: 15.0},
    {0: 33.0, 1: 25.0, 2: 15.0, 3: 6.0, 4: 1.0},
    {0: 33.0, 1: 25.0, 2: np.nan, 3: 6.0},
    {0: 33.0, 1: "25 dB", 2: 15.0, 3: 6.0},
    {},
])
def test_worst_mode_psrr_rejects_bad_input(psrr):
    with pytest.raises(MeasureError):
        measure.worst_mode_psrr(psrr)


# Transient tone

@dataclass
class Dwell:
    mode: int
    gain_db: float
    phase_deg: float
    tau_ns: float = 1.0
    ripple: object = None

    @property
    def gain(self):
        return 10 ** (self.gain_db / 20) * np.exp(1j * np.radians(self.phase_deg))


def sample_times(stop_s, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 6e-12, size=int(stop_s / 3.5e-12 * 1.05) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop_s], stop_s)


def envelope(time, dwells):
    gain = np.zeros(len(time), dtype=complex)
    for index, dwell in enumerate(dwells):
        start = index * DWELL_S
        inside = (time >= start) & (time < start + DWELL_S)
        if index == len(dwells) - 1:
            inside |= time >= start
        since = time[inside] - start
        if index == 0:
            value = np.full(len(since), dwell.gain)
        else:
            previous = dwells[index - 1].gain
            value = dwell.gain + (previous - dwell.gain) * np.exp(-since / (dwell.tau_ns * 1e-9))
        if dwell.ripple is not None:
            value = value * dwell.ripple(since)
        gain[inside] = value
    return gain


def tone(time, dwells, source_phase_deg=0.0):
    source = SOURCE_V * np.exp(1j * np.radians(source_phase_deg))
    return np.real(envelope(time, dwells) * source * np.exp(2j * np.pi * F0_HZ * time))


def expected_settle_ns(dwells, index):
    # Judge the exact envelope on a 1 ps grid, with no demodulation
    start = index * DWELL_S
    time = start + np.arange(0, DWELL_S, 1e-12)
    gain = envelope(time, dwells)
    reference = np.mean(gain[time >= start + DWELL_S - 10e-9])
    ratio = gain / reference
    outside = np.flatnonzero((np.abs(20 * np.log10(np.abs(ratio))) > 0.5) | (np.abs(np.angle(ratio, deg=True)) > 2))
    return (time[outside[-1] + 1] - start) * 1e9


def test_demodulate_tone():
    time = sample_times(20e-9, seed=1)
    voltage = 0.3 * np.cos(2 * np.pi * F0_HZ * time + np.radians(30)) + 0.05
    centre, amplitude = measure.demodulate(time, voltage, F0_HZ)
    assert np.all(np.diff(centre) > 0)
    assert np.abs(amplitude) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(amplitude, deg=True) == pytest.approx(30, abs=0.05)


def test_demodulate_rejects_coarse_or_bad_input():
    time = sample_times(5e-9, seed=2)
    voltage = np.cos(2 * np.pi * F0_HZ * time)
    with pytest.raises(MeasureError, match="at least 32"):
        measure.demodulate(time, voltage, F0_HZ, points_per_cycle=16)
    with pytest.raises(MeasureError, match="rise strictly"):
        measure.demodulate(time[::-1], voltage, F0_HZ)
    broken = voltage.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.demodulate(time, broken, F0_HZ)
    with pytest.raises(MeasureError, match="shorter than one cycle"):
        measure.demodulate(time[:20], voltage[:20], F0_HZ)


def test_single_step_settles():
    dwells = [Dwell(0, 0.0, 0.0), Dwell(1, -8.0, 30.0, tau_ns=2.0)]
    time = sample_times(2 * DWELL_S, seed=3)
    centre, gain = measure.complex_gain(time, tone(time, dwells), F0_HZ, SOURCE_V)
    first = measure.dwell_reference(centre, gain, 0.0, DWELL_S, F0_HZ)
    edge = measure.settle_edge(centre, gain, DWELL_S, DWELL_S, F0_HZ)
    expected = expected_settle_ns(dwells, 1)
    print(f"single step: settle {edge.settle_ns:.3f} ns, expected {expected:.3f} ns")
    assert abs(first) == pytest.approx(1.0, rel=2e-3)
    assert np.angle(first, deg=True) == pytest.approx(0.0, abs=0.05)
    assert 20 * np.log10(abs(edge.reference)) == pytest.approx(-8.0, abs=0.02)
    assert np.angle(edge.reference, deg=True) == pytest.approx(30.0, abs=0.05)
    assert edge.edge_ns == pytest.approx(40.0)
    assert edge.settled
    assert edge.settle_ns == pytest.approx(expected, abs=0.1)
    assert 5.0 < expected < 15.0


def phase_ripple(since):
    # One degree at 100 MHz: the phase of mode 2 swings across +/-180 degrees
    return np.exp(1j * np.radians(1.0) * np.sin(2 * np.pi * 100e6 * since))


SEQUENCE = [
    Dwell(0, 16.0, 179.0),
    Dwell(1, 8.0, -177.0, tau_ns=1.0),
    Dwell(2, 0.0, 180.0, tau_ns=2.0, ripple=phase_ripple),
    Dwell(3, -8.6, 173.0, tau_ns=1.5),
    Dwell(0, 16.3, 178.0, tau_ns=3.0),
    Dwell(3, -8.0, 170.0, tau_ns=0.8),
    Dwell(0, 15.7, -179.0, tau_ns=2.5),
]


@pytest.mark.parametrize("source", ["amplitude", "waveform"])
def test_mode_sequence(source):
    time = sample_times(len(SEQUENCE) * DWELL_S, seed=4)
    if source == "amplitude":
        centre, gain = measure.complex_gain(time, tone(time, SEQUENCE), F0_HZ, SOURCE_V)
    else:
        # Drive with a source at +20 degrees and take the gain against its waveform
        source_v = SOURCE_V * np.cos(2 * np.pi * F0_HZ * time + np.radians(20))
        centre, gain = measure.complex_gain(time, tone(time, SEQUENCE, 20.0), F0_HZ, source_v)
    starts = [index * DWELL_S for index in range(len(SEQUENCE))]
    result = measure.mode_switching(centre, gain, starts, [dwell.mode for dwell in SEQUENCE], DWELL_S, F0_HZ)

    expected = [expected_settle_ns(SEQUENCE, index) for index in range(1, len(SEQUENCE))]
    for edge, settle in zip(result.edges, expected):
        print(f"edge at {edge.edge_ns:.0f} ns: settle {edge.settle_ns:.3f} ns, expected {settle:.3f} ns")
        assert edge.settled
        assert edge.settle_ns == pytest.approx(settle, abs=0.1)
    assert [edge.edge_ns for edge in result.edges] == pytest.approx([40, 80, 120, 160, 200, 240])
    assert result.settle_max_ns == pytest.approx(max(expected), abs=0.1)

    # Gains come from the first dwell of each mode
    for mode, dwell in zip(range(4), SEQUENCE):
        assert 20 * np.log10(abs(result.gains[mode])) == pytest.approx(dwell.gain_db, abs=0.01)
        offset = np.angle(result.gains[mode] * np.exp(-1j * np.radians(dwell.phase_deg)), deg=True)
        assert offset == pytest.approx(0.0, abs=0.05)
    assert result.step_error_db == pytest.approx(0.6, abs=0.01)
    assert result.phase_spread_deg == pytest.approx(10.0, abs=0.05)


def test_edge_that_never_settles_reports_the_dwell():
    # A 1.2 dB ripple that peaks again at the end of the dwell
    def amplitude_ripple(since):
        return 1 + 0.15 * np.cos(2 * np.pi * 150e6 * since)

    dwells = [Dwell(0, 0.0, 0.0), Dwell(1, -8.0, 0.0, ripple=amplitude_ripple)]
    time = sample_times(2 * DWELL_S, seed=5)
    centre, gain = measure.complex_gain(time, tone(time, dwells), F0_HZ, SOURCE_V)
    edge = measure.settle_edge(centre, gain, DWELL_S, DWELL_S, F0_HZ)
    assert not edge.settled
    assert edge.settle_ns == pytest.approx(40.0)


def test_step_error_and_spread_known_answer():
    gains = {
        0: 10 ** (16 / 20) * np.exp(1j * np.radians(179)),
        1: 10 ** (8 / 20) * np.exp(1j * np.radians(-179)),
        2: 10 ** (-1 / 20) * np.exp(1j * np.radians(-170)),
        3: 10 ** (-8 / 20) * np.exp(1j * np.radians(175)),
    }
    # Steps of 8, 9 and 7 dB, relative phases 0, +2, +11 and -4 degrees
    assert measure.step_error_db(gains) == pytest.approx(1.0, abs=1e-9)
    assert measure.phase_spread_deg(gains) == pytest.approx(15.0, abs=1e-9)
    del gains[2]
    with pytest.raises(MeasureError, match="mode 2"):
        measure.step_error_db(gains)


def test_dwell_outside_transient():
    time = sample_times(DWELL_S, seed=6)
    centre, gain = measure.complex_gain(time, tone(time, [Dwell(0, 0.0, 0.0)]), F0_HZ, SOURCE_V)
    with pytest.raises(MeasureError, match="outside"):
        measure.dwell_reference(centre, gain, DWELL_S, DWELL_S, F0_HZ)


# Supply current

def test_mean_current(run_ngspice):
    folder = run_ngspice(
        "* supply current\n"
        "vdd vdd 0 dc 1.8 sin(1.8 0.2 250e6)\n"
        "rload vdd 0 200\n"
        + DECK_HEAD +
        "tran 0.05n 40n\n"
        "wrdata idd.dat i(vdd)\n"
        ".endc\n.end\n")
    waves = measure.read_wrdata(folder / "idd.dat")
    # Whole periods of the ripple average to the DC current of 9 mA
    mean = measure.mean_current_a(waves.scale, waves["i(vdd)"], 10e-9, 30e-9)
    print(f"mean supply current {mean * 1e3:.4f} mA")
    assert mean == pytest.approx(-9e-3, rel=1e-3)


def test_mean_current_known_answer():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])
    assert measure.mean_current_a(time, current, 0.5, 3.5) == pytest.approx((0.75 + 4.0 + 0.75) / 3.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.mean_current_a(time, current, 0.0, 5.0)
    with pytest.raises(MeasureError, match="end after"):
        measure.mean_current_a(time, current, 2.0, 2.0)


# Bad input files

BAD_FILES = {
    "empty": ("", "empty file"),
    "blank": ("\n  \n", "empty file"),
    "no_header": (" 1.0e+09  2.0e-01  0.0e+00\n", "no header"),
    "header_only": (" frequency  v(out)  v(out)\n", "no data rows"),
    "no_vectors": (" frequency\n 1.0e+09\n", "no vector"),
    "garbled": (" time  v(out)\n 0.0e+00  1.0e+00\n 1.0e-09  1.0x+00\n", "does not parse"),
    "nan": (" time  v(out)\n 0.0e+00  1.0e+00\n 1.0e-09  nan\n", "not finite"),
    "minus_nan": (" time  v(out)\n 0.0e+00  -nan\n", "not finite"),
    "inf": (" time  v(out)\n 0.0e+00  inf\n", "not finite"),
    "short_row": (" time  v(out)  i(vdd)\n 0.0e+00  1.0e+00  2.0e-03\n 1.0e-09  1.0e+00\n", "expected 3 columns"),
    "long_row": (" time  v(out)\n 0.0e+00  1.0e+00  2.0e-03\n", "expected 2 columns"),
    "repeated_scale": (" frequency  S_1_1  S_1_1  frequency  S_2_1  S_2_1\n"
                       " 1.0e+09  0.1  0.0  1.0e+09  0.5  0.0\n", "wr_singlescale"),
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_wrdata(tmp_path, name):
    text, words = BAD_FILES[name]
    path = tmp_path / f"{name}.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        measure.read_wrdata(path)


def test_missing_files(tmp_path):
    for reader in (measure.read_wrdata, measure.read_sparameters, measure.read_noise_figure_db):
        with pytest.raises(MeasureError, match="no such file"):
            reader(tmp_path / "absent.dat")


def test_incomplete_sparameters(tmp_path):
    path = tmp_path / "sp.dat"
    path.write_text(" frequency  S_1_1  S_1_1  S_2_1  S_2_1  S_1_2  S_1_2\n"
                    " 1.0e+09  0.1  0.0  0.5  0.0  0.01  0.0\n")
    with pytest.raises(MeasureError, match="no vector 'S_2_2'"):
        measure.read_sparameters(path)
    path.write_text(" frequency  S_1_1  S_2_1  S_1_2  S_2_2\n 1.0e+09  0.1  0.5  0.01  0.1\n")
    with pytest.raises(MeasureError, match="one column"):
        measure.read_sparameters(path)


def test_noise_file_needs_inoise(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency  onoise_spectrum\n 2.4e+09  1.0e-09\n")
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        measure.read_noise_figure_db(path)


# Noise contributions from an ASCII raw file

def test_noise_contributions_known_answer(run_ngspice):
    # two equal resistors in series from a 50 ohm source: each adds half the source's noise power at the output
    folder = run_ngspice(
        "* noise shares\n"
        "vs src 0 dc 0 ac 1\n"
        "rs src in 50\n"
        "rone in mid 25\n"
        "rtwo mid out 25\n"
        "rload out 0 1e12 noisy=0\n"
        + DECK_HEAD +
        "noise v(out) vs lin 3 1e9 2e9 1\n"
        "setplot noise1\n"
        "set filetype=ascii\n"
        "write shares.raw\n"
        ".endc\n.end\n")
    raw = measure.read_raw_ascii(folder / "shares.raw")
    assert raw.scale_name == "frequency"
    assert raw.scale == pytest.approx([1e9, 1.5e9, 2e9])
    source = raw["onoise_rs"] ** 2
    assert raw["onoise_rone"] ** 2 / source == pytest.approx(0.5, rel=1e-6)
    assert raw["onoise_rtwo"] ** 2 / source == pytest.approx(0.5, rel=1e-6)
    assert measure.noise_group("onoise_rone") == "rone"
    assert measure.noise_group("onoise_rone_thermal") is None


def test_noise_group_names():
    assert measure.noise_group("onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8") == "xcore_xm1"
    assert measure.noise_group("onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id") is None
    assert measure.noise_group("onoise_r.xdut.xcore.xrb.x0.rbody") == "xcore_xrb"
    assert measure.noise_group("onoise_r.xdut.xcore.xrb.x0.rbody_thermal") is None
    assert measure.noise_group("onoise_spectrum") is None

    # drop the signal group level, keep two below it
    assert measure.noise_group("onoise.m.xdut.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8") == "xcore_xm1"
    assert measure.noise_group("onoise_r.xdut.xin.xinput.xrgbyp.x0.rbody") == "xinput_xrgbyp"
    assert measure.noise_group("onoise.m.xdut.xctrl.x12.msky130_fd_pr__pfet_01v8_hvt") == "xctrl_x12"


def test_bad_raw_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw_ascii(tmp_path / "missing.raw")
    good = ("Title: t\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
            "\t0\tfrequency\tfrequency\n\t1\tonoise_r1\tvoltage-density\nValues:\n"
            " 0\t1e9\n\t2e-9\n 1\t2e9\n\t3e-9\n")
    (tmp_path / "good.raw").write_text(good)
    assert measure.read_raw_ascii(tmp_path / "good.raw")["onoise_r1"] == pytest.approx([2e-9, 3e-9])
    for name, text in (("short", good.replace(" 1\t2e9\n\t3e-9\n", " 1\t2e9\n")),
                       ("garbled", good.replace("3e-9", "3x-9")),
                       ("nan", good.replace("3e-9", "nan")),
                       ("noheader", good.replace("No. Points: 2\n", ""))):
        (tmp_path / f"{name}.raw").write_text(text)
        with pytest.raises(MeasureError):
            measure.read_raw_ascii(tmp_path / f"{name}.raw")


def test_cycle_mean_keeps_the_level():
    # a 2.44 GHz tone on a 0.9 V level that steps up by 30 mV at 20 ns
    time = np.linspace(0, 40e-9, 40001)
    level = 0.9 + 0.03 * (time >= 20e-9)
    centre, mean = measure.cycle_mean(time, level + 0.2 * np.sin(2 * np.pi * F0_HZ * time), F0_HZ)
    before = centre < 19e-9
    after = centre > 21e-9
    assert mean[before] == pytest.approx(0.9, abs=2e-4)
    assert mean[after] == pytest.approx(0.93, abs=2e-4)
    assert centre[np.argmax(mean > 0.915)] == pytest.approx(20e-9, abs=0.05e-9)


def test_repeated_times_are_dropped():
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0, 3.0])
    values = np.array([10.0, 11.0, 12.0, 13.0, 14.0, 15.0])
    kept_time, kept = measure.drop_repeated_times(time, values)
    assert list(kept_time) == [0.0, 1.0, 2.0, 3.0]
    assert list(kept) == [10.0, 12.0, 13.0, 15.0]
    with pytest.raises(MeasureError):
        measure.drop_repeated_times(np.array([0.0, 2.0, 1.0]), values[:3])
