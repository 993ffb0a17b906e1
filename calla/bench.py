# ------------------------------------------------------------------
# bench.py  model bench, report and command line
# ------------------------------------------------------------------
"""Command line of the model.

Run as ``python3 -m calla.bench bench`` from the model bench,
``python3 -m calla.bench report RUNDIR OUTDIR [--plot PNG]`` to print and keep
one corner's parameters and figures, or ``python3 -m calla.bench linearity
RATIODIR OUTFILE`` to tabulate the cancellation error of every code from the
mismatch samples of the ratio bench.
"""
import argparse
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from calla import linearity, noise, rawfile
from calla.blocks import circuit_in_rms, fit_parameters, simulate
from calla.model import BAND, PULSE_BAND, VCM, ModelError, density, in_rms, load, save
from calla.records import RATE, RECORDS, make_record, record_figures, record_search
from calla.search import steady_residual

# codes at which the model is held to the whole circuit's noise
CODES = (7, 3)


# ---------------------------------------------------------------- figures
def error_db(model, circuit):
    return abs(20 * math.log10(model / circuit))


def noise_figures(parameters, code, plot):
    """The model against one whole-circuit noise run at code, both without the host's allowance.

    CANCEL=7 keeps the plain names of row model_noise and adds the pulse
    band; other codes carry their code in every name."""
    suffix = "" if code == 7 else str(code)
    model, circuit = in_rms(parameters, code)[0], circuit_in_rms(plot)
    figures = {f"noise_err{suffix}_db": error_db(model, circuit),
               f"model_in_rms{suffix}_pa": model * 1e12,
               f"circuit_in_rms{suffix}_pa": circuit * 1e12}
    if code == 7:
        model, circuit = in_rms(parameters, code, *PULSE_BAND)[0], circuit_in_rms(plot, *PULSE_BAND)
        figures |= {"pulse_err_db": error_db(model, circuit),
                    "model_pulse_pa": model * 1e12,
                    "circuit_pulse_pa": circuit * 1e12}
    return figures


def ranges(figures, names):
    """dr_db and dr_host_db, each the smallest over the named records."""
    if not names:
        raise ModelError("no PPG record to take a dynamic range from")
    wanted = [f"record_{name}_dr{suffix}_db" for name in names for suffix in ("", "_host")]
    if missing := [name for name in wanted if name not in figures]:
        raise ModelError(f"figures {', '.join(missing)} are missing")
    return {f"dr{suffix}_db": min(figures[f"record_{name}_dr{suffix}_db"] for name in names)
            for suffix in ("", "_host")}


