import argparse
import pathlib
import sys


def run_span(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise SystemExit(f"no files in {folder}")
    return max(times) - min(times)


def bench_runs(spec):
    # each run folder sits one level under its bench, except for the command benches'
    # sub-decks, which stay inside their run
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise SystemExit(f"no runs under {bench}")
        yield bench.name, [run_span(run) for run in runs]


def main():
    parser = argparse.ArgumentParser(description="minutes of every bench's runs, from the file times of each run folder")
    parser.add_argument("spec", nargs="+", type=pathlib.Path, help="a run's spec folder, build/signoff/NAME/spec")
    args = parser.parse_args()

    rows = {}
    for spec in args.spec:
        if not spec.is_dir():
            raise SystemExit(f"{spec} is not a folder")
        for bench, spans in bench_runs(spec):
            rows.setdefault(bench, []).extend(spans)

    print("| bench | runs | minutes, all runs | longest run, minutes |")
    print("|---|---|---|---|")
    total = 0.0
    for bench, spans in sorted(rows.items(), key=lambda item: -sum(item[1])):
        total += sum(spans)
        print(f"| {bench} | {len(spans)} | {sum(spans) / 60:.1f} | {max(spans) / 60:.1f} |")
    print(f"| all | {sum(len(spans) for spans in rows.values())} | {total / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
