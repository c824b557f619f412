import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
from pymoo.algorithms.moo.nsga2 import NSGA2
from pymoo.core.evaluator import Evaluator
from pymoo.core.problem import Problem
from pymoo.core.repair import Repair
from pymoo.problems.static import StaticProblem

from lanexp import netlist, sizing as sizing_module, spice
from lanexp.sizing import Group, Sizing, SizingError

BLOCK = "log_lowpass"

# corner, temperature in C and supply in V; the first is the typical one
CORNERS = (("tt", 27, 3.3), ("ss", -40, 3.0), ("ff", 125, 3.6))

# The search varies the ratios k and R, the MIM capacitor, the compensation
# and the mirror length. I_B and the unit finger widths are not yet varied.
K_CHOICES = (0.125, 0.25, 0.375, 0.5)
RATIO_CHOICES = (10, 12, 14, 16, 20)
MIRROR_LENGTHS = (0.5, 1.0, 2.0)
CAPACITOR_SIDES = (10.0, 30.0)
COMPENSATION_FINGERS = (2, 12)
VARIABLES = ("k", "ratio", "capacitor_side", "pk", "mirror_length")

# the benches set I0 to 5 uA
BENCH_I0 = 5e-6

# limits of the binding rows with a margin each; the f_c window keeps 2 %,
# as the corner spread of 1.86 leaves no centring with 5 % (review finding R15)
FC_LEAST = 0.816e6
FC_MOST = 1.568e6
GAIN_MOST_DB = 0.5
SUPPLY_RATIO_MOST = 4.75
PROP_ERR_MOST_PCT = 12.0
DR_TARGET_DB = 46.0
# the stretch row of the supply with the input bias, held by a goal at its limit
SUPPLY_WITH_INPUTS_MOST = 5.0

# DR of a sine of 0.5 I0 peak, the THD row's amplitude, over the noise bench's
# output noise. It stands in for the dr bench until that is run here.
DR_PEAK = 0.5 * BENCH_I0

BENCHES = {
    "ac": ("fc_hz", "gain_db"),
    "tune": ("prop_err_pct", "supply_ratio_max", "supply_with_inputs_ratio_max"),
    "review/noise": ("noise_rms",),
}
CONSTRAINTS = ("fc_low", "fc_high", "gain", "supply", "supply_with_inputs", "prop_err", "dr")
OBJECTIVES = ("fc_per_ua", "dr_margin_db")
# a guard against a hung ngspice only
RUN_LIMIT_SECONDS = 300

# A candidate without figures gets these, so that its violation ranks it
# behind every candidate that was simulated. Its objectives are never compared.
FAILED_VIOLATION = 1e3
FAILED_OBJECTIVE = 1e9

NOISE_BAND = re.compile(r"^\.param\s+band_high\s*=.*$", re.MULTILINE | re.IGNORECASE)


def committed_values(base):
    """The design variables of a sizing, with its capacitor made square at the same area."""
    capacitor = base.capacitor
    return {
        "k": base.bias["k"],
        "ratio": base.bias["ratio"],
        "capacitor_side": round(math.sqrt(capacitor["width"] * capacitor["length"]), 2),
        "pk": base.groups["pfet_compensation"].fingers["pk"],
        "mirror_length": base.groups["pfet_mirror"].length,
    }


def encode(values):
    """The pymoo vector of a set of design values, discrete choices as their index."""
    return numpy.array([K_CHOICES.index(values["k"]), RATIO_CHOICES.index(values["ratio"]),
                        values["capacitor_side"], values["pk"],
                        MIRROR_LENGTHS.index(values["mirror_length"])], dtype=float)


def decode(vector):
    x = [float(value) for value in vector]
    return {
        "k": K_CHOICES[_index(x[0], K_CHOICES)],
        "ratio": RATIO_CHOICES[_index(x[1], RATIO_CHOICES)],
        "capacitor_side": round(min(max(x[2], CAPACITOR_SIDES[0]), CAPACITOR_SIDES[1]), 2),
        "pk": int(min(max(round(x[3]), COMPENSATION_FINGERS[0]), COMPENSATION_FINGERS[1])),
        "mirror_length": MIRROR_LENGTHS[_index(x[4], MIRROR_LENGTHS)],
    }


def _index(value, choices):
    return int(min(max(round(value), 0), len(choices) - 1))


def bounds():
    lower = [0, 0, CAPACITOR_SIDES[0], COMPENSATION_FINGERS[0], 0]
    upper = [len(K_CHOICES) - 1, len(RATIO_CHOICES) - 1, CAPACITOR_SIDES[1], COMPENSATION_FINGERS[1],
             len(MIRROR_LENGTHS) - 1]
    return numpy.array(lower, dtype=float), numpy.array(upper, dtype=float)


