#-------------------------------------------------------------------------------
# converter.py    Converter power, drawn modulator and decimator
#-------------------------------------------------------------------------------
"""Prints the power of the whole converter at the corner that the tool sets.

The modulator is the netlist that the sign-off tool hands to the command, the
whole extracted top, run at the tool's DC input for 32 settling cycles and
64 counted bits. The decimator is routed by the stock flow in this run's own
folder, and its power comes from the activity of its own bench. Exits
non-zero when any step fails.
"""

import os
import subprocess
import sys
import time

from angmod.transistor_run import ROOT, RunError, bench_inputs, printed_figure, run_modulator_power

SETTLE = 32
COUNT  = 64


def decimator_power(folder):
    """Power of the routed decimator (uW), from the flow script's figures."""
    folder.mkdir(parents=True, exist_ok=True)
    environ = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([str(ROOT / "flow" / "run_flow.sh")], cwd=ROOT, env=environ,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            check=False)
    (folder / "flow_figures.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RunError(f"the flow failed with exit {result.returncode}, see {folder}/flow_figures.log")
    return printed_figure(result.stdout, "power_uw")


def main():
    environ = dict(os.environ)
    try:
        folder, xin = bench_inputs(environ)
    except RunError as error:
        print(f"ERROR {error}")
        return 1
    started = time.monotonic()
    try:
        mean, modulator, seconds = run_modulator_power(environ, xin, COUNT, folder / "modulator",
                                                       SETTLE)
        decimator = decimator_power(folder / "decimator")
    except RunError as error:
        print(f"ERROR {error}")
        return 1

    print(f"modulator_mean = {mean:.6g}")
    print(f"modulator_power_uw = {modulator:.4g}")
    print(f"decimator_power_uw = {decimator:.4g}")
    print(f"converter_power_uw = {modulator + decimator:.4g}")
    print(f"modulator_seconds = {seconds:.0f}")
    print(f"converter_seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
