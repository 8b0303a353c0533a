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


def sweep(model, sets, folder):
    rows = []
    for weight in WEIGHTS:
        row = {"weight": weight, "passed": 0, "cases": 0, "worst": {}}
        for name, params in sets.items():
            run_folder = Path(folder) / f"sat{weight}" / name
            run_folder.mkdir(parents=True, exist_ok=True)
            flat = model_params.write_flat(params, run_folder / "model_params.txt")
            image = model.build_image(run_folder, weight)
            results, _ = model.run_cases(image, flat, model.relock_cases(), run_folder)
            times = []
            for result in results:
                row["cases"] += 1
                relock = result["figures"].get("relock_us")
                if result["failures"] == 0 and relock:
                    row["passed"] += 1
                    times.append(relock[-1])
                else:
                    times.append(float("inf"))
            row["worst"][name] = max(times)
        rows.append(row)
    return rows


def main():
    parser = argparse.ArgumentParser(description="Sweep of the filter's saturated integral weight on the relock cases")
    parser.add_argument("params", nargs="+", help="parameter JSON files")
    parser.add_argument("--folder", default=str(ROOT / "build" / "sat_sweep"))
    arguments = parser.parse_args()
    model = model_bench()
    sets = {Path(path).stem: model_params.read(path) for path in arguments.params}
    rows = sweep(model, sets, arguments.folder)

    names = list(sets)
    print("| SAT_WEIGHT | relock cases passed | " + " | ".join(f"worst relock, {name} (us)" for name in names) + " |")
    print("|---|---|" + "---|" * len(names))
    for row in rows:
        worst = " | ".join("none" if row["worst"][name] == float("inf") else f"{row['worst'][name]:.2f}" for name in names)
        print(f"| {row['weight']} | {row['passed']} of {row['cases']} | {worst} |")
    passing = [row for row in rows if row["passed"] == row["cases"]]
    if not passing:
        print("no weight passes every relock case")
        return 1
    best = min(passing, key=lambda row: max(row["worst"].values()))
    print(f"chosen SAT_WEIGHT = {best['weight']}, margin {RELOCK_LIMIT_US - max(best['worst'].values()):.2f} us")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, RuntimeError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
