# ==============================================================================
# plot.py
# Plots the unit-cell table against cell width.
# ==============================================================================
from __future__ import annotations

import argparse
import os
import sys
import tempfile
from pathlib import Path

from arnside import unitcell

PANELS = (
    ("ron_ohm_um",     "Ron x W (Ohm um)", "ron_w"),
    ("coff_ff_per_um", "Coff / W (fF/um)", "coff_w"),
    ("cg_ff_per_um",   "Cg / W (fF/um)",   "cg_w"),
    ("rise_ps",        "gate rise 10-90 % (ps)", "rise"),
)
MARKERS = {1.0: "o", 2.0: "s", 4.0: "^"}


class PlotError(RuntimeError):
    """A table or a figure that cannot be plotted, with its reason."""


def limits(config: Path) -> dict[str, float]:
    """Each panel's row max from the configuration."""
    rows = {row.get("name"): row for row in unitcell.load_config(config).get("spec", [])}
    found = {}
    for figure, _, row in PANELS:
        if row not in rows or not isinstance(rows[row].get("max"), (int, float)):
            raise PlotError(f"{config} has no row {row} with a max")
        found[figure] = float(rows[row]["max"])
    return found


def plot(rows: list[dict], corner_names: list[str], bars: dict[str, float], margin: float, out: str) -> None:
    """Four panels, a line per corner and finger width, points at each NF."""
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed; make data installs it with the package's plots extra") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 2, figsize=(10, 7.5))
    colours = dict(zip(corner_names, ("black", "tab:red", "tab:blue", "tab:purple", "tab:green", "tab:orange")))
    for ax, (name, title, _) in zip(axes.flat, PANELS):
        for corner in corner_names:
            for wf in sorted({row["wf_um"] for row in rows}):
                line = sorted((row["cell_w_um"], row[name]) for row in rows
                              if row["corner"] == corner and row["wf_um"] == wf)
                ax.plot([x for x, _ in line], [y for _, y in line], color=colours.get(corner, "grey"),
                        marker=MARKERS.get(wf, "x"), markersize=4, linewidth=0.8,
                        label=f"{corner}, WF {wf:g} um")
        ax.axhline(bars[name], color="grey", linestyle="--", linewidth=0.8)
        if name == "rise_ps":
            ax.axhline(bars[name] * (1 - margin), color="grey", linestyle=":", linewidth=0.8)
        ax.set_xlabel("cell width NF x WF (um)")
        ax.set_title(title, fontsize=10)
        ax.grid(True, linewidth=0.3)
    axes.flat[0].legend(fontsize=6, ncol=2)
    figure.suptitle("bench unit on kpex-extracted swfets of 4 cells (data/unit_cell.csv); dashed: row limit, "
                    "dotted: limit less 10 %", fontsize=9)
    figure.tight_layout()

    # written beside the target and renamed, so a failed write leaves no half picture
    folder = os.path.dirname(os.path.abspath(out))
    handle, temporary = tempfile.mkstemp(suffix=".png", dir=folder)
    os.close(handle)
    try:
        figure.savefig(temporary, dpi=110, metadata={"Software": "python -m arnside.plot, from data/unit_cell.csv"})
        os.replace(temporary, out)
    finally:
        pyplot.close(figure)
        if os.path.exists(temporary):
            os.remove(temporary)


def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(prog="python -m arnside.plot",
                                      description="Plots data/unit_cell.csv against cell width into a PNG.")
    command.add_argument("table", metavar="CSV")
    command.add_argument("out", metavar="PNG")
    args = command.parse_args(argv)
    try:
        names = [c["name"] for c in unitcell.corners(unitcell.ROOT / unitcell.CONFIG)]
        rows = unitcell.read(Path(args.table), names)
        plot(rows, names, limits(unitcell.ROOT / unitcell.CONFIG), unitcell.MARGIN, args.out)
    except (unitcell.TableError, PlotError) as error:
        print(f"arnside.plot: {error}", file=sys.stderr)
        return 1
    print(f"arnside.plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
