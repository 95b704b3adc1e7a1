#-------------------------------------------------------------------------------
# op_check.py    Operating points of a bench, fallbacks refused
#-------------------------------------------------------------------------------
"""Fails a bench run whose operating point came from a fallback.

ngspice tries Newton's method, then gmin stepping, then source stepping, and
last a transient from the supplies up. Gmin stepping ends on the full circuit
at its own tolerance. Source stepping and the transient have given false
points on the integrator at ff, 1.62 V and 85 C, so a run that reached either
is refused. Reads run.log in SIGNOFF_DIR.
"""

import os
import re
import sys

FALLBACKS = re.compile(r"source stepping|transient op", re.IGNORECASE)


def fallbacks(text):
    """Lines of an ngspice log that show a fallback operating point."""
    return [line.strip() for line in text.splitlines() if FALLBACKS.search(line)]


def main(argv=None):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        print(f"ERROR cannot read the run's log: {error}")
        return 1
    if not text.strip():
        print(f"ERROR the run's log {path} is empty")
        return 1

    found = fallbacks(text)
    for line in found[:5]:
        print(f"ERROR fallback operating point: {line}")
    print(f"op_fallbacks = {len(found)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
