"""Tables for people from the logs that the benches leave."""

import argparse
import sys
from pathlib import Path

from newkel import harness


def curve(log):
    rows = harness.records(Path(log).read_text(), "sweep")
    if not rows:
        raise harness.SimulationError(f"{log} holds no sweep")
    print(" T (C)   OUT (V)   dV/dT (mV/C)")
    previous = None
    for row in rows:
        if len(row) < 3:
            raise harness.SimulationError(f"{log}: a sweep line has {len(row)} fields")
        temp, volts = row[0], harness.join_precise(row[1], row[2])
        slope = "" if previous is None else f"{(volts - previous[1]) / (temp - previous[0]) * 1e3:9.3f}"
        print(f"{temp:6.1f}  {volts:8.5f}  {slope}")
        previous = (temp, volts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=["curve"])
    parser.add_argument("log")
    args = parser.parse_args(argv)
    try:
        curve(args.log)
    except (OSError, harness.SimulationError) as error:
        print(f"report failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
