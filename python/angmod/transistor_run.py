#-------------------------------------------------------------------------------
# transistor_run.py    Modulator run on transistors from a command bench
#-------------------------------------------------------------------------------
"""Runs the whole modulator in ngspice for a command bench.

The deck is the mean benches' own body, bench/modulator_run.inc, on the
netlists that the sign-off tool hands to the command for the corner.
"""

import subprocess
import time
from pathlib import Path

from angmod.mean import SampleError, corrected_mean, decisions_from_record, read_record

ROOT = Path(__file__).resolve().parents[2]
FULL_SCALE_V = 0.9
CAP_RATIO = 3.0
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Schematic copies that the tool's netlist replaces
LISTED_CELLS = ("cells/angmod_integrator.spice",)


class RunError(RuntimeError):
    """Raised when a simulation does not give its record."""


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

    body = []
    for line in (ROOT / "bench" / "modulator_run.inc").read_text().splitlines():
        if line.lower().startswith(".include") and any(name in line for name in LISTED_CELLS):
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
    return corrected_mean(decisions, start, end, CAP_RATIO, FULL_SCALE_V), seconds

