#-------------------------------------------------------------------------------
# agreement.py    Corrected mean, model against transistors
#-------------------------------------------------------------------------------
"""Prints the corrected means of the transistor modulator and of the loop model.

Both run at the corner and DC input that the sign-off tool sets, 32 settling
cycles and 32 counted bits each, as the mean benches count. The model takes its parameters from the
block benches of the same corner. Exits non-zero when any step fails.
"""

import os
import sys
import time

from angmod import model_bench, sndr
from angmod.mean import SampleError, corrected_mean
from angmod.transistor_run import CAP_RATIO, FULL_SCALE_V, RunError, bench_inputs, run_modulator

SETTLE = 32
COUNT  = 32
SEED   = 7


def model_mean(environ, xin, folder):
    folder.mkdir(parents=True, exist_ok=True)
    values = model_bench.corner_parameters(environ)
    model, _ = model_bench.split_parameters(values)
    params_path = folder / "model.params"
    model_bench.write_parameters(params_path, model,
                                 "the block benches of corner " + environ.get("SIGNOFF_CORNER", "unknown"))
    image = model_bench.compile_testbench(str(folder), [model_bench.MODEL, model_bench.TESTBENCH], "model_tb")
    bits, states = model_bench.dc_run(image, str(folder), str(params_path), xin, SETTLE, COUNT, SEED)
    return corrected_mean(bits, states[0], states[-1], CAP_RATIO, FULL_SCALE_V)


def main():
    environ = dict(os.environ)
    try:
        folder, xin = bench_inputs(environ)
    except RunError as error:
        print(f"ERROR {error}")
        return 1
    started = time.monotonic()
    try:
        transistors, seconds = run_modulator(environ, xin, COUNT, folder / "transistors", SETTLE)
        model = model_mean(environ, xin, folder / "model")
    except (RunError, SampleError, model_bench.BenchError, sndr.RecordError) as error:
        print(f"ERROR {error}")
        return 1

    print(f"transistor_mean = {transistors:.6g}")
    print(f"model_mean = {model:.6g}")
    print(f"mean_difference = {abs(transistors - model):.6g}")
    print(f"transistor_seconds = {seconds:.0f}")
    print(f"agreement_seconds = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
