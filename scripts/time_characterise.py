# ==============================================================================
# time_characterise.py   Serial against parallel characterisation run time
# ==============================================================================

import argparse
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def characterise(root, workers, options):
    """Run the whole characterisation into root and return its wall time."""
    command = [sys.executable, "-m", "erdis.cli", "characterise", *options,
               "--root", str(root), "--workers", str(workers)]
    start = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"time_characterise: {workers} worker run failed with code {result.returncode}")
    return elapsed


def tables(root):
    return {path.relative_to(root): path.read_bytes() for path in sorted(Path(root).glob("gmid/*/*.csv"))}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Time erdis characterise with one worker and with many. "
                    "Other options, such as --corner tt, go to erdis characterise.")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="workers of the parallel run (default: the cores this process may use)")
    args, options = parser.parse_known_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    if any(option == "--root" or option.startswith("--root=") for option in options):
        parser.error("--root is chosen by the script")

    with tempfile.TemporaryDirectory(prefix="erdis-serial-") as serial_root, \
         tempfile.TemporaryDirectory(prefix="erdis-parallel-") as parallel_root:

        # Runs
        serial_time = characterise(serial_root, 1, options)
        parallel_time = characterise(parallel_root, args.workers, options)

        # Tables
        serial = tables(serial_root)
        parallel = tables(parallel_root)

    size = sum(len(data) for data in serial.values())
    many = f"{args.workers} worker" + ("s" if args.workers > 1 else "")
    print(f"{'1 worker':<14s}{serial_time:10.2f} s")
    print(f"{many:<14s}{parallel_time:10.2f} s")
    print(f"{'speed-up':<14s}{serial_time / parallel_time:10.2f}")
    print(f"{'tables':<14s}{len(serial):10d}")
    print(f"{'table bytes':<14s}{size:10d}")

    # Comparison
    if not serial:
        print("time_characterise: the runs wrote no tables", file=sys.stderr)
        return 1
    differing = sorted(path for path in serial.keys() | parallel.keys()
                       if serial.get(path) != parallel.get(path))
    for path in differing:
        print(f"time_characterise: {path} differs between the two runs", file=sys.stderr)
    if differing:
        return 1
    print("tables are byte-identical")
    return 0


if __name__ == "__main__":
    sys.exit(main())
