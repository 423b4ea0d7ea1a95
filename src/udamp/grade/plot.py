"""The class at a glance: one row per graded hand-in, one column per graded row, pass or fail, so
course staff see which figure a class misses (the tables give the values)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")   # no display: staff run udamp on a server or in CI
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .outputs import PNG_SOFTWARE  # noqa: E402

# pass, fail, not measured (the bench printed no figure, or no claim was made)
COLOURS = matplotlib.colors.ListedColormap(["#c0392b", "#27ae60", "#bdc3c7"])


def _column(row: dict, points: set) -> str:
    where = f" {row['corner']} {row['temp']:g}C" if len(points) > 1 else ""
    return f"{row['figure']}{' claim' if row['kind'] == 'claim' else ''}{where}"


def class_chart(recs: list[dict], path: Path) -> Path:
    graded = [r for r in recs if r["status"] == "graded"]
    points = {(row["corner"], row["temp"]) for r in graded for row in r["rows"] if row["kind"] != "claim"}
    columns = list(dict.fromkeys(_column(row, points) for r in graded for row in r["rows"]))
    grid = np.full((max(1, len(graded)), max(1, len(columns))), 2)
    for i, rec in enumerate(graded):
        for row in rec["rows"]:
            grid[i, columns.index(_column(row, points))] = 2 if row["value"] is None else int(row["passed"])
    fig, ax = plt.subplots(figsize=(2 + 0.38 * len(columns), 1.6 + 0.3 * len(graded)))
    ax.imshow(grid, cmap=COLOURS, vmin=0, vmax=2, aspect="auto")
    ax.set_xticks(range(len(columns)), columns, rotation=60, ha="right", fontsize=7)
    ax.set_yticks(range(len(graded)), [f"{Path(r['file']).name}  {r['points'] - r['bonus_points']}/"
                                       f"{r['max_points']} +{r['bonus_points']}" for r in graded], fontsize=7)
    rejected = len(recs) - len(graded)
    ax.set_title(f"{len(graded)} hand-ins graded, {rejected} rejected: green pass, red fail, grey no figure "
                 "or no claim", fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110, metadata={"Software": PNG_SOFTWARE})
    plt.close(fig)
    return path
