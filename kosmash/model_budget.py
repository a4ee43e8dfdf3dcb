# ------------------------------------------------------------------
# model_budget.py   error budget of the model at each corner
# ------------------------------------------------------------------
"""Writes the budget table of the model from a sign-off run.

Usage: python3 -m kosmash.model_budget RUN_FOLDER DOC LABEL

Reads the parameter record of the model bench's run at each corner without
mismatch (RUN_FOLDER/spec/model/CORNER/model_params.json), compares each
parameter with its budget in the plan, and runs the model's peak SNDR with
each error term alone.
"""

import json
import math
import sys
from pathlib import Path

from kosmash import model

CORNERS = ["typical", "slow", "fast"]
OSR = 16


class BudgetError(ValueError):
    pass


def read_params(run, corner):
    path = Path(run) / "spec" / "model" / corner / "model_params.json"
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: garbled ({error})") from None
    model.check_params(params)
    return params


def sample_records(run, corner):
    folder = Path(run) / "spec" / "model"
    records = []
    for path in sorted(folder.glob(f"{corner}_sample_*/model_params.json")):
        try:
            params = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BudgetError(f"{path}: garbled ({error})") from None
        model.check_params(params)
        records.append(params)
    return records


def spread(records):
    """Cancellation error, stage-1 offset and worst threshold error over samples."""
    cancel = [100 * (params["b"] / (params["a"] * params["g1"]) - 1) for params in records]
    offset = [1e3 * params["offset1_v"] for params in records]
    threshold = [max(abs(value - (i - 4) / 8 * params["vr"]) / (params["vr"] / 8)
                     for i, value in zip(range(1, 8), params["thresholds_v"])) for params in records]

    def summary(values, digits):
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1))
        return [f"{mean:.{digits}f}", f"{sigma:.{digits}f}", f"{min(values):.{digits}f}", f"{max(values):.{digits}f}"]

    return [["b/(a g1) - 1 (%)", *summary(cancel, 3)],
            ["stage-1 offset (mV)", *summary(offset, 2)],
            ["worst flash threshold error (LSB)", *summary(threshold, 3)]]


def parameters(params):
    """Each budgeted quantity of the plan, from one parameter record."""
    vr = params["vr"]
    lsb = vr / 8
    thresholds = [abs(value - (i - 4) / 8 * vr) / lsb for i, value in zip(range(1, 8), params["thresholds_v"])]
    levels = [abs(value - (2 * j - 7) / 8 * vr) / vr * 100 for j, value in enumerate(params["levels_v"])]
    gains = [params[key] for key in ("gain1_db", "gain2_db")]
    return {
        "OTA DC gain, stage 1 and 2 (dB)": " / ".join("inf" if gain is None else f"{gain:.1f}" for gain in gains),
        "b/(a g1) - 1 (%)": f"{100 * (params['b'] / (params['a'] * params['g1']) - 1):+.3f}",
        "stage-1 offset (mV)": f"{1e3 * params['offset1_v']:+.2f}",
        "worst flash threshold error (LSB)": f"{max(thresholds):.3f}",
        "worst DAC level error (% of Vr)": f"{max(levels):.3f}",
        "stage-1 and stage-2 time constant (ns)": f"{params['tau1_ns']:.2f} / {params['tau2_ns']:.2f}",
        "in-band noise, estimate (dBFS)": noise_dbfs(params),
    }


def noise_dbfs(params):
    if params["noise_v"] <= 0:
        return "none"
    return f"{20 * math.log10(params['noise_v'] / (params['vr'] / math.sqrt(2))):.1f}"


BUDGETS = {
    "OTA DC gain, stage 1 and 2 (dB)": "50 or more",
    "b/(a g1) - 1 (%)": "within 0.5",
    "stage-1 offset (mV)": "10 (3 sigma)",
    "worst flash threshold error (LSB)": "0.25",
    "worst DAC level error (% of Vr)": "0.5 (INL)",
    "stage-1 and stage-2 time constant (ns)": "0.6 (stage 1, slow)",
    "in-band noise, estimate (dBFS)": "-73",
}


