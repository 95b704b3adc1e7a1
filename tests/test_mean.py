#-------------------------------------------------------------------------------
# test_mean.py    Corrected mean on synthetic bitstreams
#-------------------------------------------------------------------------------

import numpy as np
import pytest

from angmod import post_modulator
from angmod.mean import (SampleError, capture_misses, corrected_mean,
                         decisions_from_record, read_record)

RATIO = 3.0
VREF = 0.9
VDD = 1.8
PERIOD = 976.5625e-9
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def ideal_loop(xin, cycles, start=1e-3):
    """Decisions and states of an ideal first-order loop, in volts."""
    state = np.empty(cycles + 1)
    decisions = np.empty(cycles)
    state[0] = start
    for n in range(cycles):
        decisions[n] = 1.0 if state[n] > 0 else -1.0
        state[n + 1] = state[n] + (xin * VREF - decisions[n] * VREF) / RATIO
    return decisions, state


def write_record(path, xin, cycles, columns=None, lost=()):
    """A record as the modulator deck writes it: captured bits lag one edge.

    Edges listed in lost capture the opposite of the decision before them.
    """
    decisions, state = ideal_loop(xin, cycles)
    rails = np.where(decisions > 0, VDD, 0.0)
    captured = np.concatenate(([0.0], rails[:-1]))
    for edge in lost:
        captured[edge] = VDD - captured[edge]
    table = {
        "edge_time": np.arange(cycles) * PERIOD,
        "decision": rails,
        "captured": captured,
        "state": state[:cycles],
        "bit_at_edge": np.concatenate(([0.0], rails[:-1])),
        "bitb_at_edge": np.concatenate(([VDD], VDD - rails[:-1])),
        "xin": np.full(cycles, xin),
        "vdd": np.full(cycles, VDD),
    }
    names = columns or list(table)
    with open(path, "w", encoding="ascii") as stream:
        stream.write(" ".join([names[0]] + names) + "\n")
        for row in range(cycles):
            values = [table[names[0]][row]] + [table[name][row] for name in names]
            stream.write(" ".join(f"{value:.10e}" for value in values) + "\n")
    return decisions, state


# ideal loop, N bits with N + 1 states

@pytest.mark.parametrize("xin", [-0.5, 0.0, 0.5, 0.123])
def test_ideal_loop_is_exact(xin):
    decisions, state = ideal_loop(xin, 300)
    mean = corrected_mean(decisions[32:160], state[32], state[160], RATIO, VREF)
    assert abs(mean - xin) < 1e-6


@pytest.mark.parametrize("xin", [-0.5, 0.0, 0.5])
def test_state_one_step_short_is_caught(xin):
    decisions, state = ideal_loop(xin, 300)
    short = corrected_mean(decisions[32:160], state[32], state[159], RATIO, VREF)
    assert abs(short - xin) > 3e-3


def test_swapped_sign_and_halved_ratio_are_caught():
    decisions, state = ideal_loop(0.37, 300)
    flipped = corrected_mean(decisions[32:160], state[160], state[32], RATIO, VREF)
    halved = corrected_mean(decisions[32:160], state[32], state[160], RATIO / 2, VREF)
    assert abs(flipped - 0.37) > 3e-3
    assert abs(halved - 0.37) > 3e-3


def test_bit_count_alone_is_off_by_the_state():
    decisions, state = ideal_loop(0.37, 300)
    assert abs(decisions[32:160].mean() - 0.37) > 3e-3


# records as the deck writes them

@pytest.mark.parametrize("xin", [-0.5, 0.0, 0.5])
def test_record_is_exact(tmp_path, xin):
    path = tmp_path / "record.txt"
    write_record(path, xin, 161)
    record = read_record(path)
    decisions, start, end = decisions_from_record(record, 32, 128)
    assert abs(corrected_mean(decisions, start, end, RATIO, VREF) - xin) < 1e-6
    assert capture_misses(record, 32, 128) == 0


def test_captured_bits_lag_one_edge(tmp_path):
    path = tmp_path / "record.txt"
    decisions, state = write_record(path, 0.37, 161)
    record = read_record(path)
    unshifted = record.captured[32:160] > VDD / 2
    assert np.any(unshifted != (decisions[32:160] > 0))
    wrong = corrected_mean(np.where(unshifted, 1.0, -1.0), state[32], state[160], RATIO, VREF)
    assert abs(wrong - 0.37) > 3e-3


def test_lost_captures_are_counted(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, 0.1, 161, lost=(40, 41, 100, 160, 20))
    assert capture_misses(read_record(path), 32, 128) == 4


def test_columns_in_another_order(tmp_path):
    path = tmp_path / "record.txt"
    order = ["edge_time", "vdd", "state", "decision", "xin", "bitb_at_edge", "captured", "bit_at_edge"]
    write_record(path, -0.5, 161, columns=order)
    decisions, start, end = decisions_from_record(read_record(path), 32, 128)
    assert abs(corrected_mean(decisions, start, end, RATIO, VREF) + 0.5) < 1e-6


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "record.txt", 0.5, 161)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_modulator.main(["--settle", "32", "--count", "128"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mean_error"]) < 1e-6
    assert int(printed["bits"]) == 128
    assert int(printed["ones"]) == 96
    assert int(printed["capture_misses"]) == 0


# inputs that must fail

def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_modulator.main(["--settle", "32", "--count", "128"]) == 1
    assert capsys.readouterr().out.startswith("ERROR")


def test_garbled_record_fails():
    with pytest.raises(SampleError, match="unparsed"):
        read_record(CASES / "garbled_record.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, 0.0, 161, columns=["edge_time", "decision", "captured", "state", "bit_at_edge", "xin", "vdd"])
    with pytest.raises(SampleError, match="bitb_at_edge"):
        read_record(path)


def test_short_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, 0.0, 160)
    with pytest.raises(SampleError, match="needed"):
        decisions_from_record(read_record(path), 32, 128)


@pytest.mark.parametrize("column", ["bit_at_edge", "bitb_at_edge", "decision"])
def test_mid_rail_bit_fails(tmp_path, column):
    path = tmp_path / "record.txt"
    write_record(path, 0.0, 161)
    record = read_record(path)
    getattr(record, column)[100] = 0.9
    with pytest.raises(SampleError, match=f"{column} between 10% and 90% of vdd at edge 100"):
        decisions_from_record(record, 32, 128)


def test_bad_decisions_fail():
    with pytest.raises(SampleError):
        corrected_mean([1, 0, -1], 0.0, 0.0, RATIO, VREF)
    with pytest.raises(SampleError):
        corrected_mean([], 0.0, 0.0, RATIO, VREF)
    with pytest.raises(SampleError):
        corrected_mean([1, -1], float("nan"), 0.0, RATIO, VREF)
