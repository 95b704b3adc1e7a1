#-------------------------------------------------------------------------------
# blockparams.py    Model parameters from block testbenches at a corner
#-------------------------------------------------------------------------------
"""Parameters of the real-number model, measured on the blocks at one corner.

Run as a command testbench from the project's root. The decks include the
corner's $SIGNOFF_HEADER and the listed cells from $SIGNOFF_NETLIST (the
extracted integrator, the comparator and clock generator schematics), and
reuse the circuits of the loop, settling and comparator testbenches. Noise
figures are estimates from .noise and kT/C.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

#------------------------------------------------------------- Design values

OSR          = 256
VREF         = 0.9             # V, differential
UNIT_CAP     = 50e-15          # F, one cap_mim_m3_1 unit of angmod_caps
CS_UNITS     = 2
CI_UNITS     = 8
DITHER_PERIOD = 4              # clocks, the two-stage Johnson counter of angmod_dither
BOLTZMANN    = 1.380649e-23    # J/K

#------------------------------------------------------------- Search settings

GAIN_LEVELS      = (0.0, 0.6, -0.6)    # V differential, as the loop testbench
SWING_STEP       = 0.05                # V differential
SWING_LIMIT      = 1.6                 # V differential
SWING_FLOOR_DB   = 40.0                # dB, where the integrator leaks 0.3% a cycle
SAMPLER_LEVELS   = (0.45, 0.6, 0.75, 0.9, 1.0, 1.1, 1.2, 1.35)    # V per side
SAMPLER_FREQ     = 10e6                # Hz
NOISE_START      = 1.0                 # Hz
NOISE_STOP       = 1e9                 # Hz
FLOOR_FREQ       = 1e3                 # Hz, where the thermal floor is read
OFFSET_WINDOW    = 0.05                # V
HYSTERESIS_SPAN  = 0.005               # V either side of the offset
RESOLUTION       = 10e-6               # V
EDGE_GUARD       = 5e-9                # s


class MeasureError(RuntimeError):
    """Raised when a simulation fails or its output cannot be read."""


#------------------------------------------------------------- Pure computations

def cap_ratio():
    """Cs/Ci from the unit counts of the capacitor cell."""
    return CS_UNITS / CI_UNITS


def ktc_noise(temp_c, cs=CS_UNITS * UNIT_CAP):
    """kT/C noise per sample at the differential input, sqrt(4kT/Cs), in V rms."""
    kelvin = temp_c + 273.15
    if not (kelvin > 0 and cs > 0):
        raise MeasureError(f"temperature {temp_c} C or Cs {cs} F out of range")
    return math.sqrt(4 * BOLTZMANN * kelvin / cs)


def fit_step(time, value, start, end, slew_band=(0.3, 0.8), tail_band=(1e-3, 2e-2)):
    """Slew rate (V/s) and linear settling time constant (s) of one step.

    The error against the value at the end is taken from its largest point
    (the kick at the start of the phase). The slew rate is the slope of a
    line fitted where the error lies within slew_band of that peak, and tau
    comes from a fit of the log of the slope where it lies within tail_band.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("step waveform: time and value differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("step waveform holds a value that is not a number")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 20:
        raise MeasureError(f"step waveform has {np.count_nonzero(inside)} points in the phase")
    time, value = time[inside], value[inside]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("step waveform time is not increasing")

    error = value - value[-1]
    peak = int(np.argmax(np.abs(error)))
    height = abs(error[peak])
    if height <= 0:
        raise MeasureError("step waveform does not move")

    # Only the approach from the peak counts, up to the first sign change.
    sign = np.sign(error[peak])
    after = sign * error[peak:]
    crossing = np.flatnonzero(after <= 0)
    stop = peak + (int(crossing[0]) if crossing.size else after.size)
    approach_time = time[peak:stop]
    fraction = sign * error[peak:stop] / height

    # Slew
    slewing = (fraction >= slew_band[0]) & (fraction <= slew_band[1])
    if np.count_nonzero(slewing) < 3:
        raise MeasureError("too few points in the slewing part of the step")
    slope = np.polyfit(approach_time[slewing], fraction[slewing] * height, 1)[0]
    if slope >= 0:
        raise MeasureError("step error does not fall while slewing")
    slew = -slope

    # Linear settling tail
    # The decay is fitted to the slope rather than to the error, so that a
    # step not quite settled at the end of the phase gives the same tau.
    tail = (fraction >= tail_band[0]) & (fraction <= tail_band[1])
    if np.count_nonzero(tail) < 5:
        raise MeasureError("too few points in the settling tail of the step")
    approach_slope = -sign * np.gradient(value, time)[peak:stop][tail]
    if np.any(approach_slope <= 0):
        raise MeasureError("step error does not fall steadily in the tail")
    decay = np.polyfit(approach_time[tail], np.log(approach_slope), 1)[0]
    if decay >= 0:
        raise MeasureError("step error does not decay in the tail")
    return slew, -1.0 / decay


def parse_figures(text, names):
    """Values of 'name = number' lines; every name must appear with a number."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"unparsed figure line: {line.strip()}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"simulation printed no {', '.join(missing)}")
    for name, number in found.items():
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not a number")
    return found


def read_columns(path, count):
    """Time and value columns of a wrdata table of count vectors."""
    try:
        rows = Path(path).read_text(encoding="ascii").split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    rows = [row.split() for row in rows if row.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: no rows")
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row: {error}") from error
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise MeasureError(f"{path}: rows do not hold {count} time and value pairs")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value that is not a number")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def read_raw(path):
    """Vectors of an ASCII raw file with real values, by name."""
    try:
        lines = Path(path).read_text(encoding="ascii").split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, text = lines[index].partition(":")
        header[key.strip()] = text.strip()
        index += 1
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no variable or point count") from error
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {header.get('Flags')!r}, real values expected")
    names = []
    for line in lines[index + 1: index + 1 + variables]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasureError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1])
    values_at = index + 1 + variables
    if len(names) != variables or values_at >= len(lines) or lines[values_at].strip() != "Values:":
        raise MeasureError(f"{path}: variable list is incomplete")
    fields = " ".join(lines[values_at + 1:]).split()
    if len(fields) != points * (variables + 1):
        raise MeasureError(f"{path}: {len(fields)} values, {points * (variables + 1)} expected")
    try:
        table = np.array(fields, dtype=float).reshape(points, variables + 1)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value: {error}") from error
    if np.any(table[:, 0] != np.arange(points)):
        raise MeasureError(f"{path}: point numbers out of order")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def ota_devices(netlist):
    """Transistors of the OTA in the extracted integrator, and its input pair.

    Extraction flattens the cell, so a transistor counts as the OTA's when a
    drain, gate or source sits on one of the OTA's inner nets (xota_*). The
    input pair has its gate on ota_p or ota_n.
    """
    inside = False
    members, pair = set(), set()
    for line in netlist.splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "angmod_integrator"
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x") and len(fields) >= 6 and "fet" in fields[5]:
            drain, gate, source = fields[1:4]
            if any(net.startswith("xota_") for net in (drain, gate, source)):
                members.add(fields[0])
                if gate in ("ota_p", "ota_n"):
                    pair.add(fields[0])
    if not members or not pair:
        raise MeasureError("no OTA transistors found in the integrator netlist")
    return members, pair


def integrate(frequency, density_squared):
    """Integral of a power spectral density by the trapezoid rule."""
    return float(np.trapezoid(density_squared, frequency))


def log_crossing(frequency, first, second):
    """Lowest frequency where first falls to second, interpolated in log-log."""
    ratio = np.log(first) - np.log(second)
    below = np.flatnonzero(ratio <= 0)
    if ratio[0] <= 0 or below.size == 0:
        raise MeasureError("flicker and thermal densities do not cross in the sweep")
    k = int(below[0])
    weight = ratio[k - 1] / (ratio[k - 1] - ratio[k])
    return float(math.exp(math.log(frequency[k - 1]) + weight * math.log(frequency[k] / frequency[k - 1])))


def ota_spectra(vectors, members, pair):
    """OTA thermal, flicker and input-pair power spectra of one .noise run.

    Each transistor's generators are summed in power. A vector with
    generators of its own is a device total, so only the leaves are summed,
    and together they must give the total noise.
    """
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"noise output has no {name}")
    frequency = vectors["frequency"]
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("noise frequency sweep is not increasing")

    # Transistors name their generators name.id, name.1overf and so on, and
    # resistors name_thermal and name_1overf.
    names = [name for name in vectors
             if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    parents = {name.rsplit(".", 1)[0] for name in names if name.startswith("onoise.")}
    parents |= {name.rsplit("_", 1)[0] for name in names if name.endswith(("_thermal", "_1overf"))}
    device_pattern = re.compile(r"^onoise\.m\.xint\.(x\d+)\.")
    thermal = np.zeros_like(frequency)
    flicker = np.zeros_like(frequency)
    paired = np.zeros_like(frequency)
    everything = np.zeros_like(frequency)
    seen = set()
    for name in names:
        if name in parents:
            continue
        density = vectors[name]
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise MeasureError(f"noise of {name} is negative or not a number")
        power = density ** 2
        everything += power
        match = device_pattern.match(name)
        if match is None or match.group(1) not in members:
            continue
        device = match.group(1)
        seen.add(device)
        if name.endswith(".1overf"):
            flicker += power
        else:
            thermal += power
        if device in pair:
            paired += power
    if not seen:
        raise MeasureError("noise output names no OTA transistor")
    if not pair <= seen:
        raise MeasureError("noise output lacks an input-pair transistor")

    total = vectors["onoise_spectrum"] ** 2
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise MeasureError("output noise is zero or not a number")
    closure = integrate(frequency, everything) / integrate(frequency, total)
    if abs(closure - 1) > 0.02:
        raise MeasureError(f"generators add up to {closure:.3f} of the total noise")
    ota_power = integrate(frequency, thermal + flicker)
    if not ota_power > 0:
        raise MeasureError("the OTA makes no noise")
    pair_share = integrate(frequency, paired) / ota_power
    if not pair_share > 0.1:
        raise MeasureError(f"input pair carries {pair_share:.3f} of the OTA noise")
    return {"frequency": frequency, "thermal": thermal, "flicker": flicker, "total": total,
            "ota_power": ota_power, "pair_share": pair_share,
            "gain_squared": total / vectors["inoise_spectrum"] ** 2}


def ota_noise(output, plates, members, pair, ratio):
    """OTA noise figures from .noise at the outputs and at the top plates of Cs.

    When p2 opens, Cs leaves the summing node and takes with it the charge
    Cs times its top plate's noise at that instant, while the rest of the
    summing node's charge stays on Ci. The noise per sample at the
    differential input is then the OTA's share of the differential top-plate
    noise in phase 2, integrated over the whole sweep (far past the loop's
    unity-gain frequency):
        noise_ota_v = sqrt(integral of S_ota,top df).
    The output noise referred back through the signal gain Cs/Ci,
        sqrt(integral of S_ota,out df) / (Cs/Ci),
    is larger by about (Cs + Ci + Cp)/Cs and is printed beside it. The
    density and flicker corner are referred to the OTA's own differential
    input through the noise gain, onoise/inoise of the output run.
    """
    at_output = ota_spectra(output, members, pair)
    at_plates = ota_spectra(plates, members, pair)
    frequency = at_output["frequency"]
    thermal_in = at_output["thermal"] / at_output["gain_squared"]
    floor = math.sqrt(float(np.interp(math.log(FLOOR_FREQ), np.log(frequency), thermal_in)))
    corner = log_crossing(frequency, at_output["flicker"], at_output["thermal"])
    sampled = math.sqrt(at_plates["ota_power"])
    return {
        "noise_ota_v": sampled,
        "est_noise_ota_inband_uv": sampled / math.sqrt(OSR) * 1e6,
        "est_noise_ota_output_referred_v": math.sqrt(at_output["ota_power"]) / ratio,
        "est_noise_ota_density_nv": floor * 1e9,
        "est_flicker_corner_hz": corner,
        "est_noise_ota_share": at_output["ota_power"] / integrate(frequency, at_output["total"]),
        "est_noise_input_pair_share": at_output["pair_share"],
    }


def least_gain_db(levels, gains, wanted=GAIN_LEVELS):
    """Least DC gain in dB over the wanted differential levels of a sweep."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    least = math.inf
    for level in wanted:
        found = gains[np.isclose(levels, level)]
        if found.size != 1:
            raise MeasureError(f"the gain was not read once at {level} V differential")
        if not found[0] > 0:
            raise MeasureError(f"gain at {level} V differential is not positive")
        least = min(least, float(found[0]))
    return 20 * math.log10(least)


def swing_from_sweep(levels, gains, floor_db=SWING_FLOOR_DB):
    """Least differential level on either side where the gain falls to floor_db.

    levels holds a run of levels of each sign in increasing magnitude, and 0,
    whose gain must lie above the floor.
    """
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.shape != gains.shape or np.any(gains <= 0):
        raise MeasureError("gain sweep holds a gain that is not positive")
    at_zero = gains[levels == 0]
    if at_zero.size != 1:
        raise MeasureError("gain sweep has no single point at 0 V")
    if 20 * math.log10(at_zero[0]) <= floor_db:
        raise MeasureError(f"gain at 0 V is not above {floor_db} dB")
    edges = []
    for sign in (1, -1):
        side = np.flatnonzero(np.sign(levels) == sign)
        order = side[np.argsort(np.abs(levels[side]))]
        magnitude = np.concatenate(([0.0], np.abs(levels[order])))
        decibels = 20 * np.log10(np.concatenate((at_zero, gains[order])))
        below = np.flatnonzero(decibels <= floor_db)
        if below.size == 0:
            raise MeasureError(f"gain did not fall to {floor_db} dB on the {'+' if sign > 0 else '-'} side")
        k = int(below[0])
        weight = (decibels[k - 1] - floor_db) / (decibels[k - 1] - decibels[k])
        edges.append(magnitude[k - 1] + weight * (magnitude[k] - magnitude[k - 1]))
    return min(edges)


#------------------------------------------------------------- Decks

def circuit_text(path, skip=(), top=True):
    """Netlist of a testbench without its title, control block or cell copies.

    Includes of bench/ files are inlined, those named in skip are dropped,
    and includes of cells/ are dropped because $SIGNOFF_NETLIST holds the
    corner's cells.
    """
    lines = Path(path).read_text(encoding="ascii").splitlines()
    if top:
        lines = lines[1:]
    kept = []
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control") or word == ".end":
            break
        if word.startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"").replace("$ROOT", str(ROOT))
            if "/cells/" in target or Path(target).name in skip:
                continue
            kept.append(circuit_text(target, skip, top=False))
            continue
        if "$ROOT" in line:
            raise MeasureError(f"{path}: unexpected $ROOT in {line.strip()!r}")
        kept.append(line)
    return "\n".join(kept)