def limiting(budgets):
    """A sentence on the largest loss of a single term at each corner."""
    parts = []
    for corner, table_ in budgets.items():
        terms = {term: value for term, value in table_.items() if term not in ("ideal", "all")}
        worst = min(terms, key=terms.get)
        parts.append(f"{worst} at {corner} ({table_['ideal'] - terms[worst]:+.1f} dB)")
    losses = [table_["ideal"] - table_["all"] for table_ in budgets.values()]
    if f"{min(losses):.1f}" == f"{max(losses):.1f}":
        together = f"about {max(losses):.1f} dB"
    else:
        together = f"{min(losses):.1f} to {max(losses):.1f} dB"
    return (f"The largest loss of a single term is {', '.join(parts)}, and all terms together cost "
            f"{together} against the ideal loop.")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + rows):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines)


def write(run, doc, label, folder):
    records = {corner: read_params(run, corner) for corner in CORNERS}
    quantities = {corner: parameters(params) for corner, params in records.items()}
    budgets = {}
    for corner, params in records.items():
        budgets[corner] = model.budget_table(params, Path(folder) / corner)

    samples = {corner: sample_records(run, corner) for corner in CORNERS}
    if not any(samples.values()):
        raise BudgetError(f"{run}: the model bench has no mismatch samples")
    terms = list(next(iter(budgets.values())))
    text = [
        ".. Generated by kosmash.model_budget. Do not edit by hand.",
        "",
        "==========================",
        "kosmash model error budget",
        "==========================",
        "",
        "1. Parameters against the plan",
        "===============================",
        "",
        f"The parameters below are those of the model bench's runs without mismatch in {label}.",
        "Each comes from the block runs of that bench at its corner. The transfer deck runs kos_int1 as",
        "extracted, and the OTA and noise decks rebuild each integrator's P2 network from the schematic OTA.",
        "The following table sets them beside the budgets of the plan.",
        "",
        table(["Quantity", "Budget", *CORNERS],
              [[name, BUDGETS[name], *[quantities[corner][name] for corner in CORNERS]] for name in BUDGETS]),
        "",
        "2. SNDR with each error term alone",
        "==================================",
        "",
        "The model was run with the ideal parameters of its corner (its own reference span) and one",
        "error term taken from the record, four tone phases a point. The following table gives the",
        "peak SNDR in dB. One record's peak moves by a few tenths of a dB with the tone's phase, so a",
        "term that moves the peak by less than about 0.5 dB is not resolved.",
        "",
        table(["Term", *CORNERS], [[term, *[f"{budgets[corner][term]:.1f}" for corner in CORNERS]] for term in terms]),
        "",
        limiting(budgets),
        "",
        "3. Spread over the mismatch samples",
        "===================================",
        "",
        "The model bench runs its decks for each mismatch sample of the sndr_peak row. The following",
        "table gives the mean, standard deviation, least and greatest value over those samples. The",
        "transfer record of 40 samples at slow (doc/transfer_spread.rst, the transfer bench itself)",
        "gave a cancellation error of mean -0.075%, sigma 0.147%, from -0.393% to +0.275%. The",
        "thresholds come from the flash bench's own deck, whose row covers 40 samples at slow.",
        "",
    ]
    for corner in CORNERS:
        if samples[corner]:
            text += [f"{corner.capitalize()}, {len(samples[corner])} samples:", "",
                     table(["Quantity", "Mean", "Sigma", "Least", "Greatest"], spread(samples[corner])), ""]
    Path(doc).write_text("\n".join(text))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    run, doc, label = argv
    try:
        write(run, doc, label, Path("build") / "model_budget")
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model_budget: {error}", file=sys.stderr)
        return 1
    print(f"wrote {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
