import concurrent.futures
import os
import pathlib
import subprocess
import tempfile

import numpy as np

UNIT = "L=1 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 m=1 mult=1"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# name: (process, AVDD, temperature)
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.7, 0),
    "ss_hot": ("ss", 1.7, 85),
    "ss_hot_lowrc": ("ss", 1.7, 85),
    "ff_hot": ("ff", 1.9, 85),
}


def library(process):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SystemExit(f"no model library at {path}")
    return f".lib {path} {process}"


def simulate(deck, outputs):
    """Run one deck in a scratch folder and return the named wrdata files as arrays."""
    with tempfile.TemporaryDirectory(prefix="sizing_") as folder:
        deck_path = pathlib.Path(folder) / "run.sp"
        deck_path.write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = {}
        for name in outputs:
            path = pathlib.Path(folder) / name
            if not path.is_file():
                raise RuntimeError(f"ngspice wrote no {name}:\n{result.stdout[-2000:]}")
            data[name] = np.atleast_2d(np.loadtxt(path))
        return data


def run_all(jobs, tasks):
    """Run (label, function) pairs on a pool and return {label: value}, raising on any failure."""
    if jobs < 1:
        raise SystemExit("--jobs must be at least 1")
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function): label for label, function in tasks}
        for future in concurrent.futures.as_completed(futures):
            label = futures[future]
            try:
                results[label] = future.result()
            except Exception as error:
                failures.append(f"{label}: {error}")
    if failures:
        raise SystemExit("failed runs:\n" + "\n".join(failures))
    return results


def write_csv(path, header, rows):
    """Write rows of labels and numbers, refusing an empty table or a non-finite number."""
    if len(rows) == 0:
        raise SystemExit(f"no rows for {path}")
    lines = [",".join(header)]
    for row in rows:
        cells = []
        for value in row:
            if isinstance(value, str):
                cells.append(value)
                continue
            if not np.isfinite(value):
                raise SystemExit(f"missing or non-finite value in {path}: {list(row)}")
            cells.append(f"{value:.6g}")
        lines.append(",".join(cells))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
