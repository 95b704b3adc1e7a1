#-------------------------------------------------------------------------------
# transistor_run.py    Modulator run on transistors from a command bench
#-------------------------------------------------------------------------------
"""Runs the whole modulator in ngspice for a command bench.

The deck is the mean benches' own body, bench/modulator_run.inc, on the
netlists that the sign-off tool hands to the command for the corner.
"""

import re
import subprocess
import time
from pathlib import Path

from angmod.blockparams import CI_UNITS, CS_UNITS, VREF
from angmod.mean import SampleError, corrected_mean, decisions_from_record, read_record

ROOT = Path(__file__).resolve().parents[2]
FULL_SCALE_V = VREF   # differential reference, 1 FS
CAP_RATIO = CI_UNITS / CS_UNITS   # Ci / Cs, from the capacitor cell's unit counts
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

INCLUDE = re.compile(r"^\.include\s+\$ROOT/cells/(\w+)\.spice\s*$", re.IGNORECASE)


class RunError(RuntimeError):
    """Raised when a simulation does not give its record."""


def bench_inputs(environ):
    """Run folder and DC input (FS) that the sign-off tool sets for a command."""
    try:
        return Path(environ["SIGNOFF_DIR"]), float(environ["SIGNOFF_XIN"])
    except (KeyError, ValueError) as error:
        raise RunError(f"environment lacks a usable {error}") from error


def environment_path(environ, name):
    value = environ.get(name, "")
    if not value or not Path(value).is_file():
        raise RunError(f"{name} does not name a file ({value!r})")
    return Path(value)


def modulator_deck(environ, xin, count):
    """Deck text for one modulator run of count bits after 32 settling cycles."""
    header = environment_path(environ, "SIGNOFF_HEADER")
    netlist = environment_path(environ, "SIGNOFF_NETLIST")
    pdk = environ.get("PDK_ROOT", "")
    cells = Path(pdk) / STANDARD_CELLS
    if not cells.is_file():
        raise RunError(f"standard cells not found at {cells}")

    # A schematic include is dropped where the tool's netlist holds that cell.
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(errors="replace"),
                             re.IGNORECASE | re.MULTILINE))
    body = []
    for line in (ROOT / "bench" / "modulator_run.inc").read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match and match.group(1) in defined:
            continue
        body.append(line.replace("$ROOT", str(ROOT)))

    return "\n".join([
        "modulator run of a command bench",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".param xin = {xin}",
        f".param count = {count}",
        *body,
        ".end",
        "",
    ])


def run_modulator(environ, xin, count, folder, settle=32):
    """Simulate the modulator at xin (FS) and return its corrected mean (FS)."""
    mean, _, seconds = run_modulator_power(environ, xin, count, folder, settle)
    return mean, seconds


def printed_figure(text, name):
    """The one value printed as 'name = number' in a log."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise RunError(f"expected one {name} line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError as error:
        raise RunError(f"{name} is '{values[0]}'") from error


def run_modulator_power(environ, xin, count, folder, settle=32):
    """Simulate the modulator at xin (FS); return its corrected mean (FS), its
    power (uW) over the counted cycles and the run time (s)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "modulator.sp"
    deck.write_text(modulator_deck(environ, xin, count))
    log = folder / "modulator.log"
    started = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    seconds = time.monotonic() - started
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}, see {log}")
    text = log.read_text(errors="replace")
    if "error" in text.lower() and "power_uw" not in text:
        raise RunError(f"ngspice reported an error, see {log}")
    try:
        record = read_record(folder / "record.txt")
        decisions, start, end = decisions_from_record(record, settle, count)
    except SampleError as error:
        raise RunError(str(error)) from error
    mean = corrected_mean(decisions, start, end, CAP_RATIO, FULL_SCALE_V)
    return mean, printed_figure(text, "power_uw"), seconds

