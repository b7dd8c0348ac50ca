"""Run benches of a configuration at several corners and record what they print.

Each run is one `signoff sim` in a folder of its own; the record keeps the
command, the corner and the figure line of every run, and the tail of any run
that printed no figures.
"""

import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path


def run_one(config, bench, corner, out_root, extra):
    out = out_root / f"{bench}-{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, *extra, "--out", str(out), "-j", "1"]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    figures = [line for line in lines if line.startswith(f"{bench} {corner}:")]
    return " ".join(command[:-4]), result.returncode, figures or lines[-4:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("record", type=Path)
    parser.add_argument("--benches", required=True, help="comma-separated")
    parser.add_argument("--corners", required=True, help="comma-separated")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=Path("build/records"))
    parser.add_argument("--samples", help="passed to signoff sim")
    parser.add_argument("-D", dest="defines", action="append", default=[], metavar="NAME=VALUE",
                        help="an entry of [vars], passed to signoff sim")
    args = parser.parse_args(argv)

    extra = ["--samples", args.samples] if args.samples is not None else []
    for define in args.defines:
        extra += ["-D", define]
    jobs = [(bench, corner) for bench in args.benches.split(",") for corner in args.corners.split(",")]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(args.config, *job, args.out, extra), jobs))

    failed = 0
    with args.record.open("w") as record:
        for command, code, lines in results:
            record.write(f"$ {command}\n")
            for line in lines:
                record.write(f"  {line}\n")
            if code != 0:
                failed += 1
                record.write(f"  exit status {code}\n")
    print(f"{len(results)} runs recorded in {args.record}, {failed} with a non-zero exit status")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