class GridRepair(Repair):
    """Puts each variable on its grid: indices and fingers whole, the capacitor side to 10 nm."""

    def _do(self, problem, X, **kwargs):
        return numpy.array([encode(decode(row)) for row in X])


def candidate_sizing(base, values):
    """A copy of base with the design values applied, or SizingError naming what can't be built.

    The DC gain a (W6/W5)(I_5/I_MD) stays 1 with a = R k, so the integrator has 4a
    and 8a fingers against M1 and M8, M5 has R M6 I_5/I0 fingers and PD has k PR.
    """
    k = values["k"]
    ratio = values["ratio"]
    side = values["capacitor_side"]
    mirror_length = values["mirror_length"]
    path = base.path

    # ranges
    if ratio < 10:
        raise SizingError(path, "bias.ratio", f"{ratio} is below 10, which leaves node s no headroom")
    if not CAPACITOR_SIDES[0] <= side <= CAPACITOR_SIDES[1]:
        raise SizingError(path, "capacitor.width", f"{side:g} um is outside {CAPACITOR_SIDES[0]:g} "
                          f"to {CAPACITOR_SIDES[1]:g} um")
    if mirror_length < sizing_module.MIN_LENGTH["pfet"]:
        raise SizingError(path, "group.pfet_mirror.length", f"{mirror_length:g} um is below the least drawn length")
    compressor, integrator = base.groups["compressor"], base.groups["integrator"]
    if (compressor.width, compressor.length) != (integrator.width, integrator.length):
        raise SizingError(path, "group.integrator", "its unit finger differs from the compressor's, "
                          "so its finger ratio is not a")

    # fingers
    fingers = {name: dict(group.fingers) for name, group in base.groups.items()}
    gain = ratio * k
    wanted = {
        ("pfet_source", "pd"): k * fingers["pfet_source"]["pr"],
        ("pfet_cascode", "pdc"): k * fingers["pfet_source"]["pr"],
        ("integrator", "m3"): gain * fingers["compressor"]["m1"],
        ("integrator", "m4"): gain * fingers["compressor"]["m2"],
        ("integrator", "m9"): gain * fingers["compressor"]["m8"],
        ("expander", "m5"): ratio * fingers["expander"]["m6"] * base.bias["source_fraction"],
        ("pfet_compensation", "pk"): values["pk"],
    }
    for (group, device), count in wanted.items():
        whole = round(count)
        if abs(count - whole) > 1e-9 or whole < 1:
            raise SizingError(path, f"group.{group}.fingers.{device}",
                              f"k = {k:g} and R = {ratio:g} give {count:g} fingers, not a whole number")
        fingers[group][device] = whole

    # groups, bias and capacitor
    groups = {}
    for name, group in base.groups.items():
        length = mirror_length if name in ("pfet_mirror", "pfet_mirror_cascode") else group.length
        groups[name] = Group(name, group.kind, group.width, float(length), fingers[name])
    bias = dict(base.bias, k=k, ratio=ratio)
    capacitor = dict(base.capacitor, width=float(side), length=float(side))
    return Sizing(path, bias, groups, capacitor)


def dump(sizing, path, header=""):
    """Write a sizing in the form sizing.load reads, the committed file's sections and fields."""
    lines = [line.rstrip() for line in header.splitlines()]
    if lines:
        lines.append("")

    lines.append("[bias]")
    for field in ("i0", "k", "ratio", "source_fraction"):
        lines.append(f"{field} = {_toml_number(sizing.bias[field])}")
    for group in sizing.groups.values():
        fingers = ", ".join(f"{name} = {count}" for name, count in group.fingers.items())
        lines += ["", f"[group.{group.name}]",
                  f'kind = "{group.kind}"',
                  f"width = {_toml_number(group.width)}",
                  f"length = {_toml_number(group.length)}",
                  f"fingers = {{ {fingers} }}"]
    lines += ["", "[capacitor]"]
    for field in ("width", "length", "units"):
        lines.append(f"{field} = {_toml_number(sizing.capacitor[field])}")
    netlist.write(path, "\n".join(lines) + "\n")


def _toml_number(value):
    # repr keeps a float a float, 10.0 and 5e-06 rather than 10 and 5e-6
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{value!r} is not a number")
    return str(value) if isinstance(value, int) else repr(float(value))


