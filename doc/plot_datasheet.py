"""Curves of the datasheet from the run folders of one signoff run.

python doc/plot_datasheet.py build/signoff/inabsorb/spec doc/datasheet
Needs matplotlib and NumPy. Every curve comes from a table that a bench wrote in
its run folder, and a missing or unreadable table stops the script.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_hot_bcs", "ss_cold_hv", "ff_cold_wcs"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_hot_bcs": "tab:orange", "ss_cold_hv": "tab:blue", "ff_cold_wcs": "tab:green"}
CODE_PINS = ["v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)"]


def read_table(path, numeric=True):
    """Columns of a table with a header line, as a dict of arrays."""
    if not os.path.isfile(path):
        sys.exit(f"plot_datasheet: {path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        sys.exit(f"plot_datasheet: {path} holds no rows")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        sys.exit(f"plot_datasheet: {path} has a row whose length differs from its header")
    columns = {}
    for index, name in enumerate(header):
        values = [row[index] for row in rows]
        if numeric:
            try:
                values = np.array([float(value) for value in values])
            except ValueError:
                sys.exit(f"plot_datasheet: {path} column {name} is not numeric")
            if not np.all(np.isfinite(values)):
                sys.exit(f"plot_datasheet: {path} column {name} is not finite")
        columns[name] = values
    return columns


def run_table(spec, bench, corner, name, numeric=True):
    return read_table(os.path.join(spec, bench, corner, name), numeric)


def figure(width=6.0, height=3.6, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(width, height), sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, color="0.85")
    return fig, axes[:, 0]


def save(fig, folder, name):
    fig.tight_layout()
    fig.savefig(os.path.join(folder, name), dpi=90)
    plt.close(fig)


def gain_and_match(spec, folder):
    fig, (gain, match) = figure(height=5.2, rows=2)
    for corner in CORNERS:
        table = run_table(spec, "sparam", corner, "sparam_db.dat")
        ghz = table["frequency"] / 1e9
        gain.plot(ghz, table["s21_db"], color=COLOURS[corner], label=corner)
        match.plot(ghz, table["s11_db"], color=COLOURS[corner], label=corner)
    gain.set_ylabel("S21 (dB)")
    gain.set_ylim(-10, 16)
    gain.legend(fontsize=8, ncol=4)
    match.set_ylabel("S11 (dB)")
    match.set_xlabel("frequency (GHz)")
    match.axhline(-10, color="0.4", linestyle="--", linewidth=0.8)
    match.axhline(-8, color="0.4", linestyle=":", linewidth=0.8)
    save(fig, folder, "gain-s11.png")


def band(spec, folder, samples=10):
    fig, (axis,) = figure()
    axis.axvspan(7.0, 9.0, color="0.93")
    for corner in CORNERS:
        for sample in range(1, samples + 1):
            table = run_table(spec, "sparam", f"{corner}_sample_{sample}", "sparam_db.dat")
            ghz = table["frequency"] / 1e9
            axis.plot(ghz, table["s21_db"], color=COLOURS[corner], linewidth=0.5, alpha=0.5)
        table = run_table(spec, "sparam", corner, "sparam_db.dat")
        axis.plot(table["frequency"] / 1e9, table["s21_db"], color=COLOURS[corner], linewidth=1.6, label=corner)
    axis.axhline(6, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlim(6, 10)
    axis.set_ylim(4, 14)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.legend(fontsize=8, ncol=3, loc="lower center")
    save(fig, folder, "gain-band.png")


def absorption(spec, folder):
    fig, (axis,) = figure()
    wide = run_table(spec, "noabs", "tt", "absorptive_wide.dat")
    without = run_table(spec, "noabs", "tt", "noabs_db.dat")
    conventional = run_table(spec, "noabs", "tt", "conventional.dat")
    axis.plot(wide["frequency"] / 1e9, wide["s11_db"], color="black",
              label="with the resistive branch")
    axis.plot(without["frequency"] / 1e9, without["s11_db"], color="tab:red",
              label="resistive branch removed")
    axis.plot(conventional["frequency"] / 1e9, conventional["s11_db"], color="tab:blue",
              label="conventional input matched at 8 GHz")
    axis.axhline(-10, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.legend(fontsize=8)
    save(fig, folder, "s11-absorption.png")


def noise(spec, folder):
    fig, (axis,) = figure()
    for corner in CORNERS:
        table = run_table(spec, "noise", corner, "noise_nf.dat")
        axis.plot(table["frequency"] / 1e9, table["nf_db"], color=COLOURS[corner], label=corner)
    axis.axhline(7, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_ylim(0, 16)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.legend(fontsize=8, ncol=4)
    save(fig, folder, "nf.png")


def printed(path, names):
    """Figures printed as 'name = value' in a bench's log."""
    if not os.path.isfile(path):
        sys.exit(f"plot_datasheet: {path} is missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split()
            if len(parts) == 3 and parts[1] == "=" and parts[0] in names:
                if parts[0] in values:
                    sys.exit(f"plot_datasheet: {path} prints {parts[0]} twice")
                values[parts[0]] = float(parts[2])
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit(f"plot_datasheet: {path} prints no {' '.join(missing)}")
    return values


def gain_code(spec, folder):
    fig, (axis,) = figure()
    for corner in CORNERS:
        table = run_table(spec, "model", corner, "model_gain_code.dat")
        axis.plot(table["code"], table["gain_db"], color=COLOURS[corner], label=corner)
        found = printed(os.path.join(spec, "sparam", corner, "command.log"), ["code", "gain_db"])
        axis.plot(found["code"], found["gain_db"], "o", color=COLOURS[corner])
    axis.set_xlabel("bias code")
    axis.set_ylabel("gain at 8 GHz (dB)")
    axis.legend(fontsize=8, ncol=4)
    save(fig, folder, "gain-code.png")


def drift(spec, folder):
    fig, (temperature, supply) = plt.subplots(1, 2, figsize=(7.5, 3.6), sharey=True)
    for axis in (temperature, supply):
        axis.grid(True, color="0.85")
        axis.axhline(6, color="0.4", linestyle="--", linewidth=0.8)
    for corner in CORNERS:
        table = run_table(spec, "drift", corner, "drift_gains.dat", numeric=False)
        for prefix, marker in (("held_own", "o"), ("held_opposite", "^")):
            rows = [index for index, run in enumerate(table["run"]) if run.startswith(prefix)]
            values = {name: np.array([float(table[name][index]) for index in rows])
                      for name in ("cal_temp_c", "cal_vdd_v", "temp_c", "vdd_v", "gain_db")}
            along_temp = np.isclose(values["vdd_v"], values["cal_vdd_v"])
            along_vdd = np.isclose(values["temp_c"], values["cal_temp_c"])
            label = corner if prefix == "held_own" else None
            for axis, mask, x in ((temperature, along_temp, values["temp_c"]),
                                  (supply, along_vdd, values["vdd_v"])):
                order = np.argsort(x[mask])
                axis.plot(x[mask][order], values["gain_db"][mask][order], marker=marker,
                          color=COLOURS[corner], linestyle="-" if prefix == "held_own" else ":",
                          label=label)
    temperature.set_xlabel("die temperature (C)")
    temperature.set_ylabel("gain at 8 GHz, code held (dB)")
    supply.set_xlabel("supply (V)")
    temperature.legend(fontsize=8)
    save(fig, folder, "drift.png")


def search(spec, folder, corner="tt"):
    table = run_table(spec, "chain", corner, "chain.dat")
    microseconds = table["time"] * 1e6
    vdd = max(table["v(en)"])
    code = sum((table[pin] > vdd / 2).astype(int) << bit for bit, pin in enumerate(CODE_PINS))
    fig, axes = figure(height=4.6, rows=3)
    axes[0].plot(microseconds, table["v(en)"], color="black", label="EN")
    axes[0].plot(microseconds, table["v(done)"], color="tab:red", label="DONE")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="center left")
    axes[1].step(microseconds, code, where="post", color="black")
    axes[1].set_ylabel("CODE")
    axes[1].set_ylim(-1, 32)
    axes[2].plot(microseconds, table["v(xdut.xanalog.vb)"], color="tab:blue")
    axes[2].set_ylabel("VB (V)")
    axes[2].set_xlabel("time (us)")
    save(fig, folder, "search.png")


