#-------------------------------------------------------------------------------
# test_sndr.py    SNDR and the model bench on known signals
#-------------------------------------------------------------------------------

import math
import pathlib
import shutil

import numpy as np
import pytest

from angmod import model_bench, sndr
from angmod.mean import corrected_mean

CASES  = pathlib.Path(__file__).parent / "cases"
POINTS = sndr.POINTS
TONE   = 37


def noisy_sine(amplitude, sigma, tone=TONE, seed=5):
    rng = np.random.default_rng(seed)
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * tone * n / POINTS + 0.3) + rng.normal(0.0, sigma, POINTS)


def expected_sndr(amplitude, sigma, counted_bins):
    """Sine power over the white noise that falls in the counted bins."""
    return 10 * math.log10((amplitude ** 2 / 2) / (2 * sigma ** 2 * counted_bins / POINTS))


def ideal_loop(samples, vref=0.9, ratio=0.25, full_scale=0.9):
    """Bits of an ideal first-order loop, in the order of operations of the model."""
    state, decision = 0.0, -1
    bits = np.empty(samples.size)
    for n, x in enumerate(samples):
        decision = 1 if state > 0.0 else -1
        bits[n] = decision
        step = x * full_scale - decision * vref
        state = 1.0 * state + 1.0 * ratio * step - 0.0
    return bits


def write_bits(path, bits, header="bit"):
    text = "\n".join(str(int(bit > 0)) for bit in bits)
    path.write_text(f"{header}\n{text}\n", encoding="ascii")


# known signals

def averaged(amplitude, sigma, tone=TONE, band_hz=sndr.BAND_HZ, seeds=16):
    """SNDR from signal and noise powers averaged over several noise records."""
    results = [sndr.measure(sndr.spectrum(noisy_sine(amplitude, sigma, tone, seed)), band_hz)
               for seed in range(seeds)]
    signal = np.mean([result.signal_power for result in results])
    noise = np.mean([result.noise_power for result in results])
    return 10 * math.log10(signal / noise), results[0]


def test_noisy_sine_reads_its_snr():
    measured_db, measured = averaged(0.5, 1e-3)
    assert measured.tone_bin == TONE
    assert measured.band_bins == 128 + 1 - sndr.DC_BINS - (2 * sndr.SIGNAL_BINS + 1)
    assert measured.signal_power == pytest.approx(0.125, rel=0.01)
    assert measured_db == pytest.approx(expected_sndr(0.5, 1e-3, measured.band_bins), abs=0.5)


def test_halved_amplitude_reads_6_db_less():
    full = sndr.sndr_db(noisy_sine(0.5, 1e-3))
    half = sndr.sndr_db(noisy_sine(0.25, 1e-3))
    assert full - half == pytest.approx(6.02, abs=0.5)


def test_tone_near_its_bin_reads_its_snr():
    measured_db, measured = averaged(0.5, 1e-3, tone=TONE + 0.002)
    assert measured.tone_bin == TONE
    assert measured_db == pytest.approx(expected_sndr(0.5, 1e-3, measured.band_bins), abs=0.5)


@pytest.mark.parametrize("offset", [0.5, -0.1, 0.03])
def test_tone_off_its_bin_fails(offset):
    with pytest.raises(sndr.RecordError, match="off bin"):
        sndr.sndr_db(noisy_sine(0.5, 1e-3, tone=TONE + offset))


def test_wrong_tone_bin_is_caught():
    right = sndr.sndr_db(noisy_sine(0.5, 1e-3), tone_bin=TONE)
    wrong = sndr.sndr_db(noisy_sine(0.5, 1e-3), tone_bin=TONE + 8)
    assert right - wrong > 40


@pytest.mark.parametrize("band_hz", [4e3, 1e3])
def test_band_width_is_caught(band_hz):
    right_db, right = averaged(0.5, 1e-3)
    other_db, other = averaged(0.5, 1e-3, band_hz=band_hz)
    assert other.band_bins != right.band_bins
    assert other_db == pytest.approx(expected_sndr(0.5, 1e-3, other.band_bins), abs=0.5)
    assert abs(other_db - right_db) > 2.5


