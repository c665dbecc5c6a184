#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cost.py  Newton iterations and CPU of a signoff run
# ---------------------------------------------------------------------------
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from spicerun import CPU_LINE  # noqa: E402

FIELDS = {
    "iterations": "Total iterations",
    "points":     "Transient timepoints",
    "rejected":   "Rejected timepoints",
    "analysis_s": "Total analysis time (seconds)",
}


class CostError(Exception):
    pass


@dataclass
class Cost:
    runs: int = 0
    iterations: int = 0
    points: int = 0
    rejected: int = 0
    analysis_s: float = 0.0
    cpu_s: float | None = 0.0

    def add(self, other):
        cpu = None if self.cpu_s is None or other.cpu_s is None else self.cpu_s + other.cpu_s
        return Cost(self.runs + other.runs, self.iterations + other.iterations, self.points + other.points,
                    self.rejected + other.rejected, self.analysis_s + other.analysis_s, cpu)


# ---------------------------------------------------------------- one log
def log_cost(path):
    """The last rusage all block of an ngspice log."""
    lines = Path(path).read_text(errors="replace").splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(FIELDS["iterations"] + " =")]
    if not starts:
        raise CostError(f"{path}: no rusage all lines")
    values = {}
    for line in lines[starts[-1]:]:
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        for key, label in FIELDS.items():
            if name.strip() == label and key not in values:
                try:
                    values[key] = float(value)
                except ValueError:
                    raise CostError(f"{path}: unreadable rusage line {line!r}")
    missing = [FIELDS[key] for key in FIELDS if key not in values]
    if missing:
        raise CostError(f"{path}: rusage all lacks {', '.join(missing)}")
    cpu = [line.partition(" = ")[2] for line in lines[starts[-1]:] if line.startswith(CPU_LINE + " =")]
    try:
        cpu_s = float(cpu[-1]) if cpu else None
    except ValueError:
        raise CostError(f"{path}: unreadable line {CPU_LINE} = {cpu[-1]}")
    return Cost(1, int(values["iterations"]), int(values["points"]), int(values["rejected"]), values["analysis_s"], cpu_s)


# ---------------------------------------------------------------- run folder
def spec_folder(folder):
    folder = Path(folder)
    for candidate in (folder / "spec", folder):
        if candidate.name == "spec" and candidate.is_dir():
            return candidate
    raise CostError(f"{folder} holds no spec folder of a signoff run")


def ngspice_logs(run):
    """Every ngspice log of a run folder, by (bench, corner)."""
    logs = {}
    for corner in sorted(path for path in run.glob("*/*") if path.is_dir()):
        key = (corner.parent.name, corner.name)
        logs[key] = sorted(log for log in corner.rglob("*.log") if log.with_suffix(".sp").is_file())
    return logs


def folder_costs(folder):
    """Cost of each (bench, corner) with ngspice runs, and the (bench, corner) folders without any."""
    costs, silent = {}, []
    for key, logs in ngspice_logs(spec_folder(folder)).items():
        if not logs:
            silent.append(key)
            continue
        total = Cost()
        for log in logs:
            total = total.add(log_cost(log))
        costs[key] = total
    if not costs:
        raise CostError(f"{folder} holds no ngspice log")
    return costs, silent


# ---------------------------------------------------------------- table
def table(costs, silent=()):
    """One row for each bench and corner and a total. A total over runs without CPU lines is a
    lower bound, marked with +."""
    header = ("bench", "corner", "runs", "iterations", "time points", "rejected", "analysis s", "CPU s")
    known = sum(cost.cpu_s for cost in costs.values() if cost.cpu_s is not None)
    unknown = sorted(key for key, cost in costs.items() if cost.cpu_s is None)
    total = Cost()
    for cost in costs.values():
        total = total.add(cost)

    def row(bench, corner, cost, cpu):
        return (bench, corner, str(cost.runs), f"{cost.iterations:,}", f"{cost.points:,}", f"{cost.rejected:,}",
                f"{cost.analysis_s:.1f}", cpu)

    rows = [row(bench, corner, cost, "-" if cost.cpu_s is None else f"{cost.cpu_s:.1f}")
            for (bench, corner), cost in sorted(costs.items())]
    every = "-" if len(unknown) == len(costs) else f"{known:.1f}" + ("+" if unknown else "")
    rows.append(row("total", "", total, every))
    widths = [max(len(line[column]) for line in [header, *rows]) for column in range(len(header))]
    rule = ["-" * width for width in widths]

    def line(cells):
        return "  ".join(cell.ljust(width) if column < 2 else cell.rjust(width)
                         for column, (cell, width) in enumerate(zip(cells, widths))).rstrip()

    text = [line(header), line(rule), *map(line, rows[:-1]), line(rule), line(rows[-1])]
    if unknown:
        text.append("no CPU line: " + ", ".join(f"{bench} {corner}" for bench, corner in unknown))
    if silent:
        text.append("no ngspice run: " + ", ".join(f"{bench} {corner}" for bench, corner in sorted(silent)))
    return "\n".join(text) + "\n"


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: cost.py RUN_FOLDER")
    try:
        costs, silent = folder_costs(arguments[0])
    except (CostError, OSError) as error:
        raise SystemExit(f"error: cost: {error}")
    sys.stdout.write(table(costs, silent))


if __name__ == "__main__":
    main(sys.argv[1:])
