#-------------------------------------------------------------------------------
# test_blockparams.py    Model parameter fits on synthetic waveforms
#-------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from angmod import blockparams
from angmod.blockparams import (MeasureError, cap_ratio, circuit_text, counter_start, fit_step,
                                ktc_noise, least_gain_db, ota_devices, ota_noise, parse_figures,
                                read_columns, read_raw, swing_from_sweep)

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def integration_step(slew, tau, kick=0.48, final=-0.59, phase=470e-9, step=1e-9):
    """Kick at 2 ns, then slewing and a linear tail, continuous in slope."""
    time = np.arange(0.0, phase, step)
    peak_time = 2e-9
    height = kick - final
    knee = slew * tau
    knee_time = peak_time + (height - knee) / slew
    error = np.where(time < knee_time, height - slew * (time - peak_time),
                     knee * np.exp(-(time - knee_time) / tau))
    error = np.where(time < peak_time, height * time / peak_time, error)
    return time, final + error


def raw_text(vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: synthetic", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


# slew rate and settling time constant

@pytest.mark.parametrize("slew, tau", [(6e6, 16e-9), (12e6, 8e-9), (3e6, 30e-9)])
def test_step_fit_recovers_slew_and_tau(slew, tau):
    time, value = integration_step(slew, tau)
    found_slew, found_tau = fit_step(time, value, 0.0, time[-1])
    assert found_slew == pytest.approx(slew, rel=0.03)
    assert found_tau == pytest.approx(tau, rel=0.03)


def test_step_fit_in_either_direction():
    time, value = integration_step(6e6, 16e-9)
    slew, tau = fit_step(time, -value, 0.0, time[-1])
    assert slew == pytest.approx(6e6, rel=0.03)
    assert tau == pytest.approx(16e-9, rel=0.03)


def test_step_fit_ignores_what_lies_outside_the_phase():
    time, value = integration_step(6e6, 16e-9)
    value = value + np.where(time > 460e-9, 0.05, 0.0)
    slew, tau = fit_step(time, value, 0.0, 455e-9)
    assert tau == pytest.approx(16e-9, rel=0.03)


def test_flat_step_fails():
    time = np.linspace(0, 470e-9, 471)
    with pytest.raises(MeasureError, match="does not move"):
        fit_step(time, np.zeros_like(time), 0.0, time[-1])


def test_step_with_nan_fails():
    time, value = integration_step(6e6, 16e-9)
    value[100] = math.nan
    with pytest.raises(MeasureError, match="not a number"):
        fit_step(time, value, 0.0, time[-1])


def test_step_outside_the_record_fails():
    time, value = integration_step(6e6, 16e-9)
    with pytest.raises(MeasureError, match="points in the phase"):
        fit_step(time, value, 1e-6, 2e-6)


# kT/C noise and the capacitor ratio

def test_ktc_noise_at_85_c():
    # 4kT/(Cs OSR) gives about 28 uV rms in band at 85 C with Cs = 100 fF.
    assert ktc_noise(85.0) == pytest.approx(math.sqrt(4 * 1.380649e-23 * 358.15 / 100e-15))
    assert ktc_noise(85.0) / math.sqrt(256) == pytest.approx(27.8e-6, rel=0.01)


def test_ktc_noise_falls_with_temperature():
    assert ktc_noise(-40.0) < ktc_noise(27.0) < ktc_noise(85.0)
    with pytest.raises(MeasureError):
        ktc_noise(-300.0)


def test_cap_ratio_is_a_quarter():
    assert cap_ratio() == pytest.approx(1 / 4)


# gain and swing, worst in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_least_gain_in_either_order(order):
    levels = np.array([0.0, 0.6, -0.6])[::order]
    gains = np.array([6000.0, 5000.0, 5500.0])[::order]
    assert least_gain_db(levels, gains) == pytest.approx(20 * math.log10(5000.0))


def test_missing_gain_level_fails():
    with pytest.raises(MeasureError, match="-0.6"):
        least_gain_db([0.0, 0.6], [6000.0, 5000.0])


@pytest.mark.parametrize("order", [1, -1])
def test_swing_takes_the_nearer_side(order):
    # gain falls to 100 (40 dB) at 0.9 V on one side and 1.0 V on the other
    steps = np.arange(0.65, 1.05, 0.05)
    near = 6000.0 / (1 + np.clip(steps - 0.6, 0, None) * 59 / 0.3)
    far = 6000.0 / (1 + np.clip(steps - 0.6, 0, None) * 59 / 0.4)
    levels = np.concatenate(([0.0], order * steps, -order * steps))
    gains = np.concatenate(([6000.0], near, far))
    assert swing_from_sweep(levels, gains, floor_db=40.0) == pytest.approx(0.9, abs=0.01)


def test_swing_ignores_a_gain_that_falls_but_stays_above_the_floor():
    # 10 dB down at 0.6 V, as at fast process and low supply, is no limit
    levels = np.array([0.0, 0.6, -0.6, 0.8, -0.8])
    gains = np.array([6000.0, 1900.0, 1900.0, 50.0, 50.0])
    assert swing_from_sweep(levels, gains, floor_db=40.0) > 0.6


def test_swing_without_a_drop_fails():
    levels = np.array([0.0, 0.65, -0.65])
    with pytest.raises(MeasureError, match="did not fall"):
        swing_from_sweep(levels, np.array([6000.0, 5900.0, 5900.0]))


# OTA noise from a synthetic .noise output

NETLIST = """\
.subckt angmod_integrator vdd vss ota_p ota_n outp outn p2 sum_p
X1 xota_foldp ota_p xota_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
X2 xota_foldp xota_bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
X3 sum_p p2 topp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X4 topp botp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends angmod_integrator
"""


def test_ota_devices_by_net():
    members, pair = ota_devices(NETLIST)
    assert members == {"x1", "x2"}
    assert pair == {"x1"}


def noise_vectors(white, corner, pole, gain):
    """One pair transistor (white plus 1/f), one OTA load and one switch."""
    frequency = np.logspace(0, 9, 181)
    shape = 1 / (1 + (frequency / pole) ** 2)
    pair_thermal = white * np.sqrt(shape)
    pair_flicker = white * np.sqrt(corner / frequency * shape)
    load = 0.5 * white * np.sqrt(shape)
    switch = 0.1 * white * np.sqrt(shape)
    device = "onoise.m.xint.{}.msky130_fd_pr__nfet_01v8"
    vectors = {
        "frequency": frequency,
        device.format("x1"): np.sqrt(pair_thermal ** 2 + pair_flicker ** 2),
        device.format("x1") + ".id": pair_thermal,
        device.format("x1") + ".1overf": pair_flicker,
        device.format("x2"): load,
        device.format("x2") + ".id": load,
        device.format("x3"): switch,
        device.format("x3") + ".id": switch,
        "onoise_rsource": switch,
        "onoise_rsource_thermal": switch,
        "onoise_rsource_1overf": 0.0 * frequency,
    }
    total = np.sqrt(pair_thermal ** 2 + pair_flicker ** 2 + load ** 2 + 2 * switch ** 2)
    vectors["onoise_spectrum"] = total
    vectors["inoise_spectrum"] = total / gain
    return vectors


def test_ota_noise_figures(tmp_path):
    white, corner, pole, gain = 100e-9, 2e3, 5e6, 2.0
    output = noise_vectors(white, corner, pole, gain)
    plates = noise_vectors(white / 4, corner, pole, 1.0)
    (tmp_path / "output.raw").write_text(raw_text(output), encoding="ascii")
    (tmp_path / "plates.raw").write_text(raw_text(plates), encoding="ascii")
    members, pair = ota_devices(NETLIST)
    figures = ota_noise(read_raw(tmp_path / "output.raw"), read_raw(tmp_path / "plates.raw"),
                        members, pair, 1 / 3)

    # pair and load thermal: 1.25 white^2 over pi/2 of the pole, plus the 1/f part
    thermal = 1.25 * (white / 4) ** 2 * math.pi / 2 * pole
    flicker = (white / 4) ** 2 * corner * math.log(pole)
    assert figures["noise_ota_v"] == pytest.approx(math.sqrt(thermal + flicker), rel=0.03)
    assert figures["est_noise_ota_output_referred_v"] == pytest.approx(
        4 * 3 * figures["noise_ota_v"], rel=0.01)
    assert figures["est_noise_ota_inband_uv"] == pytest.approx(
        figures["noise_ota_v"] / 16 * 1e6)
    assert figures["est_noise_ota_density_nv"] == pytest.approx(
        math.sqrt(1.25) * white / gain * 1e9, rel=0.01)
    assert figures["est_flicker_corner_hz"] == pytest.approx(corner / 1.25, rel=0.03)
    assert figures["est_noise_input_pair_share"] > 0.5


def test_noise_without_ota_fails():
    output = noise_vectors(100e-9, 2e3, 5e6, 2.0)
    members, pair = {"x9"}, {"x9"}
    with pytest.raises(MeasureError, match="no OTA transistor"):
        ota_noise(output, output, members, pair, 1 / 3)


def test_noise_with_a_lost_generator_fails():
    output = noise_vectors(100e-9, 2e3, 5e6, 2.0)
    output["onoise_spectrum"] = output["onoise_spectrum"] * 1.5
    with pytest.raises(MeasureError, match="add up"):
        ota_noise(output, output, *ota_devices(NETLIST), 1 / 3)


def test_negative_noise_fails():
    output = noise_vectors(100e-9, 2e3, 5e6, 2.0)
    output["onoise.m.xint.x2.msky130_fd_pr__nfet_01v8.id"] = -output["onoise.m.xint.x2.msky130_fd_pr__nfet_01v8.id"]
    with pytest.raises(MeasureError, match="negative"):
        ota_noise(output, output, *ota_devices(NETLIST), 1 / 3)


# simulator output that is missing or garbled

def test_garbled_raw_fails():
    with pytest.raises(MeasureError, match="unparsed value"):
        read_raw(CASES / "garbled_noise_raw.txt")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "noise.raw")