def evaluate(sizing, folder, corners=CORNERS, *, root=Path("."), template=None):
    """Simulate one candidate in its own folder and return its record.

    The record holds each figure as name_corner, the objectives, the constraint
    values (g <= 0 is met), feasible and the reason when it is not.
    """
    root = Path(root)
    folder = Path(folder)
    template = Path(template) if template is not None else root / "cells" / BLOCK / f"{BLOCK}.spice.j2"
    record = {}
    try:
        figures = _simulate(sizing, folder, corners, root, template)
    except (SizingError, spice.SpiceError) as error:
        return _failed(record, str(error))
    record.update(figures)

    # objectives
    names = [corner for corner, _, _ in corners]
    typical = names[0]
    supply = max(max(figures[f"supply_ratio_max_{name}"], figures[f"supply_with_inputs_ratio_max_{name}"])
                 for name in names)
    noise = figures["noise_rms"]
    if supply <= 0 or noise <= 0:
        return _failed(record, f"supply ratio {supply:g} or noise_rms {noise:g} A is not above zero")
    record["fc_per_ua"] = figures[f"fc_hz_{typical}"] / (supply * BENCH_I0 * 1e6)
    dynamic_range_db = 20 * math.log10(DR_PEAK / math.sqrt(2) / noise)
    record["dr_margin_db"] = dynamic_range_db - DR_TARGET_DB

    # constraints
    def worst(figure, key=lambda value: value, least=False):
        pick = min if least else max
        return pick(((key(figures[f"{figure}_{name}"]), name) for name in names), key=lambda pair: pair[0])

    checks = (
        ("fc_low", "fc_hz", worst("fc_hz", least=True), FC_LEAST, True),
        ("fc_high", "fc_hz", worst("fc_hz"), FC_MOST, False),
        ("gain", "|gain_db|", worst("gain_db", abs), GAIN_MOST_DB, False),
        ("supply", "supply_ratio_max", worst("supply_ratio_max"), SUPPLY_RATIO_MOST, False),
        ("supply_with_inputs", "supply_with_inputs_ratio_max", worst("supply_with_inputs_ratio_max"),
         SUPPLY_WITH_INPUTS_MOST, False),
        ("prop_err", "prop_err_pct", worst("prop_err_pct"), PROP_ERR_MOST_PCT, False),
        ("dr", "DR in dB", (dynamic_range_db, typical), DR_TARGET_DB, True),
    )
    reasons = []
    for name, label, (value, corner), limit, least in checks:
        violation = (limit - value) / limit if least else (value - limit) / limit
        record[f"g_{name}"] = violation
        if violation > 0:
            side = "below the least" if least else "above the most"
            reasons.append(f"{label} {value:.4g} at {corner} is {side} allowed {limit:.4g}")
    record["feasible"] = not reasons
    record["reason"] = "; ".join(reasons)
    return record


def _simulate(sizing, folder, corners, root, template):
    # netlist, with the sizing beside it and read back as the loader reads it
    folder.mkdir(parents=True, exist_ok=True)
    sizing_path = folder / "sizing.toml"
    dump(sizing, sizing_path)
    sizing = sizing_module.load(sizing_path)
    header = f"* generated by `lanexp size {BLOCK}` for the candidate in {folder}, do not edit"
    netlist_path = folder / f"{BLOCK}.spice"
    netlist.write(netlist_path, netlist.render(template, sizing, header))

    def run(bench, corner, edit=None):
        bench_path = root / "benches" / f"{bench}.sp"
        deck = spice.prepare_bench(bench_path, netlist_path, *corner)
        if edit is not None:
            deck = edit(bench_path, deck)
        bench_folder = folder / f"{Path(bench).name}-{corner[0]}"
        found = spice.run_deck(deck, bench_folder, BENCHES[bench], seconds=RUN_LIMIT_SECONDS,
                               name=f"benches/{bench}.sp at {corner[0]}")
        return {f"{name}_{corner[0]}": value for name, value in found.items()}

    figures = {}
    typical = corners[0]
    figures.update(run("ac", typical))

    # the noise bench integrates to 1.5 f_c, so its band follows the candidate's f_c
    band = 1.5 * figures[f"fc_hz_{typical[0]}"]

    def set_band(bench_path, deck):
        if len(NOISE_BAND.findall(deck)) != 1:
            raise spice.SpiceError(bench_path, "has no single band_high parameter to set")
        return NOISE_BAND.sub(f".param band_high = {band:.6g}", deck)

    noise = run("review/noise", typical, set_band)
    figures["noise_rms"] = noise[f"noise_rms_{typical[0]}"]
    figures.update(run("tune", typical))
    for corner in corners[1:]:
        figures.update(run("ac", corner))
        figures.update(run("tune", corner))
    return figures


def _failed(record, reason):
    record["feasible"] = False
    record["reason"] = reason
    return record


def objectives(record):
    """pymoo's objectives, both minimised."""
    if "fc_per_ua" not in record:
        return [FAILED_OBJECTIVE] * len(OBJECTIVES)
    return [-record["fc_per_ua"], -record["dr_margin_db"]]


