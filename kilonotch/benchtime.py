import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_seconds(folder):
    """Seconds from the first file a run wrote in its folder to the last."""
    times = [p.stat().st_mtime for p in Path(folder).iterdir() if p.is_file() and not p.is_symlink()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds fewer than two files")
    return max(times) - min(times)


def bench_table(spec):
    """{bench: (runs, seconds)} for every run folder under spec/BENCH/."""
    table = {}
    for bench in sorted(p for p in Path(spec).iterdir() if p.is_dir()):
        runs = [r for r in bench.iterdir() if r.is_dir()]
        if not runs:
            raise ValueError(f"{bench} holds no run")
        table[bench.name] = (len(runs), sum(run_seconds(r) for r in runs))
    if not table:
        raise ValueError(f"{spec} holds no bench")
    return table


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m kilonotch.benchtime build/signoff/NAME/spec")
    table = bench_table(argv[0])
    print("| bench | runs | wall s | wall s a run |")
    print("|---|---|---|---|")
    for bench, (runs, seconds) in sorted(table.items(), key=lambda kv: -kv[1][1]):
        print(f"| {bench} | {runs} | {seconds:.0f} | {seconds / runs:.0f} |")
    total = sum(s for _, s in table.values())
    print(f"| all | {sum(n for n, _ in table.values())} | {total:.0f} | |")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"benchtime: {error}")
