#-------------------------------------------------------------------------------
# mean.py    Corrected bitstream mean of the first-order loop
#-------------------------------------------------------------------------------
"""Corrected mean of a first-order delta-sigma bitstream.

The loop obeys v[n+1] = v[n] + (Cs/Ci) * (x - d[n] * Vref), so N decisions
d[a] .. d[a+N-1] and the N + 1 states v[a] .. v[a+N] give exactly

    x = Vref * mean(d) + (Ci/Cs) * (v[a+N] - v[a]) / N.
"""

import math
from dataclasses import dataclass

import numpy as np


class SampleError(ValueError):
    """Raised when a record cannot give a mean."""


@dataclass(frozen=True)
class Record:
    """Per-cycle samples of one modulator run, indexed by clock edge."""

    edge_time: np.ndarray      # clock rising edges (s)
    decision: np.ndarray       # comparator output d in phase 1 (V)
    captured: np.ndarray       # flip-flop output after each edge (V)
    state: np.ndarray          # differential integrator output in phase 1 (V)
    bit_at_edge: np.ndarray    # comparator output d at each edge (V)
    bitb_at_edge: np.ndarray   # complement db at each edge (V)
    xin: float                 # applied input (FS)
    vdd: float


def corrected_mean(decisions, state_start, state_end, ratio, vref=1.0):
    """Mean input, in units of vref, from N decisions of +1/-1 and N + 1 states.

    ratio is Ci/Cs; the states are in volts and vref is the differential
    reference in volts.
    """
    decisions = np.asarray(decisions, dtype=float)
    if decisions.ndim != 1 or decisions.size == 0:
        raise SampleError("no decisions")
    if not np.all(np.isin(decisions, (-1.0, 1.0))):
        raise SampleError("decisions must be +1 or -1")
    if not (math.isfinite(state_start) and math.isfinite(state_end)):
        raise SampleError("state is not a number")
    if ratio <= 0 or vref <= 0:
        raise SampleError("ratio and vref must be positive")
    count = decisions.size
    return decisions.mean() + ratio * (state_end - state_start) / (count * vref)


def decisions_from_record(record, settle, count):
    """Decisions d[settle] .. d[settle+count-1] and states v[settle], v[settle+count].

    Decision k is the comparator's output in phase 1 of cycle k, where the
    state v[k] is also read. Every edge used must see d and db at a rail.
    """
    edges = record.decision.size
    for name in ("edge_time", "captured", "state", "bit_at_edge", "bitb_at_edge"):
        if getattr(record, name).size != edges:
            raise SampleError(f"column {name} has {getattr(record, name).size} rows, not {edges}")
    if settle < 1 or count < 1:
        raise SampleError("settle and count must be positive")
    if edges < settle + count + 1:
        raise SampleError(f"{edges} edges recorded, {settle + count + 1} needed")
    for name in ("decision", "captured", "state"):
        if not np.all(np.isfinite(getattr(record, name))):
            raise SampleError(f"column {name} holds a value that is not a number")

    low, high = 0.1 * record.vdd, 0.9 * record.vdd
    used = slice(settle, settle + count + 1)
    for name in ("bit_at_edge", "bitb_at_edge", "decision", "captured"):
        values = getattr(record, name)[used]
        middle = (values > low) & (values < high)
        if np.any(middle):
            first = settle + int(np.argmax(middle))
            raise SampleError(f"{name} between 10% and 90% of vdd at edge {first}")

    decided = record.decision[settle: settle + count]
    decisions = np.where(decided > 0.5 * record.vdd, 1.0, -1.0)
    return decisions, record.state[settle], record.state[settle + count]


def capture_misses(record, settle, count):
    """Cycles whose decision the load flip-flop did not capture at the next edge."""
    decided = record.decision[settle: settle + count] > 0.5 * record.vdd
    captured = record.captured[settle + 1: settle + count + 1] > 0.5 * record.vdd
    if decided.size != count or captured.size != count:
        raise SampleError("record too short for the capture check")
    return int(np.count_nonzero(decided != captured))


COLUMNS = ("edge_time", "decision", "captured", "state", "bit_at_edge", "bitb_at_edge", "xin", "vdd")


def read_record(path):
    """Read the table that a modulator deck writes with wrdata.

    The first line names the columns (wr_vecnames); every column of COLUMNS
    must be present once, with one row for each clock edge.
    """
    try:
        with open(path, encoding="ascii") as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise SampleError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise SampleError(f"{path}: no rows")
    header = lines[0]
    missing = [name for name in COLUMNS if header.count(name) < 1]
    if missing:
        raise SampleError(f"{path}: missing columns {', '.join(missing)}")
    try:
        table = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise SampleError(f"{path}: unparsed row: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise SampleError(f"{path}: rows do not match the {len(header)} named columns")
    column = {name: table[:, len(header) - 1 - header[::-1].index(name)] for name in COLUMNS}
    if np.ptp(column["xin"]) != 0 or np.ptp(column["vdd"]) != 0:
        raise SampleError(f"{path}: xin or vdd is not constant")
    return Record(
        edge_time=column["edge_time"],
        decision=column["decision"],
        captured=column["captured"],
        state=column["state"],
        bit_at_edge=column["bit_at_edge"],
        bitb_at_edge=column["bitb_at_edge"],
        xin=float(column["xin"][0]),
        vdd=float(column["vdd"][0]),
    )