def test_dc_is_not_noise():
    plain = sndr.sndr_db(noisy_sine(0.5, 1e-3))
    offset = sndr.sndr_db(noisy_sine(0.5, 1e-3) + 0.2)
    assert offset == pytest.approx(plain, abs=0.1)


def test_first_order_bitstream():
    dbfs = -6.0
    amplitude = float(f"{10 ** (dbfs / 20):.12g}")
    n = np.arange(POINTS)
    bits = ideal_loop(amplitude * np.sin(2 * np.pi * TONE * n / POINTS))
    measured = sndr.measure(sndr.spectrum(bits))
    assert measured.tone_bin == TONE
    assert measured.signal_power == pytest.approx(amplitude ** 2 / 2, rel=0.02)
    # White-noise theory gives 62.8 dB here; the loop's own patterns move it by a few dB.
    assert 58 < measured.sndr_db < 72


# sweeps

@pytest.mark.parametrize("order", [1, -1])
def test_peak_in_both_orders(order):
    amplitudes, values = [-6.0, -2.0][::order], [65.0, 71.5][::order]
    assert sndr.peak(amplitudes, values) == (71.5, -2.0)


def test_peak_of_bad_sweeps_fails():
    with pytest.raises(sndr.RecordError):
        sndr.peak([], [])
    with pytest.raises(sndr.RecordError):
        sndr.peak([-6.0, -2.0], [65.0, float("nan")])
    with pytest.raises(sndr.RecordError):
        sndr.peak([-6.0], [65.0, 70.0])


def test_amplitude_names():
    assert sndr.amplitude_name(-6.0) == "m6p0"
    assert sndr.amplitude_name(-0.5) == "m0p5"
    assert sndr.amplitude_name(-60) == "m60p0"


# records that must fail

def test_record_reads_back(tmp_path):
    path = tmp_path / "bits.txt"
    bits = np.where(np.arange(POINTS) % 3 == 0, 1.0, -1.0)
    write_bits(path, bits)
    read, = sndr.read_bits(path)
    assert np.array_equal(read, bits)


def test_missing_record_fails(tmp_path):
    with pytest.raises(sndr.RecordError, match="cannot read"):
        sndr.read_bits(tmp_path / "none.txt")


def test_short_record_fails(tmp_path):
    path = tmp_path / "bits.txt"
    write_bits(path, np.ones(POINTS - 1))
    with pytest.raises(sndr.RecordError, match="needed"):
        sndr.read_bits(path)
    with pytest.raises(sndr.RecordError, match="needed"):
        sndr.spectrum(np.ones(POINTS - 1))


def test_garbled_record_fails():
    with pytest.raises(sndr.RecordError, match="unparsed"):
        sndr.read_bits(CASES / "garbled_bits.txt", points=4)


def test_bit_other_than_0_or_1_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("bit\n1\n0\n2\n1\n", encoding="ascii")
    with pytest.raises(sndr.RecordError, match="row 3"):
        sndr.read_bits(path, points=4)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "bits.txt"
    write_bits(path, np.ones(8), header="bit state_v")
    with pytest.raises(sndr.RecordError, match="columns"):
        sndr.read_bits(path, points=8)


# parameter files

def test_parameter_file_reads(tmp_path):
    values = model_bench.read_parameters(CASES / "model_typical.params")
    model, others = model_bench.split_parameters(values)
    assert model["dc_gain_db"] == 73.8
    assert set(model) == set(model_bench.PARAMETERS)
    assert others == {}


def test_garbled_parameter_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("vref_v = 0.9\ntau_s = 15 ns\n", encoding="ascii")
    with pytest.raises(model_bench.BenchError, match="line 2"):
        model_bench.read_parameters(path)