def constraints(record):
    if "g_fc_low" not in record:
        return [FAILED_VIOLATION] * len(CONSTRAINTS)
    return [record[f"g_{name}"] for name in CONSTRAINTS]


def choose(records):
    """The feasible point of largest fc per uA with a DR margin of zero or more, or None."""
    chosen = None
    for record in records:
        if not record["feasible"] or record["dr_margin_db"] < 0:
            continue
        if chosen is None or record["fc_per_ua"] > chosen["fc_per_ua"]:
            chosen = record
    return chosen


def pareto(records):
    """The feasible records that no other feasible record beats on both objectives, by fc per uA."""
    feasible = [record for record in records if record["feasible"]]

    def beats(one, other):
        a, b = objectives(one), objectives(other)
        return all(x <= y for x, y in zip(a, b)) and any(x < y for x, y in zip(a, b))

    front = [record for record in feasible if not any(beats(other, record) for other in feasible)]
    return sorted(front, key=lambda record: -record["fc_per_ua"])


def columns(corners):
    names = [corner for corner, _, _ in corners]
    figures = [f"{figure}_{name}" for name in names for bench in ("ac", "tune") for figure in BENCHES[bench]]
    return (["index", "generation", *VARIABLES, *figures, "noise_rms", *OBJECTIVES,
             *(f"g_{name}" for name in CONSTRAINTS), "feasible", "reason"])


def write_records(records, path, corners):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, columns(corners), restval="", extrasaction="ignore")
        writer.writeheader()
        for record in records:
            writer.writerow(record)


def optimise(base_sizing, population, generations, seed, workers, folder, *, corners=CORNERS,
             root=Path("."), report=print):
    """NSGA-II over the design variables; returns every record and the feasible Pareto set.

    The first generation holds the committed point and population - 1 random ones,
    and each generation's candidates run in parallel, one ngspice job per worker.
    """
    if population < 2 or generations < 1 or workers < 1:
        raise ValueError("population must be 2 or more, generations and workers 1 or more")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lower, upper = bounds()
    problem = Problem(n_var=len(VARIABLES), n_obj=len(OBJECTIVES), n_ieq_constr=len(CONSTRAINTS),
                      xl=lower, xu=upper)

    # first generation
    generator = numpy.random.default_rng(seed)
    start = [encode(committed_values(base_sizing))]
    for _ in range(population - 1):
        start.append(encode({
            "k": K_CHOICES[generator.integers(len(K_CHOICES))],
            "ratio": RATIO_CHOICES[generator.integers(len(RATIO_CHOICES))],
            "capacitor_side": round(generator.uniform(*CAPACITOR_SIDES), 2),
            "pk": int(generator.integers(COMPENSATION_FINGERS[0], COMPENSATION_FINGERS[1] + 1)),
            "mirror_length": MIRROR_LENGTHS[generator.integers(len(MIRROR_LENGTHS))],
        }))
    algorithm = NSGA2(pop_size=population, sampling=numpy.array(start), repair=GridRepair(),
                      eliminate_duplicates=True)
    algorithm.setup(problem, termination=("n_gen", generations), seed=seed, verbose=False)

    def run(index, generation, vector):
        values = decode(vector)
        record = {"index": index, "generation": generation, **values}
        evaluation_folder = folder / f"evaluation-{index:04d}"
        try:
            candidate = candidate_sizing(base_sizing, values)
        except SizingError as error:
            return _failed(record, str(error))
        record.update(evaluate(candidate, evaluation_folder, corners, root=root))
        return record

    records = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for generation in range(1, generations + 1):
            if not algorithm.has_next():
                break
            offspring = algorithm.ask()
            futures = [pool.submit(run, len(records) + number + 1, generation, vector)
                       for number, vector in enumerate(offspring.get("X"))]
            batch = [future.result() for future in futures]
            records += batch

            # figures back to pymoo
            static = StaticProblem(problem, F=numpy.array([objectives(record) for record in batch]),
                                   G=numpy.array([constraints(record) for record in batch]))
            Evaluator().eval(static, offspring)
            algorithm.tell(infills=offspring)

            write_records(records, folder / "evaluations.csv", corners)
            report(progress(generation, generations, records))
    return records, pareto(records)


def progress(generation, generations, records):
    feasible = [record for record in records if record["feasible"]]
    line = f"generation {generation}/{generations}, evaluations {len(records)}, feasible {len(feasible)}"
    best = max(feasible, key=lambda record: record["fc_per_ua"], default=None)
    if best is None:
        return line + ", best fc/uA - at DR margin - dB"
    return line + f", best fc/uA {best['fc_per_ua']:.4g} at DR margin {best['dr_margin_db']:.2f} dB"
