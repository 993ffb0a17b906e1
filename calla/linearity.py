# ------------------------------------------------------------------
# linearity.py  cancellation error of every code from ratio runs
# ------------------------------------------------------------------
from pathlib import Path

from calla.blocks import printed
from calla.model import UNIT_NOMINAL, ModelError, code_error


def unit_errors(rundir):
    """{run folder name: seven unit errors as fractions} from the ratio bench's logs."""
    found = {}
    for log in sorted(Path(rundir).glob("*/run.log")):
        text = log.read_text(errors="replace")
        found[log.parent.name] = tuple(printed(text, f"unit{k}_error_pct") / 100 for k in range(7))
    if not found:
        raise ModelError(f"{rundir}: no ratio runs")
    return found


def worst(errors):
    """[(code, worst error in A, in % of the code's current, run)] over every run, worst by magnitude."""
    rows = []
    for code in range(8):
        error, where = 0.0, ""
        for run, unit_error in errors.items():
            candidate = code_error(unit_error, code)
            if not where or abs(candidate) > abs(error):
                error, where = candidate, run
        rows.append((code, error * UNIT_NOMINAL, 100 * error / code if code else 0.0, where))
    return rows


def table(rows, runs):
    lines = [f"Cancellation error of every code over {runs} runs of the ratio bench, from the model, array extracted.",
             "", "| code | worst error (uA) | of the code's current (%) | run |", "|---|---|---|---|"]
    for code, error, percent, where in rows:
        lines.append(f"| {code} | {error * 1e6:+.5f} | {percent:+.3f} | {where} |" if code else
                     f"| {code} | {error * 1e6:+.5f} | - | - |")
    return "\n".join(lines) + "\n"
