"""The class at a glance: one row per graded hand-in, one column per graded row, each cell the
row's state as the hand-in's table prints it in its result column (table.state: pass, FAIL, no
figure, no claim), one colour per state word and the words in the legend, so course staff see
which figure a class misses (the tables give the values)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import files, table
from .outputs import PNG_SOFTWARE

# one colour per state of table.STATES, and white for a cell the hand-in has no row for
COLOURS = {table.PASS: "#27ae60", table.FAIL: "#c0392b", table.NO_FIGURE: "#7f3f98", table.NO_CLAIM: "#bdc3c7"}
NO_ROW = ""
NO_ROW_COLOUR = "#ffffff"


@dataclass(frozen=True)
class Grid:
    files: list[str]                 # the graded hand-ins, in the order given
    labels: list[str]                # a row label per hand-in: its name and its parts' points
    columns: list[tuple]             # (figure, kind, corner, temp) of each column
    names: list[str]                 # each column's label
    cells: list[list[str]]           # [hand-in][column]: a state word of table.STATES, or NO_ROW


def _key(row: dict) -> tuple:
    return row["figure"], row["kind"], row["corner"], row["temp"]


def grid(recs: list[dict]) -> Grid:
    """The chart's cells, without matplotlib: every graded row of every graded hand-in, its state
    by table.state, the same function the table's result column prints."""
    graded = [r for r in recs if r["status"] == "graded"]
    points = {(row["corner"], row["temp"]) for r in graded for row in r["rows"] if row["kind"] != "claim"}
    columns = list(dict.fromkeys(_key(row) for r in graded for row in r["rows"]))
    names = [f"{f}{' claim' if k == 'claim' else ' bonus' if k == 'bonus' else ''}"
             f"{f' {c} {t:g}C' if len(points) > 1 else ''}" for f, k, c, t in columns]
    cells = []
    for rec in graded:
        states = {_key(row): table.state(row) for row in rec["rows"]}
        cells.append([states.get(col, NO_ROW) for col in columns])
    labels = [f"{files.shown(r['file'])}  {table.score(r, 'total')} +{table.score(r, 'bonus')} bonus"
              f"{' (cached)' if r.get('cached') else ''}" for r in graded]
    return Grid([r["file"] for r in graded], labels, columns, names, cells)


def class_chart(recs: list[dict], path: Path, runs: Path) -> Path:
    """The PNG; matplotlib is imported here, its config and cache in the run folder root `runs`, so
    grading writes nothing into HOME and a grade without --plot never loads it."""
    from ..plots import pyplot
    plt = pyplot(runs)
    from matplotlib.colors import to_rgb
    from matplotlib.patches import Patch

    g = grid(recs)
    colour = {**COLOURS, NO_ROW: NO_ROW_COLOUR}
    image = [[to_rgb(colour[c]) for c in row] for row in g.cells] or [[to_rgb(NO_ROW_COLOUR)]]
    fig, ax = plt.subplots(figsize=(3.5 + 0.38 * len(g.columns), 2.2 + 0.3 * len(g.files)))
    ax.imshow(image, aspect="auto", interpolation="nearest")
    ax.set_xticks(range(len(g.names)), g.names, rotation=60, ha="right", fontsize=7)
    ax.set_yticks(range(len(g.labels)), g.labels, fontsize=7)
    counts = {s: sum(r["status"] == s for r in recs) for s in ("graded", "rejected", "failed")}
    ax.set_title(f"{counts['graded']} hand-ins graded, {counts['rejected']} rejected, {counts['failed']} failed "
                 "(points: binding rows and claims of their maximum, the bonus apart)", fontsize=8)
    ax.legend(handles=[Patch(facecolor=COLOURS[s], edgecolor="black", label=s) for s in table.STATES],
              loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110, metadata={"Software": PNG_SOFTWARE})
    plt.close(fig)
    return path
