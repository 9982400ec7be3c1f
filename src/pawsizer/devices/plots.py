"""Plots of the device tables"""

import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .resistance import on_resistance  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]


def commit():
    """Short hash of HEAD, marked when the sources differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "src", "specs"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git failed)"
    return f"{head} with uncommitted changes" if changed.strip() else head


def caption(figure, command):
    figure.text(0.01, 0.01, f"Made by `{command}` at commit {commit()}", fontsize=7,
                color="0.3", ha="left", va="bottom")


def plot_on_resistance(devices, path, command):
    corners = [corner.name for corner in devices.spec.corners]
    vdd = devices.spec.vdd
    figure, axes = plt.subplots(1, 3, figsize=(12, 4.2), sharey=True)
    for corner in corners:
        n = devices.role(corner, "m2")
        p = devices.role(corner, "m3")
        panels = (([(n.ron, 1)], "NMOS"), ([(p.ron, 1)], "PMOS"),
                  ([(n.ron, 1), (p.ron, 1)], "transmission gate"))
        for axis, (branches, _) in zip(axes, panels):
            volts, ohms = on_resistance(branches, 0.0, vdd, curve=True)
            axis.semilogy(volts, ohms, label=corner)
    n_class = devices.roles["m2"]
    p_class = devices.roles["m3"]
    titles = (f"NMOS, one finger of {n_class.finger_um:g} um",
              f"PMOS, one finger of {p_class.finger_um:g} um",
              "transmission gate, one finger each")
    for axis, title in zip(axes, titles):
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("channel voltage (V)")
        axis.set_ylim(50, 1e7)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("on-resistance (ohm)")
    axes[2].legend(fontsize=8)
    figure.suptitle("On-resistance at L = 0.15 um, gate fully on, 1 mV across", fontsize=11)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, command)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_off_current(devices, path, command, corner="ff_hot"):
    spec = devices.spec
    figure, axis = plt.subplots(figsize=(7, 4.5))
    shown = [("M1, NMOS half", devices.role(corner, "m1_n")),
             ("M1, PMOS half", devices.role(corner, "m1_p"))]
    for item in devices.classes:
        if "extra" in item.users:
            shown.append(("PMOS at L = 0.15 um, not drawn", devices.get(corner, item)))
    for label, data in shown:
        volts = data.off.volts
        amps = np.maximum(np.abs(data.off.values), 1e-16)
        axis.semilogy(volts, amps, label=f"{label} ({data.device})")
    axis.axvline(spec.vcm, color="0.5", linewidth=0.8)
    axis.set_xlabel("voltage of the held terminal (V), the other on vcm")
    axis.set_ylabel("off current of one finger (A)")
    axis.set_title(f"Off current of the M1 classes at {corner}, gate at its off rail",
                   fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, command)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_all(devices, folder, command):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = [folder / "on_resistance.png", folder / "off_current_ff_hot.png"]
    plot_on_resistance(devices, paths[0], command)
    plot_off_current(devices, paths[1], command)
    return paths
