# ---------------------------------------------------------------------------
# predict.py  Predicted figures of the planted sizing faults
# ---------------------------------------------------------------------------

import argparse
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..gmid import lookup
from . import loop, ota, sizing, stage as stage_module

ROOT = Path(__file__).resolve().parents[2]
# each planted change with the narrowest make target that builds it
FAULTS = {
    "ss_sized_from_ff": ("tests/faults/ss_sized_from_ff.patch", "sizing"),
    "half_input_pair":  ("tests/faults/half_input_pair.patch", "design"),
}
# the design file that each target writes: a fresh sizing, or the committed file written again
WRITES = {"sizing": sizing.SIZED_FILE, "design": sizing.DESIGN_FILE}
KEPT_OUT = {".git", ".venv", "build", "__pycache__", ".pytest_cache"}


class PredictionError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Copy, patch and build
# ---------------------------------------------------------------------------

def copy_project(root, target):
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(root, target, symlinks=True,
                    ignore=lambda folder, names: [name for name in names if name in KEPT_OUT or name.endswith(".egg-info")])


def apply_patch(patch, target):
    if not patch.is_file():
        raise PredictionError(f"no patch {patch}")
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", str(patch)],
                            cwd=target, capture_output=True, text=True)
    if result.returncode != 0:
        raise PredictionError(f"{patch.name} does not apply to the project: "
                              f"{(result.stdout + result.stderr).strip()}")


def build_copy(target, tables, venv, log, goal="sizing"):
    """The design file that the make goal writes in the copy, on the product's tables."""
    if goal not in WRITES:
        raise PredictionError(f"no make goal {goal}; the goals are {', '.join(WRITES)}")
    written = target / WRITES[goal]
    (target / "build").mkdir(exist_ok=True)
    (target / "build" / "gmid").symlink_to(Path(tables).resolve(), target_is_directory=True)
    command = ["make", "--no-print-directory", "-C", str(target), "-o", "build/gmid/complete",
               f"VENV={Path(venv).resolve()}", goal]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1"))
    if result.returncode != 0 or not written.is_file():
        tail = " | ".join(log.read_text(errors="replace").strip().splitlines()[-3:])
        raise PredictionError(f"the {goal} of the copy failed (exit {result.returncode}), see {log}: {tail}")
    return written


def predict(name, patch, work, tables, venv, limits, goal="sizing"):
    target = work / name
    copy_project(ROOT, target)
    apply_patch(patch, target)
    design = build_copy(target, tables, venv, work / f"{name}.log", goal)
    try:
        return sizing.evaluate_file(design, tables, limits)
    except (ValueError, FileNotFoundError, lookup.TableError, ota.BudgetError, loop.LoopError) as error:
        raise PredictionError(f"{name}: the changed design can't be evaluated: {error}") from None


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def summary(found):
    lines = ["| Planted change | Least gain (dB) | Least PM (deg) | Largest settling error (%) | Largest noise (uVrms) "
             "| Rows crossed |", "|---|---:|---:|---:|---:|---|"]
    for name, evaluated in found.items():
        figures = evaluated["figures"]
        low = min(figures.items(), key=lambda item: item[1]["gain_db"])
        phase = min(figures.items(), key=lambda item: item[1]["phase_deg"])
        slow = max(figures.items(), key=lambda item: item[1]["settle_pct"])
        loud = max(figures.items(), key=lambda item: item[1]["noise_uv"])
        rows_crossed = ", ".join(row for row in evaluated["crossed"]) or "none"
        lines.append(f"| {name} | {low[1]['gain_db']:.2f} ({low[0]}) | {phase[1]['phase_deg']:.1f} ({phase[0]}) | "
                     f"{slow[1]['settle_pct']:.4f} ({slow[0]}) | {loud[1]['noise_uv']:.1f} ({loud[0]}) | {rows_crossed} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m anistage.budget.predict",
                                     description="Apply each planted sizing fault to a copy, size it there and "
                                                 "evaluate the changed design with the right tables.")
    parser.add_argument("--tables", type=Path, default=lookup.ROOT)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "predict")
    parser.add_argument("--venv", type=Path, default=ROOT / ".venv")
    parser.add_argument("--limits", type=Path, default=stage_module.LIMITS)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "design" / "predictions.json")
    parser.add_argument("--faults", nargs="+", default=list(FAULTS), choices=list(FAULTS))
    args = parser.parse_args(argv)
    args.work.mkdir(parents=True, exist_ok=True)

    found, failed = {}, []
    with ThreadPoolExecutor(max_workers=len(args.faults)) as pool:
        jobs = {name: pool.submit(predict, name, ROOT / FAULTS[name][0], args.work, args.tables, args.venv,
                                  args.limits, FAULTS[name][1])
                for name in args.faults}
        for name, job in jobs.items():
            try:
                found[name] = job.result()
            except (PredictionError, stage_module.SpecError, OSError) as error:
                failed.append(name)
                print(f"predict: {name}: {error}", file=sys.stderr)
    if failed:
        print(f"predict: no prediction for {', '.join(failed)}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(sizing.rounded(found), indent=1, sort_keys=True) + "\n")
    print(summary(found))
    for name, evaluated in found.items():
        print()
        print(sizing.format_evaluation(name, evaluated))
    print(f"\nwrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
