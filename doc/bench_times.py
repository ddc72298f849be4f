"""Wall time of each bench run in a signoff output folder, from the times its files were written."""
import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    """Seconds from the first to the last file written in one run folder."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder}: fewer than two files, no run time")
    return max(times) - min(times)


def bench_times(spec_folder):
    """Per bench: number of runs, summed seconds and longest run."""
    spec_folder = Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir()) if spec_folder.is_dir() else []
    if not benches:
        raise ValueError(f"{spec_folder}: no bench folders")
    times = defaultdict(list)
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise ValueError(f"{bench}: no run folders")
        for run in runs:
            times[bench.name].append(run_seconds(run))
    return {name: (len(values), sum(values), max(values)) for name, values in times.items()}


def table(times):
    lines = ["| Bench | Runs | Summed run time (min) | Longest run (s) |", "|---|---|---|---|"]
    for name, (count, total, longest) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {count} | {total / 60:.1f} | {longest:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run, for example build/signoff/lna/spec")
    options = parser.parse_args(argv)
    try:
        sys.stdout.write(table(bench_times(options.spec)))
    except (OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