def test_short_raw_fails(tmp_path):
    text = raw_text({"frequency": np.array([1.0, 10.0]), "onoise_spectrum": np.array([1.0, 2.0])})
    (tmp_path / "short.raw").write_text(text.rsplit("\n", 2)[0] + "\n", encoding="ascii")
    with pytest.raises(MeasureError, match="values"):
        read_raw(tmp_path / "short.raw")


def test_figures_are_read():
    text = "noise\noffset_v = -3.05176E-06\nhysteresis_v = 0\n"
    assert parse_figures(text, ["offset_v", "hysteresis_v"]) == {"offset_v": -3.05176e-6,
                                                                  "hysteresis_v": 0.0}


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="hysteresis_v"):
        parse_figures("offset_v = 1e-3\n", ["offset_v", "hysteresis_v"])


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        parse_figures("offset_v = 1.2.3e-3\n", ["offset_v"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.1 1e-9 O.2\n", encoding="ascii")
    with pytest.raises(MeasureError, match="unparsed"):
        read_columns(path, 2)


def test_table_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 0.1 0\n1e-9 0.1 1e-9\n", encoding="ascii")
    with pytest.raises(MeasureError, match="pairs"):
        read_columns(path, 2)


def test_measure_without_the_corner_fails():
    with pytest.raises(MeasureError, match="environment"):
        blockparams.measure({})


# testbench circuits reused without cell copies

@pytest.mark.parametrize("bench", ["integrator_loop.sp", "settling.sp", "comparator.sp"])
def test_circuits_hold_no_cell_copy(bench):
    text = circuit_text(blockparams.ROOT / "bench" / bench, skip=("integrator_analysis.inc",))
    assert "/cells/" not in text
    assert ".control" not in text.lower()
    assert "$ROOT" not in text
    assert ".subckt" not in text.lower()


# dither start state on either netlist

DITHER_SCHEMATIC = """\
.subckt angmod_dither vdd vss p1 p2 refp refn sum_p sum_n
XLAS firstm p1 vss vss vdd vdd first sky130_fd_sc_hd__dlxtp_1
.ends angmod_dither
"""

DITHER_EXTRACTED = """\
.subckt angmod_dither vdd vss p1 p2 refp refn sum_p sum_n
X18 first xlas_a_713_21 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends angmod_dither
"""


@pytest.mark.parametrize("cells, node", [(DITHER_SCHEMATIC, "xdither.xlas.a_560_47#"),
                                         (DITHER_EXTRACTED, "xdither.xlas_a_560_47")])
def test_counter_start_names_the_netlists_node(cells, node):
    text = counter_start(circuit_text(blockparams.ROOT / "bench" / "settling.sp"), cells)
    assert ".nodeset v(xdither." not in text.lower()
    start = [line for line in text.splitlines() if line.startswith(".ic v(xdither.")]
    assert len(start) == 1
    assert f"v({node})={{dither_start*vdd}}" in start[0]
    assert ".param dither_start = 0" in text


def test_counter_start_without_dither_fails():
    with pytest.raises(MeasureError):
        counter_start(".nodeset v(xdither.xlas.a_560_47#)=0", ".subckt other a b\n.ends other\n")
