import argparse
import collections
import pathlib
import re
import sys

TIMING = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
NGSPICE = re.compile(r"^Circuit: ", re.MULTILINE)  # the line ngspice prints as it reads a deck


def bench_of(path, root):
    """The run's bench, with the fault that reran it where there is one: the folder below
    the last "spec" in its path."""
    parts = path.relative_to(root).parts
    if "spec" not in parts:
        return "/".join(parts[:-1]) or "."
    index = len(parts) - 1 - parts[::-1].index("spec")
    name = parts[index + 1] if index + 1 < len(parts) - 1 else "."
    prefix = "/".join(parts[:index])
    return f"{prefix}: {name}" if prefix else name


def costs(root):
    """ngspice's analysis seconds summed over every run log below root, by bench, and the
    logs that hold no timing line."""
    seconds = collections.defaultdict(float)
    runs = collections.Counter()
    untimed = collections.Counter()
    for log in sorted(root.rglob("*.log")):
        text = log.read_text(errors="replace")
        if not NGSPICE.search(text):
            continue
        found = TIMING.findall(text)
        bench = bench_of(log, root)
        if not found:
            untimed[bench] += 1
            continue
        # the last line is the whole session's, since ngspice sums its analyses
        seconds[bench] += float(found[-1])
        runs[bench] += 1
    return seconds, runs, untimed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelbiq.cost")
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="signoff output folders")
    arguments = parser.parse_args(argv)
    total = 0.0
    for root in arguments.folders:
        if not root.is_dir():
            print(f"cost: no folder {root}", file=sys.stderr)
            return 1
        seconds, runs, untimed = costs(root)
        print(f"{root}: ngspice CPU minutes by bench")
        for bench in sorted(set(seconds) | set(untimed)):
            line = f"  {bench:32s} {runs[bench]:3d} runs {seconds[bench] / 60:8.1f} min"
            if untimed[bench]:
                line += f"  ({untimed[bench]} logs without a timing line)"
            print(line)
        total += sum(seconds.values())
    print(f"ngspice CPU minutes in all: {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
