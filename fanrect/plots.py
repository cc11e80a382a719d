#----------------------------------------------------------------------
# plots.py  datasheet curves from bench runs and the model
#----------------------------------------------------------------------
"""Draw the datasheet's curves.

    python3 -m fanrect.plots RUNS OUTPUT

RUNS holds the signoff sim folders that `make plots` writes (pce, iout
and stress), and OUTPUT receives the PNG files. Transistor points come
from those runs' spec/values.csv, and lines come from fanrect.model.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from fanrect import model  # noqa: E402
from fanrect.results import RunError, points  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
STRESS_LIMIT_V = 1.32
WAKE_PIN_DBM = -10.0
IOUT_PIN_DBM = -10.0
PCE_POWERS = (-20, -16, -12, -8, -4, 0)
IOUT_VOLTS = (0.6, 0.9, 1.2, 1.5, 1.8)
STRESS_POWERS = (-12, -8, -4, 0)
IOUT_RANGE_UA = (-5.0, 25.0)


#----------------------------------------------------------------------
# sweep check
#----------------------------------------------------------------------

def require(found, expected, what):
    """Every corner must hold exactly the swept values, so a failed run is never left out."""
    for corner in CORNERS:
        swept = sorted(x for x, _ in found.get(corner, []))
        if swept != sorted(float(x) for x in expected):
            raise RunError(f"{what} at {corner}: swept {swept}, expected {sorted(expected)}")
    return found


#----------------------------------------------------------------------
# figures
#----------------------------------------------------------------------

def new_figure():
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    axes.grid(True, color="0.85")
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def draw_points(axes, found, unit_scale=1.0, label="{corner}, extracted core"):
    for corner in CORNERS:
        if corner not in found:
            continue
        xs = [x for x, _ in found[corner]]
        ys = [y * unit_scale for _, y in found[corner]]
        axes.plot(xs, ys, "o", color=COLOURS[corner], label=label.format(corner=corner))


def pce_plot(runs, output):
    found = require(points(Path(runs) / "pce", "pce", "pin"), PCE_POWERS, "pce")
    figure, axes = new_figure()
    powers = np.arange(-20.0, 0.5, 0.5)
    for corner in CORNERS:
        rows = model.pce_sweep(corner, powers=powers)
        axes.plot([row["pin_dbm"] for row in rows], [row["pce_pct"] for row in rows], "-",
                  color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
    draw_points(axes, found)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("PCE at VSTORE = 1.30 V (%)")
    axes.legend(fontsize=7, ncol=2)
    save(figure, Path(output) / "pce.png")


def current_plot(runs, output):
    found = require(points(Path(runs) / "iout", "load", "vdd"), IOUT_VOLTS, "store current")
    figure, axes = new_figure()
    volts = np.linspace(0.6, 1.9, 131)
    for corner in CORNERS:
        curve = model.store_current_curve(IOUT_PIN_DBM, corner, volts)
        axes.plot([v for v, _ in curve], [1e6 * i for _, i in curve], "-", color=COLOURS[corner],
                  linewidth=1, label=f"{corner}, model")
    draw_points(axes, found)
    axes.set_ylim(*IOUT_RANGE_UA)
    axes.set_xlabel("VSTORE, held (V)")
    axes.set_ylabel("current into the store (uA)")
    axes.legend(fontsize=7, ncol=2)
    save(figure, Path(output) / "store_current.png")


def wake_plot(output):
    figure, panes = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    for axes, external, scale, unit in ((panes[0], 0.0, 1e6, "us"), (panes[1], 1e-6, 1e3, "ms")):
        record = model.wake_record(WAKE_PIN_DBM, external, "typ")
        times = [scale * point["time_s"] for point in record["trace"]]
        axes.plot(times, [point["vstore_v"] for point in record["trace"]], "-", color="tab:blue",
                  label="VSTORE")
        axes.plot(times, [point["vout_v"] for point in record["trace"]], "--", color="tab:orange",
                  label="VOUT")
        axes.step(times, [0.2 * point["pgood"] for point in record["trace"]], where="post",
                  color="0.3", linewidth=0.8, label="PGOOD (0.2 V = high)")
        title = "20 pF on chip" if external == 0 else "20 pF and 1 uF external"
        axes.set_title(f"{title}, typ, -10 dBm", fontsize=9)
        axes.set_xlabel(f"time ({unit})")
        axes.grid(True, color="0.85")
    panes[0].set_ylabel("voltage (V), model")
    panes[0].legend(fontsize=7)
    save(figure, Path(output) / "wake.png")


def stress_plot(runs, output):
    found = require(points(Path(runs) / "stress", "stress", "pin"), STRESS_POWERS, "stress")
    figure, axes = new_figure()
    draw_points(axes, found)
    for corner in CORNERS:
        if corner in found:
            axes.plot(*zip(*found[corner]), "-", color=COLOURS[corner], linewidth=0.8)
    axes.axhline(STRESS_LIMIT_V, color="black", linestyle="--", linewidth=1,
                 label="limit 1.32 V")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("largest device voltage (V)")
    axes.legend(fontsize=8)
    save(figure, Path(output) / "device_voltage.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m fanrect.plots RUNS OUTPUT", file=sys.stderr)
        return 2
    runs, output = argv
    try:
        pce_plot(runs, output)
        current_plot(runs, output)
        wake_plot(output)
        stress_plot(runs, output)
    except (RunError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