def mixer_spectrum(spec, folder):
    """Output lines of case 2 behind the mixer, from the im3 bench on the model."""
    # each case runs in a folder of its own, named by the row's im3_case, which
    # signoff run writes as 2 and signoff sim as 2.0
    runs = [run for run in ("tt_im3_case_2", "tt_im3_case_2.0") if os.path.isdir(os.path.join(spec, "im3", run))]
    if len(runs) != 1:
        sys.exit(f"plot_datasheet: {spec}/im3 holds {len(runs)} folders of case 2 at tt, not one")
    table = run_table(spec, "im3", runs[0], "im3_spectrum.dat")
    ghz = table["frequency"] / 1e9
    floor = -160.0
    fig, (axis,) = figure()
    for name, colour, offset, label in (("conventional_dbm", "tab:red", 0.006, "conventional input"),
                                         ("absorptive_dbm", "black", -0.006, "absorptive input")):
        levels = np.maximum(table[name], floor)
        axis.vlines(ghz + offset, floor, levels, color=colour, linewidth=1.5, label=label)
        axis.plot(ghz + offset, levels, "o", color=colour, markersize=3)
    axis.set_ylim(floor, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("output line (dBm)")
    axis.legend(fontsize=8)
    save(fig, folder, "mixer-spectrum.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py SPEC_FOLDER OUTPUT_FOLDER")
    spec, folder = sys.argv[1], sys.argv[2]
    os.makedirs(folder, exist_ok=True)
    for plot in (gain_and_match, band, absorption, noise, gain_code, drift, search, mixer_spectrum):
        plot(spec, folder)


if __name__ == "__main__":
    main()
