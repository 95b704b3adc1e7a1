#-------------------------------------------------------------------------------
# model_bench.py    Amplitude sweep of the loop model at one corner
#-------------------------------------------------------------------------------
"""Runs the real-number loop model over an amplitude sweep and prints SNDR.

Parameters come from the block benches of the corner (angmod.blockparams) or
from a file given with --params. Output goes to --out or $SIGNOFF_DIR. Exits
non-zero when any step fails or a figure was not measured.
"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time

import numpy as np

from angmod import sndr

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), "..", ".."))

MODEL       = "model/angmod_model.sv"
TESTBENCH   = "tb/angmod_model_tb.sv"
NEAR_ZERO   = "tb/angmod_near_zero_tb.sv"
DECIMATOR   = "rtl/angmod_sinc2.sv"
CLOCK_GATE  = "rtl/angmod_clock_gate.sv"

PARAMETERS = (
    "vref_v", "cap_ratio", "dc_gain_db", "slew_v_per_s", "tau_s", "phase_s",
    "tau_sample_s", "sample_s", "swing_v", "noise_ktc_v", "noise_ota_v",
    "offset_v", "hysteresis_v", "dither_period", "dither_step_v",
)
OPTIONAL_PARAMETERS = ("kick_ratio",)

# A circuit without a dither cell reports no dither, which the model takes as
# off. The two names are still written and printed, so the run shows it.
NO_DITHER = {"dither_period": 0.0, "dither_step_v": 0.0}

# Sweep in dBFS, denser near the peak
AMPLITUDES_DBFS = (-60.0, -50.0, -40.0, -30.0, -20.0, -12.0, -8.0, -6.0,
                   -5.0, -4.0, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5)
TONE_BIN        = 37
SETTLE_CLOCKS   = 1024
FIRST_SEED      = 101
RUN_LIMIT_S     = 120       # one sine run
SWEEP_LIMIT_S   = 2400      # the near-zero sweep
SPECTRUM_FILE   = "model_spectrum.txt"


class BenchError(RuntimeError):
    """Raised when a step of the bench fails."""


#---------------------------------------------------------------- parameters

def read_parameters(path):
    """Parameter file of 'name = value' lines; '#' starts a comment line."""
    values = {}
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not equals or not name.isidentifier() or not math.isfinite(number_value):
            raise BenchError(f"{path} line {number} is not 'name = value': {text}")
        values[name] = number_value
    return values


def split_parameters(values):
    """Model parameters, checked for completeness, and the other figures."""
    values = {**NO_DITHER, **values} if not any(name in values for name in NO_DITHER) else values
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"parameters missing: {', '.join(missing)}")
    known = PARAMETERS + OPTIONAL_PARAMETERS
    model = {name: float(values[name]) for name in known if name in values}
    others = {name: value for name, value in values.items() if name not in known}
    for name, value in list(model.items()) + list(others.items()):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"parameter {name} is not a number: {value!r}")
    return model, others


def corner_parameters(environ):
    try:
        from angmod import blockparams
    except ImportError as error:
        raise BenchError(f"no block parameters for the corner ({error}); give --params") from error
    try:
        return blockparams.measure(environ)
    except blockparams.MeasureError as error:
        raise BenchError(f"block parameters: {error}") from error


def write_parameters(path, model, source):
    with open(path, "w", encoding="ascii") as stream:
        stream.write(f"# Written by angmod.model_bench from {source}\n")
        for name, value in model.items():
            stream.write(f"{name:<14s}= {value:.9g}\n")


#---------------------------------------------------------------- simulation

def run(command, folder, log_name, limit_s=RUN_LIMIT_S):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=limit_s, check=False)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran longer than {limit_s} s") from error
    with open(os.path.join(folder, log_name), "w", encoding="utf-8") as stream:
        stream.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr \
            or "ERROR" in result.stdout + result.stderr:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{command[0]} failed ({result.returncode}): " + " | ".join(tail))
    return result.stdout


def compile_testbench(folder, sources, name):
    for source in sources:
        if not os.path.isfile(os.path.join(ROOT, source)):
            raise BenchError(f"{source} not found")
    image = os.path.join(folder, name + ".vvp")
    run(["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, source) for source in sources],
        folder, name + ".compile.log")
    return image


def sine_run(image, folder, params_path, dbfs, seed):
    name = f"sine_{sndr.amplitude_name(dbfs)}"
    record = os.path.join(folder, name + ".txt")
    run(["vvp", "-n", image, f"+params={params_path}", f"+seed={seed}", "+mode=sine",
         f"+amplitude={10.0 ** (dbfs / 20.0):.12g}", f"+bin={TONE_BIN}", f"+length={sndr.POINTS}",
         f"+settle={SETTLE_CLOCKS}", f"+record={sndr.POINTS}", f"+out={record}"],
        folder, name + ".log")
    bits, = sndr.read_bits(record, sndr.POINTS)
    os.remove(record)
    return bits


def dc_run(image, folder, params_path, level, settle, count, seed):
    """Bits d[settle] .. d[settle+count-1] and the count + 1 states at their decisions."""
    name = f"dc_{level:+.6f}".replace("+", "p").replace("-", "m").replace(".", "_")
    record = os.path.join(folder, name + ".txt")
    run(["vvp", "-n", image, f"+params={params_path}", f"+seed={seed}", "+mode=dc",
         f"+dc={level:.12g}", f"+settle={settle}", f"+record={count}", f"+out={record}"],
        folder, name + ".log")
    bits, states = sndr.read_bits(record, count + 1, columns=("bit", "state_v"))
    if bits.size != count + 1:
        raise BenchError(f"{record}: {bits.size} rows, {count + 1} expected")
    return bits[:count], states


#---------------------------------------------------------------- spectrum

def write_spectrum(path, spectrum_, dbfs, measurement):
    """Every bin up to twice the band, then log-spaced averages up to fs/2."""
    power = spectrum_.power
    reference = 0.5
    rows = [(k * spectrum_.bin_hz, power[k]) for k in range(1, 2 * sndr.band_edge_bin(spectrum_) + 1)]
    start = rows[-1][0] / spectrum_.bin_hz + 1
    edges = np.unique(np.geomspace(start, power.size, 120).astype(int))
    for low, high in zip(edges[:-1], edges[1:]):
        rows.append((0.5 * (low + high - 1) * spectrum_.bin_hz, float(np.mean(power[low:high]))))
    with open(path, "w", encoding="ascii") as stream:
        stream.write(f"# Written by angmod.model_bench: Hann-windowed spectrum of the model at "
                     f"{dbfs:.1f} dBFS, SNDR {measurement.sndr_db:.2f} dB in {sndr.BAND_HZ:g} Hz\n")
        stream.write("frequency_hz power_dbfs\n")
        for frequency, value in rows:
            stream.write(f"{frequency:.6g} {10.0 * math.log10(max(value, 1e-30) / reference):.2f}\n")


#---------------------------------------------------------------- near-zero words

def near_zero(folder, params_path):
    missing = [path for path in (NEAR_ZERO, DECIMATOR, CLOCK_GATE) if not os.path.isfile(os.path.join(ROOT, path))]
    if missing:
        raise BenchError(f"near-zero sweep not run: {', '.join(missing)} not in the tree")
    image = compile_testbench(folder, [MODEL, CLOCK_GATE, DECIMATOR, NEAR_ZERO], "near_zero")
    output = run(["vvp", "-n", image, f"+params={params_path}", "+seed=1"], folder, "near_zero.log",
                 SWEEP_LIMIT_S)
    found = []
    for name in ("near_zero_lsb", "near_zero_input", "state_peak_nominal_v", "state_peak_plus_v",
                 "state_peak_minus_v", "state_peak_v"):
        lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
        if len(lines) != 1:
            raise BenchError(f"near-zero testbench printed no single {name} line")
        found.append(lines[0])
    return "\n".join(found)


#---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file in place of the block benches")
    parser.add_argument("--out", help="output folder (default $SIGNOFF_DIR)")
    parser.add_argument("--amplitudes", help="comma-separated amplitudes in dBFS")
    parser.add_argument("--no-near-zero", action="store_true", help="skip the near-zero sweep (fails the run)")
    options = parser.parse_args(argv)

    folder = options.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ERROR no output folder: give --out or set SIGNOFF_DIR")
        return 1
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    started = time.process_time()
    status = 0

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")
        if options.params:
            values, source = read_parameters(options.params), options.params
        else:
            values, source = corner_parameters(os.environ), "the block benches of corner " \
                + os.environ.get("SIGNOFF_CORNER", "unknown")
        model, others = split_parameters(values)
        params_path = os.path.join(folder, "model.params")
        write_parameters(params_path, model, source)
        for name, value in list(others.items()) + list(model.items()):
            print(f"{name} = {value:.6g}")

        amplitudes = AMPLITUDES_DBFS
        if options.amplitudes:
            amplitudes = tuple(float(text) for text in options.amplitudes.split(","))
        image = compile_testbench(folder, [MODEL, TESTBENCH], "model_tb")
        spectra, results = {}, []
        for dbfs in amplitudes:
            bits = sine_run(image, folder, params_path, dbfs, FIRST_SEED + round(-10 * dbfs))
            spectra[dbfs] = sndr.spectrum(bits)
            measurement = sndr.measure(spectra[dbfs], tone_bin=TONE_BIN)
            results.append(measurement.sndr_db)
            print(f"sndr_db_{sndr.amplitude_name(dbfs)} = {measurement.sndr_db:.2f}")

        best, best_dbfs = sndr.peak(amplitudes, results)
        print(f"peak_sndr_db = {best:.2f}")
        print(f"peak_amplitude_dbfs = {best_dbfs:.1f}")
        write_spectrum(os.path.join(folder, SPECTRUM_FILE), spectra[best_dbfs], best_dbfs,
                       sndr.measure(spectra[best_dbfs], tone_bin=TONE_BIN))
    except (BenchError, sndr.RecordError, ValueError) as error:
        print(f"ERROR {error}")
        return 1

    if options.no_near_zero:
        print("ERROR near-zero sweep skipped on request")
        status = 1
    else:
        try:
            print(near_zero(folder, params_path))
        except BenchError as error:
            print(f"ERROR {error}")
            status = 1

    children = os.times()
    print(f"model_cpu_s = {time.process_time() - started + children.children_user:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