def test_parameters_without_dither_turn_it_off():
    values = model_bench.read_parameters(CASES / "model_typical.params")
    del values["dither_period"], values["dither_step_v"]
    values["est_noise_ota_inband_uv"] = 18.0
    model, others = model_bench.split_parameters(values)
    assert model["dither_period"] == 0 and model["dither_step_v"] == 0
    assert others == {"est_noise_ota_inband_uv": 18.0}
    values["dither_period"] = 4
    with pytest.raises(model_bench.BenchError, match="dither_step_v"):
        model_bench.split_parameters(values)


def test_missing_parameter_fails():
    values = model_bench.read_parameters(CASES / "model_typical.params")
    del values["slew_v_per_s"]
    with pytest.raises(model_bench.BenchError, match="slew_v_per_s"):
        model_bench.split_parameters(values)


# the model in Icarus

@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    folder = str(tmp_path_factory.mktemp("model"))
    return folder, model_bench.compile_testbench(folder, [model_bench.MODEL, model_bench.TESTBENCH], "model_tb")


def test_ideal_model_matches_the_loop_equation(testbench):
    folder, image = testbench
    bits = model_bench.sine_run(image, folder, str(CASES / "model_ideal.params"), -6.0, 1)
    amplitude = float(f"{10 ** (-6.0 / 20):.12g}")
    n = np.arange(-model_bench.SETTLE_CLOCKS, POINTS)
    reference = ideal_loop(amplitude * np.sin(2 * np.pi * 37.0 * n / POINTS))[-POINTS:]
    assert np.count_nonzero(bits != reference) == 0


@pytest.mark.parametrize("name, tolerance", [("ideal", 1e-6), ("typical", 1e-3)])
def test_dc_run_gives_the_corrected_mean(testbench, tmp_path, name, tolerance):
    folder, image = testbench
    values = model_bench.read_parameters(CASES / f"model_{name}.params")
    values.update(dither_period=4, dither_step_v=0.026)
    params = tmp_path / "model.params"
    model_bench.write_parameters(params, values, "a test")
    for level in (-0.37, 0.3):
        bits, states = model_bench.dc_run(image, folder, str(params), level, 32, 128, 7)
        mean = corrected_mean(bits, states[0], states[-1], 1 / values["cap_ratio"], 0.9)
        assert mean == pytest.approx(level, abs=tolerance)
        assert abs(bits.mean() - level) > 2 * tolerance


def run_with(testbench, tmp_path, dbfs, **changes):
    folder, image = testbench
    values = model_bench.read_parameters(CASES / "model_typical.params")
    values.update(changes)
    params = tmp_path / "model.params"
    model_bench.write_parameters(params, values, "a test")
    return sndr.sndr_db(model_bench.sine_run(image, folder, str(params), dbfs, 3), tone_bin=TONE)


def test_model_noise_reads_its_snr(testbench, tmp_path):
    # 20 mV a sample, averaged over OSR 256, against a -6 dBFS sine: the
    # counted bins hold 119 of the band's 128.
    sigma_in_band = 0.02 / math.sqrt(256) * math.sqrt(119 / 128)
    amplitude = 0.9 * 10 ** (-6 / 20)
    expected = 20 * math.log10(amplitude / math.sqrt(2) / sigma_in_band)
    measured = run_with(testbench, tmp_path, -6.0, noise_ktc_v=0.02, noise_ota_v=0.0)
    assert measured == pytest.approx(expected, abs=1.0)


def test_slow_slewing_collapses_the_loop(testbench, tmp_path):
    # 1.5 V/us leaves about 0.6 V of the largest kicked step unslewed.
    assert run_with(testbench, tmp_path, -6.0) > 60
    assert run_with(testbench, tmp_path, -6.0, slew_v_per_s=1.5e6) < 30


def test_unknown_model_parameter_fails(testbench, tmp_path):
    folder, image = testbench
    path = tmp_path / "model.params"
    path.write_text("vref_v = 0.9\ngain_db = 70\n", encoding="ascii")
    with pytest.raises(model_bench.BenchError, match="unknown parameter"):
        model_bench.sine_run(image, folder, str(path), -6.0, 1)