def counter_start(body, cells):
    """The settling circuit with the dither counter's start state as an .ic.

    The testbench sets the slave latches' storage node as nodesets under both
    its kit-cell and its extracted name. Here the node of the netlist at hand
    takes an .ic whose value follows dither_start, so that alterparam can
    start the counter in either state.
    """
    dither = re.search(r"^\.subckt\s+angmod_dither\s.*?^\.ends", cells,
                       re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not dither:
        raise MeasureError("the netlist has no angmod_dither")
    flat = "dlxtp" not in dither.group(0).lower()
    kept = []
    replaced = False
    skipping = False
    for line in body.splitlines():
        if line.lower().startswith(".nodeset v(xdither."):
            replaced = skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        kept.append(line)
    if not replaced:
        raise MeasureError("the settling circuit sets no dither start state")
    nodes = [f"xdither.{latch}_a_560_47" if flat else f"xdither.{latch}.a_560_47#"
             for latch in ("xlas", "xlbs")]
    kept.append(".param dither_start = 0")
    kept.append(".ic " + " ".join(f"v({node})={{dither_start*vdd}}" for node in nodes))
    return "\n".join(kept)


def deck(title, header, netlist, body, control, extra=""):
    return "\n".join([title, f".include {header}", extra, f".include {netlist}", body,
                      ".control", control, ".endc", ".end", ""])


LOOP_CONTROL = """\
set num_threads=1
set filetype=ascii
let g0 = 0
let gain = 0
let level = 0
let vd = 0
let cmerr = 0
let tau = 0
let tau_worst = 0
let level_worst = 0
let bottom = 0

* Gain at the loop testbench's levels
alterparam vdm = 1
foreach target {gain_levels}
  alterparam vdiff = $target
  reset
  op
  let cmerr = abs(0.5*(v(outp) + v(outn)) - v(vcm))
  if cmerr > 5m
    echo "ERROR output common mode off vcm by $&cmerr V at $target V differential"
    quit 1
  end
  ac dec 1 1 10
  let adm = abs((v(outp) - v(outn))/(v(ota_p) - v(ota_n)))
  let gain = adm[0]
  echo "gain_at $target $&gain"
  if $target = 0
    let g0 = gain
  end
end

* Swing, outward from 0.6 V until the gain has fallen to {floor_db} dB
foreach side 1 -1
  let level = 0.6
  let gain = g0
  while gain > {floor_gain}
    let level = level + {swing_step}
    if level > {swing_limit}
      echo "ERROR gain holds beyond {swing_limit} V differential"
      quit 1
    end
    let vd = $side*level
    alterparam vdiff = $&vd
    reset
    op
    let cmerr = abs(0.5*(v(outp) + v(outn)) - v(vcm))
    if cmerr > 5m
      echo "ERROR output common mode off vcm by $&cmerr V at $&vd V differential"
      quit 1
    end
    ac dec 1 1 10
    let adm = abs((v(outp) - v(outn))/(v(ota_p) - v(ota_n)))
    let gain = adm[0]
    echo "gain_at $&vd $&gain"
  end
end

* OTA noise in phase 2 at 0 V
* KLU cannot run .noise, so the deck selects Sparse after the header.
alterparam vdiff = 0
alterparam vdm = 0
reset
op
let cmerr = abs(0.5*(v(outp) + v(outn)) - v(vcm))
if cmerr > 5m
  echo "ERROR output common mode off vcm by $&cmerr V before .noise"
  quit 1
end
* The deck's .save lines would leave .noise nothing to write.
save all
noise v(outp,outn) vprp dec 20 {noise_start} {noise_stop} 1
setplot previous
write noise_output.raw
noise v(xint.topp,xint.topn) vprp dec 20 {noise_start} {noise_stop} 1
setplot previous
write noise_plates.raw
echo "noise_written = 1"

* Sampler time constant in phase 1, at each input level
* The ratio of the input to the voltage across Cs is 1 + j w R Cs for a
* series switch resistance R, so its imaginary part gives the time constant.
alterparam ph2 = 0
foreach input {sampler_levels}
  reset
  alter vinp dc = $input
  alter vinn dc = $input
  alter vinp acmag = 1
  op
  let bottom = v(xint.botp)
  let cmerr = abs(bottom - $input)
  if cmerr > 5m
    echo "ERROR bottom plate at $&bottom V with the input at $input V"
    quit 1
  end
  ac lin 1 {sampler_freq} {sampler_freq}
  let across = (v(xint.botp) - v(xint.topp))/(v(inp) - v(vcm))
  let tau = imag(1/across)/(2*pi*{sampler_freq})
  echo "sampler_at $input $&tau"
  if tau > tau_worst
    let tau_worst = tau
    let level_worst = $input
  end
end
echo "tau_sample_s = $&tau_worst"
echo "sampler_level_v = $&level_worst"
quit 0
"""


# Change of the differential output over phase 1, read once for each
# start state of the dither counter
DITHER_READING = """\
let m_holdp = -1
let m_holdn = -1
let m_endp = -1
let m_endn = -1
meas tran m_holdp find v(outp) at=$&t_p2_fall1
meas tran m_holdn find v(outn) at=$&t_p2_fall1
meas tran m_endp find v(outp) at=$&t_p1_fall
meas tran m_endn find v(outn) at=$&t_p1_fall
let found = (m_holdp gt 0) & (m_holdn gt 0) & (m_endp gt 0) & (m_endn gt 0)
if found = 0
  echo "ERROR the output was not read around the dither step"
  quit 1
end
let change = (m_endp - m_endn) - (m_holdp - m_holdn)
"""

STEP_CONTROL = ("""\
set num_threads=1
let half = $&vdd_c/2
let tstop = 2*$&period_c + 50n
let t_p2_fall1 = -1
let t_p1_rise = -1
let t_p1_fall = -1
let t_p2_rise = -1
let t_p2_fall2 = -1

* CMFB start at its balance, as in the settling testbench
op
let bias = v(ibias)
set cm_level = "$&bias"
alterparam cm_start = $cm_level
reset

tran 1n $&tstop
let t_p2_fall1 = -1
let t_p1_rise = -1
let t_p1_fall = -1
let t_p2_rise = -1
let t_p2_fall2 = -1
meas tran t_p2_fall1 when v(p2)=$&half fall=1
meas tran t_p1_rise when v(p1)=$&half rise=1
meas tran t_p1_fall when v(p1)=$&half fall=1
meas tran t_p2_rise when v(p2)=$&half rise=1 from=$&t_p1_fall
meas tran t_p2_fall2 when v(p2)=$&half fall=1 from=$&t_p2_rise
let found = (t_p2_fall1 gt 0) & (t_p1_rise gt t_p2_fall1) & (t_p1_fall gt t_p1_rise)
let found = found & (t_p2_rise gt t_p1_fall) & (t_p2_fall2 gt t_p2_rise)
if found = 0
  echo "ERROR a phase edge was not found or is out of order"
  quit 1
end
echo "t_p1_rise = $&t_p1_rise"
echo "t_p1_fall = $&t_p1_fall"
echo "t_p2_rise = $&t_p2_rise"
echo "t_p2_fall = $&t_p2_fall2"
wrdata step.txt v(outp) v(outn)

* Dither step in phase 1
* The output also moves in phase 1 without the dither, by some millivolts,
* as the switches change phase. The step is therefore read as the change over
* phase 1 in a second run whose counter starts in the opposite state, so its
* edge has the other sign, taken from the first. The difference is four steps.
* A counter that does not move gives a step near zero.
let line_low = -1
let line_high = -1
meas tran line_low min v(xdither.linep) from=$&t_p1_rise to=$&t_p1_fall
meas tran line_high max v(xdither.linep) from=$&t_p1_rise to=$&t_p1_fall
let dither_edge = (line_high - line_low) gt $&half
echo "dither_edge = $&dither_edge"
""" + DITHER_READING + """\
set change_first = "$&change"

* Opposite edge
alterparam dither_start = 1
reset
tran 1n $&tstop
""" + DITHER_READING + """\
let dither_step = abs(change - $change_first)/4
let phase_drift = (change + $change_first)/2
echo "dither_step_v = $&dither_step"
echo "hold_drift_v = $&phase_drift"
quit 0
""")


COMPARATOR_CONTROL = """\
set num_threads=1
let failed = 0
let lo = 0
let hi = 0
let mid = 0
let dtrial = 0
let dfirst = 0
let first = 0
let offset = 0
let window = {offset_window}
let span = {span}
let points = vector(2)
let polarity = 0

* Offset, one decision from reset
let lo = -window
let hi = window
while hi - lo > {resolution}
  let mid = (lo + hi)/2
  alterparam vfirst = $&mid
  alterparam vsecond = $&mid
  reset
  tran 1n $&tstop1 0 5n
  let dtrial = -1
  meas tran dtrial find v(d) at=$&tread
  if dtrial > high
    let hi = mid
  else
    if dtrial < low
      if dtrial < 0
        echo "ERROR offset trial at $&mid V: d not read"
        quit 1
      end
      let lo = mid
    else
      echo "ERROR offset trial at $&mid V left d at $&dtrial V"
      quit 1
    end
  end
  destroy all
end
if hi = window
  echo "ERROR offset search found no positive decision within the window"
  quit 1
end
if lo = -window
  echo "ERROR offset search found no negative decision within the window"
  quit 1
end
let offset = (lo + hi)/2
echo "offset_v = $&offset"

* Switching point after a high, then a low first decision
foreach sign 1 -1
  let polarity = $sign
  let first = offset + polarity*0.02
  let lo = offset - span
  let hi = offset + span
  while hi - lo > {resolution}
    let mid = (lo + hi)/2
    alterparam vfirst = $&first
    alterparam vsecond = $&mid
    reset
    tran 1n $&tsettle 0 5n
    let dfirst = -1
    let dtrial = -1
    meas tran dfirst find v(d) at=$&tcheck
    meas tran dtrial find v(d) at=$&tsettle
    if dfirst < 0 or dtrial < 0
      echo "ERROR d not read in the two-decision trial at $&mid V"
      quit 1
    end
    if polarity > 0 and dfirst < high
      echo "ERROR first decision at $&first V did not go high"
      quit 1
    end
    if polarity < 0 and dfirst > low
      echo "ERROR first decision at $&first V did not go low"
      quit 1
    end
    if dtrial > high
      let hi = mid
    else
      if dtrial < low
        let lo = mid
      else
        echo "ERROR two-decision trial at $&mid V left d at $&dtrial V"
        quit 1
      end
    end
    destroy all
  end
  if hi = offset + span
    echo "ERROR no high decision within the span after first decision $&first V"
    quit 1
  end
  if lo = offset - span
    echo "ERROR no low decision within the span after first decision $&first V"
    quit 1
  end
  if polarity > 0
    let points[0] = (lo + hi)/2
  else
    let points[1] = (lo + hi)/2
  end
end
let after_high = points[0]
let after_low = points[1]
let hysteresis = after_high - after_low
echo "after_high_v = $&after_high"
echo "after_low_v = $&after_low"
echo "hysteresis_v = $&hysteresis"
quit 0
"""


#------------------------------------------------------------- Simulation

def run_ngspice(text, name, folder):
    """Run one deck in folder; returns its output and the CPU time it took."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text, encoding="ascii")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, check=False)
    except OSError as error:
        raise MeasureError(f"cannot run ngspice: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output, encoding="utf-8")
    failures = [line.strip() for line in output.splitlines()
                if line.lstrip().startswith(("ERROR", "Error", "error"))]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {result.returncode}"
        raise MeasureError(f"{name} deck failed: {detail}")
    return output, cpu


def pairs(text, key):
    """Rows 'key level value' printed by a deck, as two arrays."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == key:
            try:
                rows.append((float(fields[1]), float(fields[2])))
            except ValueError as error:
                raise MeasureError(f"unparsed line: {line.strip()}") from error
    if not rows:
        raise MeasureError(f"simulation printed no {key} rows")
    levels, values = (np.array(column) for column in zip(*rows))
    return levels, values


def measure(environ):
    """Every model parameter at the corner named by environ, with run times."""
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        header = environ["SIGNOFF_HEADER"]
        netlist = environ["SIGNOFF_NETLIST"]
        temp_c = float(environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"environment lacks a usable {error}") from error
    try:
        cells = Path(netlist).read_text(encoding="ascii")
    except OSError as error:
        raise MeasureError(f"cannot read the netlist: {error}") from error
    for cell in ("angmod_integrator", "angmod_comparator", "angmod_clockgen"):
        if not re.search(rf"^\.subckt\s+{cell}\s", cells, re.MULTILINE | re.IGNORECASE):
            raise MeasureError(f"the netlist has no {cell}")
    members, pair = ota_devices(cells)
    ratio = cap_ratio()
    figures = {"vref_v": VREF, "cap_ratio": ratio}

    # Integrator loop: gain, swing, noise, sampler
    control = LOOP_CONTROL.format(
        gain_levels=" ".join(f"{level:g}" for level in GAIN_LEVELS),
        floor_db=SWING_FLOOR_DB, floor_gain=f"{10 ** (SWING_FLOOR_DB / 20):.6f}",
        swing_step=SWING_STEP, swing_limit=SWING_LIMIT,
        noise_start=NOISE_START, noise_stop=NOISE_STOP,
        sampler_levels=" ".join(f"{level:g}" for level in SAMPLER_LEVELS),
        sampler_freq=SAMPLER_FREQ)
    body = circuit_text(ROOT / "bench/integrator_loop.sp", skip=("integrator_analysis.inc",))
    body += "\n.save v(xint.botp) v(xint.topp) v(inp)\n"
    text = deck("angmod block parameters: integrator loop", header, netlist, body, control,
                extra=".option sparse")
    output, figures["cpu_loop_s"] = run_ngspice(text, "loop", folder)
    levels, gains = pairs(output, "gain_at")
    figures["dc_gain_db"] = least_gain_db(levels, gains)
    figures["swing_v"] = swing_from_sweep(levels, gains)
    figures["tau_sample_s"] = parse_figures(output, ["tau_sample_s"])["tau_sample_s"]
    figures["sampler_level_v"] = parse_figures(output, ["sampler_level_v"])["sampler_level_v"]
    parse_figures(output, ["noise_written"])
    noise = ota_noise(read_raw(folder / "noise_output.raw"), read_raw(folder / "noise_plates.raw"),
                      members, pair, ratio)

    # Largest integration step through the clock generator
    body = counter_start(circuit_text(ROOT / "bench/settling.sp"), cells)
    text = deck("angmod block parameters: integration step", header, netlist, body, STEP_CONTROL)
    output, figures["cpu_step_s"] = run_ngspice(text, "step", folder)
    edges = parse_figures(output, ["t_p1_rise", "t_p1_fall", "t_p2_rise", "t_p2_fall"])
    figures["phase_s"] = edges["t_p2_fall"] - edges["t_p2_rise"]
    dither = parse_figures(output, ["dither_step_v", "dither_edge", "hold_drift_v"])
    figures["dither_step_v"] = dither["dither_step_v"]
    figures["dither_edge"] = dither["dither_edge"]
    figures["hold_drift_v"] = dither["hold_drift_v"]
    figures["dither_period"] = DITHER_PERIOD
    figures["sample_s"] = edges["t_p1_fall"] - edges["t_p1_rise"]
    time, (outp, outn) = read_columns(folder / "step.txt", 2)
    # The fit stops short of the p2 edge, whose start already moves the output.
    figures["slew_v_per_s"], figures["tau_s"] = fit_step(
        time, outp - outn, edges["t_p2_rise"], edges["t_p2_fall"] - EDGE_GUARD)

    # Comparator offset and hysteresis
    control = COMPARATOR_CONTROL.format(offset_window=OFFSET_WINDOW, span=HYSTERESIS_SPAN,
                                        resolution=RESOLUTION)
    body = circuit_text(ROOT / "bench/comparator.sp")
    text = deck("angmod block parameters: comparator", header, netlist, body, control)
    output, figures["cpu_comparator_s"] = run_ngspice(text, "comparator", folder)
    figures.update(parse_figures(output, ["offset_v", "hysteresis_v"]))

    # Noise estimates
    figures["noise_ktc_v"] = ktc_noise(temp_c)
    figures["noise_ota_v"] = noise.pop("noise_ota_v")
    figures["est_noise_ktc_inband_uv"] = figures["noise_ktc_v"] / math.sqrt(OSR) * 1e6
    figures.update(noise)
    figures["cpu_total_s"] = figures["cpu_loop_s"] + figures["cpu_step_s"] + figures["cpu_comparator_s"]
    return figures


def main():
    try:
        figures = measure(os.environ)
    except MeasureError as error:
        print(f"ERROR {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
