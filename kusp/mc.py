"""kusp mc: a bench over device mismatch, with fixed seeds, at one or more corners.

Each run is one sample: the kit's mismatch sections and `.option seed=N`, as signoff draws a
row's samples, in a folder of its own with one ngspice thread. It judges nothing against the
limits, which is signoff's work; it prints each run's figure and the mean, sigma and three
sigma per corner.
"""
import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .progress import Progress
from .sim import ALIASES, SimError, assemble, corner_of, run_one


class McError(Exception):
    pass


def seeds(first, runs):
    """The fixed seeds of a draw: first, first + 1, ... (ngspice takes seeds from 1)."""
    if not isinstance(runs, int) or runs < 2:
        raise McError(f"--runs {runs!r}: at least 2 runs are needed for a sigma")
    if not isinstance(first, int) or first < 1:
        raise McError(f"--seed {first!r} is not a whole number from 1")
    return list(range(first, first + runs))


def statistics(values):
    """Mean, sigma (sample, n - 1) and three sigma of the runs that gave a figure."""
    values = list(values)
    if len(values) < 2:
        raise McError(f"{len(values)} run(s) gave the figure; a sigma needs 2")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise McError("a run's figure is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"n": len(values), "mean": mean, "sigma": sigma, "three_sigma": 3 * sigma}


def worst(summary):
    """The corner with the largest three sigma; the first of equals."""
    if not summary:
        raise McError("no corner to compare")
    return max(summary, key=lambda corner: summary[corner]["three_sigma"])


def run(cell, bench, corners, runs, first_seed, root=".", workers=None, params=None, out=None):
    """Every seed at every corner; {corner: [(seed, figures or None, error or None)]}.

    A run that fails is kept as a void with its error, never as a zero. Every deck is
    assembled before any folder is made, so a refused call writes nothing.
    """
    bench = ALIASES.get(bench, bench)
    limits = tomllib.loads((Path(root) / "signoff" / "mixer.limits.toml").read_text())
    chosen = [corner_of(name, limits) for name in corners]
    params = dict(params or {})
    draws = seeds(first_seed, runs)
    jobs = []
    for corner in chosen:
        for seed in draws:
            deck = assemble(root, cell, bench, corner, params, seed=seed)
            folder = Path(root) / "build" / "mc" / cell / bench / corner["label"].replace(":", "_") / f"seed_{seed}"
            jobs.append((corner, seed, deck, folder))
    progress = Progress(f"kusp mc {cell} {bench}", len(jobs), out) if out else None

    def one(job):
        corner, seed, deck, folder = job
        try:
            figures, error = run_one(root, cell, bench, deck, corner, params, folder, seed=seed), None
        except (SimError, OSError) as failure:
            figures, error = None, str(failure)
        if progress:
            progress.done(f"{corner['label']} seed {seed}" + (" failed" if error else ""))
        return corner["label"], seed, figures, error

    found = {name: [] for name in corners}
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        for label, seed, figures, error in pool.map(one, jobs):
            found[label].append((seed, figures, error))
    return found


def summarise(found, figure):
    """Statistics of one figure per corner, over the runs that printed it."""
    summary = {}
    for corner, rows in found.items():
        values = [figures[figure] for _, figures, _ in rows if figures is not None and figure in figures]
        missing = [seed for _, figures, _ in rows if figures is not None and figure not in figures]
        if missing:
            raise McError(f"{corner}: the runs of seeds {', '.join(map(str, missing))} printed no {figure}")
        summary[corner] = statistics(values)
        summary[corner]["void"] = sum(1 for _, figures, _ in rows if figures is None)
    return summary


def report(found, figure, summary):
    lines = []
    for corner, rows in found.items():
        lines.append(f"{corner}:")
        for seed, figures, error in rows:
            lines.append(f"  seed {seed:>4}  " + (f"{figures[figure]:.6g}" if figures is not None else f"void: {error}"))
        stats = summary[corner]
        lines.append(
            f"  {figure}: mean {stats['mean']:.6g}, sigma {stats['sigma']:.6g}, 3 sigma {stats['three_sigma']:.6g} "
            f"over {stats['n']} runs, {stats['void']} void"
        )
    name = worst(summary)
    lines.append(f"largest 3 sigma of {figure}: {name}, {summary[name]['three_sigma']:.6g}")
    return "\n".join(lines)
