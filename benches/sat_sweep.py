#!/usr/bin/env python3
import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, model_params  # noqa: E402

WEIGHTS = range(0, 9)
RELOCK_LIMIT_US = 3.0


def model_bench():
    spec = importlib.util.spec_from_file_location("igla_model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tally(weight, results_by_set):
    """Passed cases, worst relock and cases with no relock, each set on its own."""
    row = {"weight": weight, "passed": 0, "cases": 0, "worst": {}, "missed": {}}
    for name, results in results_by_set.items():
        if not results:
            raise RuntimeError(f"no relock case ran on {name}")
        times, missed = [], 0
        for result in results:
            row["cases"] += 1
            relock = result["figures"].get("relock_us")
            if result["failures"] == 0 and relock and relock[-1] <= RELOCK_LIMIT_US:
                row["passed"] += 1
            if relock:
                times.append(relock[-1])
            else:
                missed += 1
        row["worst"][name] = max(times) if times else None
        row["missed"][name] = missed
    return row


def sweep(model, sets, folder):
    rows = []
    for weight in WEIGHTS:
        results_by_set = {}
        for name, params in sets.items():
            run_folder = Path(folder) / f"sat{weight}" / name
            run_folder.mkdir(parents=True, exist_ok=True)
            flat = model_params.write_flat(params, run_folder / "model_params.txt")
            image = model.build_image(run_folder, weight)
            results_by_set[name], _ = model.run_cases(image, flat, model.relock_cases(), run_folder)
        rows.append(tally(weight, results_by_set))
    return rows


def worst_text(row, name):
    worst, missed = row["worst"][name], row["missed"][name]
    text = "none" if worst is None else f"{worst:.2f}"
    return f"{text} ({missed} missed)" if missed else text


def table(rows, names):
    lines = ["| SAT_WEIGHT | relock cases passed | " + " | ".join(f"worst relock, {name} (us)" for name in names) + " |",
             "|---|---|" + "---|" * len(names)]
    for row in rows:
        worst = " | ".join(worst_text(row, name) for name in names)
        lines.append(f"| {row['weight']} | {row['passed']} of {row['cases']} | {worst} |")
    return lines


def best_weight(rows):
    """The weight that passes every case with the most margin, or None."""
    passing = [row for row in rows if row["passed"] == row["cases"]]
    if not passing:
        return None
    return min(passing, key=lambda row: max(row["worst"].values()))


def main():
    parser = argparse.ArgumentParser(description="Sweep of the filter's saturated integral weight on the relock cases")
    parser.add_argument("params", nargs="+", help="parameter JSON files")
    parser.add_argument("--folder", default=str(ROOT / "build" / "sat_sweep"))
    arguments = parser.parse_args()
    model = model_bench()
    sets = {Path(path).stem: model_params.read(path) for path in arguments.params}
    rows = sweep(model, sets, arguments.folder)

    names = list(sets)
    print("\n".join(table(rows, names)))
    best = best_weight(rows)
    if best is None:
        print("no weight passes every relock case")
        return 1
    print(f"chosen SAT_WEIGHT = {best['weight']}, margin {RELOCK_LIMIT_US - max(best['worst'].values()):.2f} us")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, RuntimeError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