def show(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


# ---------------------------------------------------------------- model bench
def run():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set: run this through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    benches = Path.cwd() / "benches"
    corner, temp_c = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])

    # block runs
    array_text = simulate(benches / "model_array.sp", folder / "array", {})
    tia_text = simulate(benches / "model_tia.sp", folder / "tia", {"cancel": 0})
    leak_text = simulate(benches / "leak.sp", folder / "leak", {})
    parameters, fit_errors = fit_parameters(
        corner, temp_c, array_text,
        rawfile.read(folder / "array" / "model_array_one.raw"), rawfile.read(folder / "array" / "model_array_all.raw"),
        tia_text, rawfile.read(folder / "tia" / "model_tia_ac.raw"), rawfile.read(folder / "tia" / "model_tia_noise.raw"),
        leak_text)
    save(parameters, folder / "model_params.json")

    # whole circuit, as the noise bench
    figures = {}
    for code in CODES:
        where = folder / f"noise{code}"
        simulate(benches / "noise.sp", where, {"cancel": code})
        figures |= noise_figures(parameters, code, rawfile.read(where / "noise_density.raw"))

    # model alone
    model, parts = in_rms(parameters, 7, host=True)
    figures |= {
        "model_in_host_rms_pa": model * 1e12,
        "model_pulse_host_pa": in_rms(parameters, 7, *PULSE_BAND, host=True)[0] * 1e12,
        "gain_error_pct": parameters.gain_error_pct,
        "transimpedance_kohm": parameters.transimpedance_ohm / 1e3,
        "pole_khz": parameters.pole_hz / 1e3,
        "unit_error_pct": max(parameters.unit_error_pct, key=abs),
        "half_units": parameters.half_a / parameters.reference_a,
        "tia_offset_mv": parameters.tia_offset_v * 1e3,
        "search_residual_ua": steady_residual(parameters) * 1e6,
    }
    figures |= {f"model_{name}_pa": value * 1e12 for name, value in parts.items()}
    figures |= {f"fit_{name}_db": value for name, value in fit_errors.items()}

    # PPG records
    for record in RECORDS:
        figures |= {f"record_{record.name}_{name}": value for name, value in record_figures(parameters, record).items()}
    figures |= ranges(figures, [record.name for record in RECORDS])

    (folder / "model_figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    print(show(figures), end="")


# ---------------------------------------------------------------- report and plot
def report(rundir, outdir, plot=None):
    parameters = load(rundir / "model_params.json")
    try:
        figures = json.loads((rundir / "model_figures.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{rundir}: no readable model_figures.json ({error})") from None
    outdir.mkdir(parents=True, exist_ok=True)
    save(parameters, outdir / f"params_{parameters.corner}.json")
    (outdir / f"figures_{parameters.corner}.json").write_text(json.dumps(figures, indent=1) + "\n")

    print(f"model of calla-sink at {parameters.corner}, {parameters.temp_c:g} C, array extracted")
    for name, value in dataclasses.asdict(parameters).items():
        shown = " ".join(f"{number:.5g}" for number in value) if name == "unit_a" else \
            value if isinstance(value, str) else f"{value:.5g}"
        print(f"  {name:24s} {shown}")
    for name, value in figures.items():
        print(f"  {name:24s} {value:.5g}")
    if plot:
        draw(parameters, RECORDS[0], plot)


def draw(parameters, record, target, seconds=4.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    code = record_search(parameters, record)[0]
    time, out, _ = make_record(parameters, record, code)
    shown = time < seconds
    segment = 2 ** 16
    count = len(out) // segment
    residual = (out[:count * segment] - VCM).reshape(count, segment) / -parameters.transimpedance_ohm
    frequency = np.fft.rfftfreq(segment, 1 / RATE)
    window = np.hanning(segment)
    power = np.mean(np.abs(np.fft.rfft(residual * window, axis=1)) ** 2, axis=0) * 2 / (RATE * np.sum(window ** 2))
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    upper.plot(time[shown][::8], out[shown][::8], linewidth=0.6)
    upper.set_xlabel("time (s)")
    upper.set_ylabel("OUT (V)")
    upper.set_title(f"PPG record '{record.name}', {(record.ambient_a + record.led_a) * 1e6:.1f} uA DC, "
                    f"code {code} from the search, model at {parameters.corner}", fontsize=9)
    upper.grid(alpha=0.3)
    lower.loglog(frequency[inside], np.sqrt(power[inside]) * 1e12, linewidth=0.6, label="record, (OUT - VCM) / -R")
    lower.loglog(frequency[inside], density(parameters, frequency[inside], code) * 1e12, "--",
                 linewidth=1.0, label="model density")
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("pA/rtHz")
    lower.grid(alpha=0.3, which="both")
    lower.legend(fontsize=8)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="calla.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench")
    show = commands.add_parser("report")
    show.add_argument("rundir", type=Path)
    show.add_argument("outdir", type=Path)
    show.add_argument("--plot", type=Path)
    tabulate = commands.add_parser("linearity")
    tabulate.add_argument("rundir", type=Path)
    tabulate.add_argument("outfile", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "bench":
            run()
        elif arguments.command == "report":
            report(arguments.rundir, arguments.outdir, arguments.plot)
        else:
            errors = linearity.unit_errors(arguments.rundir)
            text = linearity.table(linearity.worst(errors), len(errors))
            arguments.outfile.parent.mkdir(parents=True, exist_ok=True)
            arguments.outfile.write_text(text)
            print(text, end="")
    except (ModelError, rawfile.RawError, noise.NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
