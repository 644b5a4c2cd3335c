import argparse
import json
from dataclasses import replace
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from monsd2 import model, sndr  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
TRIM_CORNERS = ["tt", "slow_cold", "fast_hot", "slow_res_low", "fast_res_high"]
LEVELS_DBFS = np.arange(-80, 1, 5)
SAMPLES = 262144
SIZE = (6.4, 3.6)


def columns(path, count):
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * count:
        sys.exit(f"{path}: expected {2 * count} columns")
    return [table[:, 0]] + [table[:, 2 * k + 1] for k in range(count)]


def figures(log, prefix):
    values = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith(prefix):
            values[name] = float(value)
    return values


def save(fig, path, source):
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=110)
    plt.close(fig)
    print(f"wrote {path}")


# MODEL

def model_parameters(run):
    path = run / "spec/model/slow_cold/model_parameters.json"
    if not path.is_file():
        sys.exit(f"{path}: missing, run signoff first")
    return model.Parameters(**json.loads(path.read_text())["sndr"])


def spectrum_plot(p, out, source):
    fig, axis = plt.subplots(figsize=SIZE)
    for label, chop_period in (("CHOP low", 0), ("chopped", p.chop_period)):
        q = replace(p, chop_period=chop_period)
        bits, _, _ = model.tone(q, -6.0, 1e3, SAMPLES)
        result = sndr.measure(bits, q.clock_hz, q.band_hz)
        power = sndr.power_spectrum(bits)
        frequency = np.arange(len(power)) * q.clock_hz / len(bits)
        axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / sndr.FULL_SCALE_POWER + 1e-30), lw=0.6,
                      label=f"{label}, SNDR {result.sndr_db:.1f} dB")
    axis.axvline(p.band_hz, color="0.5", ls="--", lw=0.8)
    axis.set_xlim(frequency[1], p.clock_hz / 2)
    axis.set_ylim(-180, 0)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Power (dBFS per bin)")
    axis.set_title("Output spectrum, -6 dBFS 1 kHz, slow_cold")
    axis.legend(loc="lower right", fontsize="small")
    axis.grid(True, which="both", lw=0.3)
    save(fig, out, source)


def level_plot(p, out, source):
    levels, results = [], []
    for level in LEVELS_DBFS:
        bits, _, _ = model.tone(p, float(level), 1e3, SAMPLES)
        try:
            results.append(sndr.measure(bits, p.clock_hz, p.band_hz).sndr_db)
            levels.append(level)
        except sndr.SndrError as error:
            print(f"{level} dBFS: {error}")
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(levels, results, "o-", ms=3)
    axis.set_xlabel("Input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("SNDR against input level, 1 kHz, slow_cold")
    axis.grid(True, lw=0.3)
    save(fig, out, source)
    return dict(zip(levels, results))


# OTA AND LOOPS

def bode(traces, title, gain_label, out, source, gain_limits=None, legend_columns=1):
    """Gain and phase against frequency, traces as (frequency, gain_db, phase_deg, style, label)."""
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for frequency, gain_db, phase_deg, style, label in traces:
        gain.semilogx(frequency, gain_db, style, label=label)
        phase.semilogx(frequency, phase_deg, style)
    gain.axhline(0, color="0.5", lw=0.8)
    if gain_limits:
        gain.set_ylim(*gain_limits)
    gain.set_ylabel(gain_label)
    gain.legend(fontsize=7, ncol=legend_columns)
    gain.set_title(title)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", lw=0.3)
    save(fig, out, source)


def ota_plot(run, out, source):
    traces = []
    for corner in CORNERS:
        frequency, gain_db, phase_deg = columns(run / f"spec/ota_ac/{corner}/ota_ac.dat", 2)
        ugf = figures(run / f"spec/ota_ac/{corner}/command.log", "ugf_mhz")["ugf_mhz"]
        traces.append((frequency, gain_db, phase_deg, "-", f"{corner}, UGF {ugf:.0f} MHz"))
    bode(traces, "OTA differential gain, first integrator load (extracted)", "Gain (dB)", out, source)


def loops_plot(run, out, source):
    traces = []
    for corner in CORNERS:
        for k, style in ((1, "-"), (2, "--")):
            frequency, loop_db, loop_deg = columns(run / f"spec/loops/{corner}/loop_dm{k}.dat", 2)
            traces.append((frequency, loop_db, loop_deg, style, f"integrator {k}, {corner}"))
    bode(traces, "Differential loop gain in the integrating phase (Middlebrook)", "Loop gain (dB)", out, source,
         gain_limits=(-40, 80), legend_columns=2)


# BIAS

def itest_plot(itest_runs, out, source):
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in TRIM_CORNERS:
        logs = sorted((itest_runs / corner / "spec/itest_codes").glob(f"{corner}_temp_27*/run.log"))
        if len(logs) != 1:
            sys.exit(f"{itest_runs / corner}: expected one 27 C run of itest_codes, found {len(logs)}")
        log = logs[0]
        values = figures(log, "itest_code")
        codes = range(16)
        axis.plot(codes, [values[f"itest_code{code}_ua"] for code in codes], "o-", ms=3, label=corner)
    axis.axhspan(10 * 0.94, 10 * 1.06, color="0.9")
    axis.set_xlabel("Trim code")
    axis.set_ylabel("ITEST (uA)")
    axis.set_title("ITEST against trim code, 27 C (extracted bias)")
    axis.legend(fontsize=8)
    axis.grid(True, lw=0.3)
    save(fig, out, source)


def startup_plot(run, out, source):
    fig, axis = plt.subplots(figsize=SIZE)
    supply_axis = axis.twinx()
    for folder in sorted((run / "spec/startup").glob("tt_*")):
        time, supply, current = columns(folder / "startup.dat", 2)
        early = time < 40e-6
        line, = axis.plot(time[early] * 1e6, current[early] * 1e6, label=folder.name.replace("tt_", "tt, "))
        supply_axis.plot(time[early] * 1e6, supply[early], ":", color=line.get_color(), lw=0.8)
    # below 0.9 V of supply the tester's pin forward-biases the ITEST drain into the well
    axis.set_ylim(-5, 20)
    supply_axis.set_ylim(0, 2.5)
    supply_axis.set_ylabel("VDD (V), dotted")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("ITEST (uA)")
    axis.set_title("Reference start-up, 10 us supply ramp from zero")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(True, lw=0.3)
    save(fig, out, source)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/monsd2"))
    parser.add_argument("--itest", type=Path, default=Path("build/signoff/datasheet-itest"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--source", default="signoff run signoff/monsd2.toml")
    args = parser.parse_args()

    p = model_parameters(args.run)
    model_source = f"model, slow_cold parameters from {args.source}"
    spectrum_plot(p, args.out / "datasheet_spectrum.png", model_source)
    sweep = level_plot(p, args.out / "datasheet_sndr_level.png", model_source)
    for level, value in sweep.items():
        print(f"sndr_at_{int(level)}_dbfs = {value:.2f}")
    ota_plot(args.run, args.out / "datasheet_ota_ac.png", f"extracted OTA, {args.source}")
    loops_plot(args.run, args.out / "datasheet_loops.png", f"extracted OTA, {args.source}")
    startup_plot(args.run, args.out / "datasheet_startup.png", f"extracted bias, {args.source}")
    itest_plot(args.itest, args.out / "datasheet_itest.png", "extracted bias, signoff sim itest_codes")


if __name__ == "__main__":
    main()
