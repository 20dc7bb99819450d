"""CPU seconds of each bench, read from the ngspice logs of a sign-off run."""

import collections
import pathlib
import re
import sys

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def collect(spec_folder):
    """Sum of ngspice's analysis time over every log of every run, by bench; a command bench such
    as model keeps the logs of its own runs in folders of the run."""
    totals = collections.defaultdict(lambda: [0.0, 0])
    for bench in sorted(path for path in pathlib.Path(spec_folder).iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = [float(value) for log in run.rglob("*.log")
                       for value in PATTERN.findall(log.read_text(errors="replace"))]
            if seconds:
                totals[bench.name][0] += sum(seconds)
                totals[bench.name][1] += 1
    return totals


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0] if argv else "build/signoff/harvester/spec")
    if not folder.is_dir():
        print(f"cpu: no run folder {folder}", file=sys.stderr)
        return 1
    totals = collect(folder)
    if not totals:
        print(f"cpu: no ngspice analysis times under {folder}", file=sys.stderr)
        return 1
    print("| Bench | Runs | CPU seconds | Per run |")
    print("|---|---|---|---|")
    for bench, (seconds, runs) in totals.items():
        print(f"| {bench} | {runs} | {seconds:.0f} | {seconds / runs:.1f} |")
    total = sum(seconds for seconds, _ in totals.values())
    print(f"| all | {sum(runs for _, runs in totals.values())} | {total:.0f} ({total / 60:.1f} core-minutes) | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
