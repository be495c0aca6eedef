import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["lna", "lna_core", "lna_bias", "cgm_ref", "sf_buffer"]
DRAWN = CONFIGS[1:]
CURVE_BENCHES = {
    "gain_curve": ["frequency", "gain_db"],
    "sparam_curve": ["frequency", "s11_db"],
    "startup_wave": ["time", "ibias_ma", "isupply_ma", "supply_v"],
    "wake_wave": ["time", "m1_ma", "vcas_v", "vbuf_v", "gate_v", "isupply_ma"],
}
MODEL_FIGURES = [
    ("gain_tran_low_db", "transistor gain, -40 dBm tone (dB)"),
    ("gain_model_db", "model gain at 2.44 GHz (dB)"),
    ("gain_error_db", "gain error (dB)"),
    ("centre_ghz", "fitted band-pass centre (GHz)"),
    ("band_q", "fitted band-pass Q"),
    ("nf_noise_db", "transistor noise figure, .noise (dB)"),
    ("nf_model_db", "model noise figure, 2^19 samples (dB)"),
    ("nf_error_db", "noise figure error (dB)"),
    ("c3_per_v2", "third-order coefficient (1/V^2)"),
    ("iip3_dbm", "model IIP3, two tones (dBm)"),
    ("top_level_dbm", "top tone level (dBm)"),
    ("follower_spare", "follower's least over idle current at the top level"),
    ("gain_model_code1_db", "model gain, code 1 (dB)"),
    ("gain_model_code2_db", "model gain, code 2 (dB)"),
    ("gain_model_code3_db", "model gain, code 3 (dB)"),
    ("gain_code_error_db", "gain error against .ac, worst code (dB)"),
    ("out_limit_v", "output limit (V)"),
    ("out_knee_order", "output limiter's knee order"),
    ("p1db_tran_dbm", "transistor input P1dB, code 0 (dBm)"),
    ("p1db_model_code0_dbm", "model input P1dB, code 0 (dBm)"),
    ("p1db_model_code1_dbm", "model input P1dB, code 1 (dBm)"),
    ("p1db_model_code2_dbm", "model input P1dB, code 2 (dBm)"),
    ("p1db_model_code3_dbm", "model input P1dB, code 3 (dBm)"),
    ("p1db_error_db", "P1dB error, code 0 (dB)"),
]
MODEL_NAMES = [name for name, _ in MODEL_FIGURES]
STARTUP_FIGURES = ["ibias_ma", "ibias_peak_ma", "vdd_start_v", "settle_us", "power_mw"]
POWERDOWN_FIGURES = ["idle_ua", "wake_us", "wake2_us", "wake_peak_ma"]
CODES = [0, 1, 2, 3]
GAIN_STEP_FIGURES = ([f"{name}_code{code}{unit}" for code in CODES
                      for name, unit in [("gain", "_db"), ("nf", "_db"), ("s11", "_db"), ("mu", "")]]
                     + [f"step_code{code}_db" for code in CODES[1:]])
STEER_FIGURES = ["ibias_dip_pct", "vcas_dip_mv", "make_break_us"]
STEER_BENCHES = {"steer_a": STEER_FIGURES, "steer_b": STEER_FIGURES + ["settle_step_us"],
                 "steer_c": STEER_FIGURES + ["settle_step_us"]}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CTRL_PINS = {
    "clk": ("input", "32 MHz system clock"),
    "rst_n": ("input", "reset, asserted low asynchronously, released in step with clk"),
    "rx_on": ("input", "request to amplify, from a register of another clock domain"),
    "gain_code": ("input", "[1:0], 0 high gain; 1, 2 and 3 steps of 6, 12 and 18 dB lower"),
    "en": ("output", "to lna's en"),
    "to_out": ("output", "[3:1], to lna's to_out1 to to_out3"),
    "to_dump": ("output", "[3:1], to lna's to_dump1 to to_dump3"),
    "ready": ("output", "high once the amplifier has settled after a wake and after each change"),
}
CTRL_COUNTS = {
    "WAKE_COUNT": "from en rising to ready",
    "MAKE_BREAK_COUNT": "from a change's make to its break",
    "SETTLE_COUNT": "from the break to ready",
}
CTRL_CLOCK_HZ = 32e6
FLOW_FIGURES = ["route_violations", "drc_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                "setup_slack_fast_ns", "hold_slack_fast_ns", "cell_area_um2", "idle_power_uw",
                "idle_current_ua"]
CTRL_FIGURES = ["failures", "unknown"]
COSIM_FIGURES = ["ready_margin_wake_us", "ready_margin_us", "step_code1_db", "step_code2_db",
                 "step_code3_db", "step_err_db"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)", re.I)
STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+):")

PINS = {
    "rfin": ("input", "RF input from the 50 ohm antenna port, in series with the input MIM capacitor"),
    "rfout": ("output", "source-follower output to the mixer input (250 fF)"),
    "vdd": ("supply", "1.8 V supply"),
    "vss": ("ground", "ground"),
    "en": ("input", "enable, 1.8 V CMOS, high to amplify; low leaves leakage alone"),
    "to_out1": ("input", "group A of the cascode into the load while high, 1.8 V CMOS"),
    "to_out2": ("input", "group B into the load while high"),
    "to_out3": ("input", "group C into the load while high"),
    "to_dump1": ("input", "group A's twin into vdd while high; high with to_out1 only during a change"),
    "to_dump2": ("input", "group B's twin into vdd while high"),
    "to_dump3": ("input", "group C's twin into vdd while high"),
}

NOISE_PARTS = [
    ("f_lg", "Lg loss"),
    ("f_m1", "M1"),
    ("f_m2", "M2"),
    ("f_buffer", "buffer (follower and sink)"),
    ("f_gate", "gate and source metal"),
    ("f_tank", "tank (Ld loss and Rq)"),
    ("f_ls", "Ls loss"),
    ("f_lm", "Lm loss"),
    ("f_rest", "rest (bias, supply)"),
    ("f_total", "total F - 1"),
]

MODEL_LABEL = "model, parameters from the extracted core"
MODEL_TRANSISTOR_FIGURES = {"model.follower_spare"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    corners: list = field(default_factory=list)
    samples: int = 0
    stretch: bool = False
    origin: str = "own"
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Config:
    name: str
    corners: dict
    rows: list
    cells: list
    drawn: list
    benches: list


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


# configuration

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"missing file: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path, root=ROOT):
    path = Path(path)
    top = load_toml(path)
    parts = [(top, "own")]
    includes = top.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts.append((load_toml(Path(root) / include), "specification"))

    corners, rows, benches = {}, [], []
    for data, origin in parts:
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        benches += [bench["name"] for bench in data.get("bench", [])]
        for spec in data.get("spec", []):
            if "figure" not in spec or "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{path}: row {spec.get('name')} has no figure or no limit")
            rows.append(Row(
                name=spec["name"], figure=spec["figure"], about=spec.get("about", ""),
                unit=spec.get("unit", ""), minimum=spec.get("min"), maximum=spec.get("max"),
                corners=list(spec.get("corners", [])), samples=spec.get("samples", 0),
                stretch=spec.get("stretch", False), origin=origin, at=dict(spec.get("at", {}))))

    # specification rows first, as signoff lists them
    rows.sort(key=lambda row: row.origin != "specification")

    library = top.get("library", {})
    cells = list(library.get("cells", []))
    if "layout" in library:
        drawn = list(cells)
    else:
        drawn = [cell["name"] for cell in top.get("cell", []) if "layout" in cell]
    return Config(path.stem, corners, rows, cells, drawn, benches)


def source_label(config, figure, netlist=None):
    # the model bench also prints figures of its own transistor runs, which are no model figures
    if figure.split(".", 1)[0] == "model" and figure not in MODEL_TRANSISTOR_FIGURES:
        return MODEL_LABEL
    # "configured" is signoff's word for a run on every cell's configured netlist, mixed or not
    if netlist not in (None, "layout", "schematic", "configured"):
        raise DatasheetError(f"{config.name}: unknown netlist '{netlist}' for {figure}")
    if netlist == "layout":
        return "extracted layout"

    # signoff says schematic whenever one cell has no layout, though the drawn ones run extracted
    drawn = [cell for cell in config.cells if cell in config.drawn]
    plain = [cell for cell in config.cells if cell not in config.drawn]
    if not drawn:
        return "schematic"
    if not plain:
        return "schematic" if netlist == "schematic" else "extracted layout"
    return f"extracted core ({', '.join(drawn)}), schematic {' and '.join(plain)}"


# sign-off results

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing file: {path}")
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: cannot read '{','.join(line)}'")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: '{text}' is not a number") from None
        if not row or not where or not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: cannot read '{','.join(line)}'")
        values.setdefault(row, []).append(Value(where, value, unit, netlist))
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing file: {path}")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        statuses = {item["name"]: item for item in spec["items"]}
        for note in spec.get("notes", []):
            match = STRETCH_NOTE.match(note)
            if match:
                statuses[match.group(1)] = {"status": "stretch", "text": match.group(2)}
        report["statuses"] = statuses
        for key in ["version", "verdict", "figures", "inputs"]:
            if key not in report:
                raise KeyError(key)
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: cannot read the report ({error})") from None
    return report


def margin(row, value):
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins)


def worst(row, values):
    if not values:
        return None
    return min(values, key=lambda value: margin(row, value.value))


def status(row, values, statuses):
    if row.name not in statuses:
        raise DatasheetError(f"row {row.name} is not in the report")
    entry = statuses[row.name]
    stretch = " (stretch)" if row.stretch else ""
    if not values:
        return "not measured" + stretch
    if row.stretch:
        if entry["status"] != "stretch" or entry["text"].startswith("not measured"):
            raise DatasheetError(f"stretch row {row.name} has values but no measured stretch note in the report")
        return ("met" if entry["text"].startswith("met") else "missed") + stretch
    if entry["status"] == "pass":
        return "met"
    if entry["status"] == "fail":
        return "missed, pending" if entry.get("pending") else "missed"
    raise DatasheetError(f"row {row.name}: unknown status '{entry['status']}' in the report")


def corner_text(row, config, values):
    if row.samples:
        corners = sorted({value.where.split(" sample ")[0] for value in values}) or row.corners or ["tt"]
        return f"{', '.join(corners)}, {row.samples} mismatch samples"
    expected = row.corners or list(config.corners)
    text = "every corner" if expected == list(config.corners) else ", ".join(expected)
    # a row with at runs each corner at its own settings, which signoff appends to the corner's name
    if row.at:
        settings = [f"{name} {' and '.join(str(value) for value in (setting if isinstance(setting, list) else [setting]))}"
                    for name, setting in row.at.items()]
        text += f" at {', '.join(settings)}"
    missing = [corner for corner in expected if corner not in {value.where.split()[0] for value in values}]
    if values and missing:
        text += f" (not measured at {', '.join(missing)})"
    return text


def summarise(row, config, values, statuses):
    measured = values.get(row.name, [])
    netlists = {value.netlist for value in measured}
    if len(netlists) > 1:
        raise DatasheetError(f"row {row.name} mixes netlists {sorted(netlists)}")
    found = worst(row, measured)
    return {
        "row": row,
        "corners": corner_text(row, config, measured),
        "worst": found,
        "source": source_label(config, row.figure, netlists.pop() if netlists else None),
        "status": status(row, measured, statuses),
    }


def read_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing file: {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        # a bench may print its working values more than once; only the figures asked for count
        if name not in names:
            continue
        if name in figures and not math.isclose(figures[name], value, rel_tol=1e-6, abs_tol=1e-12):
            raise DatasheetError(f"{path}: {name} is printed twice with different values")
        figures[name] = value
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def steer_figures(spec, corner):
    # the ordered pairs of codes are split over the steer benches: the worst of each figure
    figures = {}
    for bench, names in STEER_BENCHES.items():
        for name, value in read_figures(spec / bench / corner / "run.log", names).items():
            figures[name] = max(figures.get(name, value), value)
    return figures


def read_curve(path, columns, least=10):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing file: {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise DatasheetError(f"{path}: columns are not {' '.join(columns)}")
    data = []
    for line_number, line in enumerate(lines[1:], start=2):
        try:
            numbers = [float(text) for text in line.split()]
        except ValueError:
            numbers = []
        if len(numbers) != len(columns) or not all(math.isfinite(value) for value in numbers):
            raise DatasheetError(f"{path}:{line_number}: cannot read '{line.strip()}'")
        data.append(numbers)
    if len(data) < least:
        raise DatasheetError(f"{path}: {len(data)} points, fewer than {least}")
    return {name: [point[index] for point in data] for index, name in enumerate(columns)}


# provenance of the run

def git(*arguments, root=ROOT, text=True):
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=text)
    except FileNotFoundError:
        raise DatasheetError("git is not installed") from None
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def compare_inputs(reports, root=ROOT):
    commit = git("rev-parse", "--short", "HEAD", root=root).strip()
    tracked = set(git("ls-files", root=root).split("\n"))
    compared, differ, products = 0, [], set()
    for report in reports:
        for name, digest in report["inputs"].items():
            path = os.path.normpath(name)
            if path not in tracked:
                products.add(path)
                continue
            blob = git("show", f"HEAD:{path}", root=root, text=False)
            compared += 1
            if hashlib.sha256(blob).hexdigest() != digest:
                differ.append(path)
    return commit, compared, sorted(set(differ)), sorted(products)


# text

def number(value):
    if value == 0:
        return "0"
    if abs(value) < 0.1:
        return f"{value:.2g}"
    return f"{value:.2f}" if abs(value) >= 1 else f"{value:.3f}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    return f"at most {row.maximum:g}{unit}"


def list_table(title, header, lines, widths=None):
    out = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header] + lines:
        cells = [str(cell) if str(cell) else "-" for cell in line]
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def row_cells(summary, block=None):
    row = summary["row"]
    found = summary["worst"]
    label = f"{row.about or row.name} (``{row.name}``)"
    worst_text = f"{number(found.value)} {row.unit}".strip() if found else "not measured"
    cells = [label, limit_text(row), summary["corners"], worst_text,
             found.where if found else "-", summary["source"], summary["status"]]
    return [block] + cells if block else cells


def listed(names):
    return " and ".join(filter(None, [", ".join(names[:-1]), names[-1] if names else ""]))


def heading(text, mark="-"):
    return f"{text}\n{mark * len(text)}\n"


def figure_table(title, header, corners, columns):
    return list_table(title, ["corner"] + header,
                      [[corner] + [f"{column[corner]:.2f}" for column in columns] for corner in corners])


# datasheet

def gather(signoff, waves, root=ROOT):
    signoff, waves = Path(signoff), Path(waves)
    run = {}
    for name in CONFIGS:
        config = read_config(Path(root) / "signoff" / f"{name}.toml", root)
        run[name] = {
            "config": config,
            "report": read_report(signoff / name / "report.json"),
            "values": read_values(signoff / name / "spec" / "values.csv"),
        }

    lna = run["lna"]
    corners = list(lna["config"].corners)
    spec = signoff / "lna" / "spec"
    bench_figures = {
        "startup": {corner: read_figures(spec / "startup" / corner / "run.log", STARTUP_FIGURES)
                    for corner in corners},
        "gain": {corner: read_figures(spec / "gain" / corner / "run.log", ["gain_244_db", "gain_band_min_db"])
                 for corner in corners},
        "sparam": {corner: read_figures(spec / "sparam" / corner / "run.log", ["s11_band_max_db", "mu_min"])
                   for corner in corners},
        "powerdown": {corner: read_figures(spec / "powerdown" / corner / "run.log", POWERDOWN_FIGURES)
                      for corner in corners},
        "gain_step": {corner: read_figures(spec / "gain_step" / corner / "run.log", GAIN_STEP_FIGURES)
                      for corner in corners},
        "steer": {corner: steer_figures(spec, corner) for corner in corners},
    }

    # the model bench is newer than some runs: absent in the run, its figures are not measured
    model_rows = [row.name for row in lna["config"].rows if row.bench == "model"]
    model_measured = any(lna["values"].get(name) for name in model_rows)
    if (spec / "model").is_dir():
        bench_figures["model"] = {corner: read_figures(spec / "model" / corner / "command.log", MODEL_NAMES)
                                  for corner in corners}
    elif model_measured:
        raise DatasheetError(f"missing folder: {spec / 'model'}, though the model rows were measured")

    # benches with no corners keep their run under the first corner's name
    first = corners[0]
    bench_figures["ctrl"] = read_figures(spec / "ctrl" / first / "command.log", CTRL_FIGURES)
    bench_figures["flow"] = read_figures(spec / "flow" / first / "command.log", FLOW_FIGURES)
    bench_figures["ctrl_cosim"] = {corner: read_figures(spec / "ctrl_cosim" / corner / "run.log", COSIM_FIGURES)
                                   for corner in corners}

    curves = {bench: {corner: read_curve(waves / corner / f"{bench}.txt", columns) for corner in corners}
              for bench, columns in CURVE_BENCHES.items()}
    noise_parts = read_figures(waves / "ss_hot" / "noise_parts.log", [key for key, _ in NOISE_PARTS] + ["nf_db"])

    areas = {}
    for name in DRAWN:
        figure = f"{name}.area_um2"
        if figure not in run[name]["report"]["figures"]:
            raise DatasheetError(f"{signoff / name / 'report.json'}: no figure {figure}")
        areas[name] = float(run[name]["report"]["figures"][figure])

    nf = {value.where: value.value for value in lna["values"].get("nf_244", [])}
    missing = [corner for corner in corners if corner not in nf]
    if missing:
        raise DatasheetError(f"nf_244 has no value at {', '.join(missing)}")

    ports = read_ports(Path(root) / "netlist" / "lna.spice")
    ctrl_ports, ctrl_counts = read_ctrl(Path(root) / "rtl" / "lna_ctrl.sv")
    provenance = compare_inputs([run[name]["report"] for name in CONFIGS], root)
    return {"run": run, "corners": corners, "figures": bench_figures, "curves": curves, "nf": nf,
            "noise_parts": noise_parts, "areas": areas, "ports": ports, "provenance": provenance,
            "model_rows": model_rows, "ctrl_ports": ctrl_ports, "ctrl_counts": ctrl_counts}


def read_ctrl(path):
    """Port names and the counts of lna_ctrl, from its RTL."""
    if not path.is_file():
        raise DatasheetError(f"missing file: {path}")
    text = path.read_text()
    counts = {}
    for name in CTRL_COUNTS:
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise DatasheetError(f"{path}: no parameter {name}")
        counts[name] = int(match.group(1))
    header = text[text.find("module lna_ctrl"):]
    header = header[:header.find(");")]
    ports = re.findall(r"\b(?:input|output)\s+logic\s*(?:\[[^]]*\])?\s*(\w+)", header)
    if sorted(ports) != sorted(CTRL_PINS):
        raise DatasheetError(f"{path}: ports {ports}, expected {sorted(CTRL_PINS)}")
    return ports, counts


def read_ports(path):
    if not path.is_file():
        raise DatasheetError(f"missing file: {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "lna":
            ports = words[2:]
            if sorted(ports) != sorted(PINS):
                raise DatasheetError(f"{path}: lna ports {' '.join(ports)} are not {' '.join(PINS)}")
            return ports
    raise DatasheetError(f"{path}: no .subckt lna")


def curve_at(curve, x_name, y_name, x):
    xs, ys = curve[x_name], curve[y_name]
    for index in range(len(xs) - 1):
        if xs[index] <= x <= xs[index + 1]:
            share = (x - xs[index]) / (xs[index + 1] - xs[index])
            return ys[index] + share * (ys[index + 1] - ys[index])
    raise DatasheetError(f"{x} lies outside the curve's {x_name}")


def display_path(path, root=ROOT):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def gain_code_lines(gain_step, corners):
    """One line a code and corner: gain, step under code 0, noise figure, S11 and mu."""
    lines = []
    for code in CODES:
        for corner in corners:
            figures = gain_step[corner]
            step = "0 (reference)" if code == 0 else f"{figures[f'step_code{code}_db']:.2f}"
            nominal = "" if code == 0 else f" ({6.02 * code:.2f})"
            lines.append([str(code), corner, f"{figures[f'gain_code{code}_db']:.2f}", step + nominal,
                          f"{figures[f'nf_code{code}_db']:.2f}", f"{figures[f's11_code{code}_db']:.1f}",
                          f"{figures[f'mu_code{code}']:.2f}"])
    return lines


def render(data, signoff, waves, plots, root=ROOT):
    run, corners, figures = data["run"], data["corners"], data["figures"]
    lna = run["lna"]
    vdd = {name: corner["vdd"] for name, corner in lna["config"].corners.items()}
    temps = [corner["temp"] for corner in lna["config"].corners.values()]
    commit, compared, differ, products = data["provenance"]
    out = []

    out.append(heading("LNA datasheet", "="))
    out.append(
        "The theta-rx LNA is a 2.4 GHz inductively degenerated cascode for the receiver of a SKY130 "
        "wireless microcontroller. It amplifies the 50 ohm antenna port into the mixer input, with a "
        "series coil between the common-source and the common-gate device that resonates the cascode "
        "node, and a source follower that drives the mixer.\n")

    verdicts = ", ".join(f"{name} {run[name]['report']['verdict']}" for name in CONFIGS)
    if differ:
        match = (f"{len(differ)} of the {compared} source files that the run hashed differ from commit "
                 f"{commit}: {', '.join(differ)}.")
    else:
        match = f"The {compared} source files that the run hashed are those of commit {commit}."
    out.append(
        "This page is generated by doc/datasheet.py (``make datasheet``) and should not be edited. "
        f"Its figures come from the sign-off run in {display_path(signoff, root)} (signoff "
        f"{lna['report']['version']}, verdicts {verdicts}), and its curves from ``make datasheet-waves`` "
        f"in {display_path(waves, root)}. {match}")
    if products:
        out[-1] += f" The built files that it hashed ({', '.join(products)}) are not compared."
    out[-1] += "\n"

    # conditions and pins
    out.append(heading("Operating conditions"))
    out.append(list_table("Operating conditions", ["condition", "value"], [
        ["supply", f"{number(min(vdd.values()))} to {number(max(vdd.values()))} V, 1.8 V typical"],
        ["temperature", f"{min(temps)} to {max(temps)} C"],
        ["source", "50 ohm antenna port"],
        ["load", "mixer input, 250 fF"],
    ]))
    corner_lines = []
    for name, corner in lna["config"].corners.items():
        passives = f"{corner['res']}" if "res" in corner else "typical"
        corner_lines.append([name, corner["process"], number(corner["vdd"]), corner["temp"], passives])
    out.append(list_table("Sign-off corners", ["corner", "process", "supply (V)", "temperature (C)",
                                               "resistors and capacitors"], corner_lines))

    out.append(heading("Pins"))
    out.append(list_table("Ports of the lna subcircuit (netlist/lna.spice)", ["pin", "direction", "description"],
                          [[f"``{port}``", *PINS[port]] for port in data["ports"]]))

    # rows
    out.append(heading("Specification"))
    config = lna["config"]
    drawn = listed([cell for cell in config.cells if cell in config.drawn]) or "no block"
    plain = listed([cell for cell in config.cells if cell not in config.drawn]) or "no block"
    if plain == "no block":
        netlists = f"The whole amplifier runs the extracted netlists of {drawn}."
    else:
        single = len([cell for cell in config.cells if cell not in config.drawn]) == 1
        netlists = (f"The whole amplifier runs the extracted netlists of {drawn} and the "
                    f"{'schematic' if single else 'schematics'} of {plain}, which "
                    f"{'is' if single else 'are'} not drawn. signoff's own table labels such rows "
                    "schematic, because not every block has a layout.")
    out.append(
        "Each row of the specification is judged at the corners named, and its worst figure is given "
        "with the corner or sample that gave it. Stretch rows are printed and gate nothing. \"Shown on\" "
        f"names the netlists that gave the figure. {netlists} The transient rows run the tran bench, "
        "which starts from the operating point with its tone from 20 ns and reads 60 periods from "
        "30 ns. The start-up from a supply ramp is shown by the startup bench.\n")
    header = ["row", "limit", "corners", "worst", "where", "shown on", "status"]
    lines = [row_cells(summarise(row, lna["config"], lna["values"], lna["report"]["statuses"]))
             for row in lna["config"].rows if row.origin == "specification"]
    out.append(list_table("Rows of the specification", header, lines, [24, 11, 12, 8, 9, 22, 10]))

    out.append(heading("Rows of the project"))
    out.append(
        "These rows are the project's own, set to hold the design where the specification gives no "
        "bar. The drawn blocks' rows run on each block alone.\n")
    lines = []
    for name in CONFIGS:
        config = run[name]["config"]
        for row in config.rows:
            if row.origin == "own":
                lines.append(row_cells(summarise(row, config, run[name]["values"],
                                                 run[name]["report"]["statuses"]), name))
    out.append(list_table("Rows of the project", ["block"] + header, lines, [8, 22, 10, 11, 8, 8, 20, 8]))

    # supply
    out.append(heading("Supply"))
    out.append(
        "Power is the settled supply power of the startup bench, averaged from 14 to 15 us after the "
        "end of its 10 us ramp. The current is that power over the corner's supply.\n")
    out.append(list_table("Supply current and power", ["corner", "supply (V)", "current (mA)", "power (mW)"], [
        [corner, f"{vdd[corner]:.2f}", f"{figures['startup'][corner]['power_mw'] / vdd[corner]:.2f}",
         f"{figures['startup'][corner]['power_mw']:.2f}"] for corner in corners]))

    # small signal
    out.append(heading("Gain and input match"))
    gain_gap = max(abs(curve_at(data["curves"]["gain_curve"][corner], "frequency", "gain_db", 2.44e9)
                       - figures["gain"][corner]["gain_244_db"]) for corner in corners)
    out.append(
        "Gain is the buffer output across the 250 fF mixer load over the incident wave of the 50 ohm "
        "port. S11 and Rollett mu come from the two-port S-parameters with both ports at 50 ohm. The "
        "curves come from the gain_curve and sparam_curve benches, which are those of the gain and "
        f"sparam rows over 1 to 4 GHz. At 2.44 GHz the curves lie within {gain_gap:.2g} dB of the "
        "run's gain figures. The shaded band is 2.40 to 2.48 GHz.\n")
    out.append(figure_table(
        "Small-signal figures, sign-off run",
        ["gain at 2.44 GHz (dB)", "gain in band, least (dB)", "S11 in band, worst (dB)", "mu, 0.1 to 10 GHz, least"],
        corners,
        [{corner: figures["gain"][corner]["gain_244_db"] for corner in corners},
         {corner: figures["gain"][corner]["gain_band_min_db"] for corner in corners},
         {corner: figures["sparam"][corner]["s11_band_max_db"] for corner in corners},
         {corner: figures["sparam"][corner]["mu_min"] for corner in corners}]))
    out.append(f".. image:: {plots['gain']}\n\n.. image:: {plots['s11']}\n")

    # noise
    out.append(heading("Noise"))
    nf = data["nf"]
    out.append(
        "The noise figure at 2.44 GHz comes from .noise with every coil's loss resistor noisy, on the "
        "netlists of the sign-off run.\n")
    out.append(figure_table("Noise figure, sign-off run", ["noise figure at 2.44 GHz (dB)"], corners, [nf]))
    parts = data["noise_parts"]
    out.append(
        "The shares of the noise factor come from the noise_parts bench, which names devices and so "
        "runs on the schematic of every block, at ss_hot alone (``make datasheet-waves``). Its noise "
        f"figure is {number(parts['nf_db'])} dB there, against {number(nf['ss_hot'])} dB on the "
        "extracted core.\n")
    out.append(list_table("Noise factor shares at 2.44 GHz, ss_hot, schematic", ["part", "share of F - 1"],
                          [[label, f"{parts[key]:.3f}"] for key, label in NOISE_PARTS]
                          + [["noise figure (dB)", f"{parts['nf_db']:.2f}"]]))

    # start-up
    out.append(heading("Bias start-up"))
    out.append(
        "The supply ramps from zero to the corner's value in 10 us with no tone. The cascode current "
        "is the DC current of the load coil. The start voltage is the supply at which that current "
        "first reaches half its settled value, and the settling time runs from the end of the ramp to "
        "the last sample outside 1 % of the settled current. The curves come from the startup_wave "
        "bench, the startup bench with its waveform written out.\n")
    out.append(figure_table(
        "Start-up, sign-off run",
        ["settled current (mA)", "peak current (mA)", "start voltage (V)", "settling time (us)"],
        corners,
        [{corner: figures["startup"][corner][name] for corner in corners}
         for name in ["ibias_ma", "ibias_peak_ma", "vdd_start_v", "settle_us"]]))
    out.append(f".. image:: {plots['startup']}\n")

    # power-down
    out.append(heading("Power-down and wake-up"))
    out.append(
        "With en low the reference, the mirrors and the buffer sink carry no current, and M1's gate "
        "bias, vcas and vbuf sit at vss. The powerdown bench ramps the supply with en low, then raises "
        "en, lowers it and raises it again, each edge 1 ns through 1 kohm. The idle current is the "
        "supply current with en low once the nodes have discharged. A wake time runs from en's rising "
        "edge to the last time that M1's current (read at Ls), vcas or vbuf lies outside 1 % of its "
        "settled value, for the first and the second rise.\n")
    out.append(list_table(
        "Power-down, sign-off run",
        ["corner", "idle current (uA)", "wake time (us)", "second wake time (us)", "M1 peak while waking (mA)"],
        [[corner, number(figures["powerdown"][corner]["idle_ua"]),
          *[f"{figures['powerdown'][corner][name]:.2f}" for name in POWERDOWN_FIGURES[1:]]]
         for corner in corners]))
    idle_rows = [row for row in lna["config"].rows if row.figure == "powerdown.idle_ua"]
    idle_lines = [[f"``{row.name}``", value.where, f"{number(value.value)} {row.unit}".strip(), limit_text(row)]
                  for row in idle_rows for value in lna["values"].get(row.name, [])]
    if idle_lines:
        out.append(list_table("Idle current rows, sign-off run", ["row", "condition", "idle current", "limit"],
                              idle_lines))
    out.append(
        "The curves come from the wake_wave bench, which holds the supply at the corner's value and "
        "raises en once with the same edge and driver.\n")
    out.append(f".. image:: {plots['wake']}\n")

    # gain codes
    out.append(heading("Gain codes"))
    out.append(
        "The pins to_out1 to to_out3 and to_dump1 to to_dump3 steer groups A, B and C of the cascode "
        "device (30, 18 and 8 of its 64 fingers, nominally 4, 2 and 1 units of 8) into the load or "
        "into vdd; group D (8 fingers) always feeds the load. Code 0 steers none into vdd, code 1 "
        "steers A, code 2 A and B, code 3 A, B and C, which leaves nominally 1/2, 1/4 and 1/8 of the "
        "signal current in the load. M1, its bias and the input match "
        "are the same in every code. The gain_step bench sets the pins in each code and runs .ac, .sp "
        "and .noise; the step is code 0's gain at 2.44 GHz less the code's, with its nominal value in "
        "brackets. S11 is the worst over 2.40 to 2.48 GHz, mu the least over 0.1 to 10 GHz.\n")
    out.append(list_table(
        "Gain codes, sign-off run",
        ["code", "corner", "gain at 2.44 GHz (dB)", "step (dB)", "noise figure (dB)", "S11 in band (dB)",
         "mu least"],
        gain_code_lines(figures["gain_step"], corners)))
    out.append(
        "A change of code is made before it is broken: the new side of each group that moves rises, "
        "and the old side falls the make-to-break time later. The three steer benches run every "
        "ordered pair of codes once between them, each from the operating point of its first code. "
        "The dip is the largest fall of M1's current (read at Ls) below its settled value, vcas the "
        "largest distance from its settled value, and the settling time runs from the last break edge "
        "until the output amplitude of a -40 dBm tone stays within 0.5 dB of its new level, for 0 to 3 "
        "and 3 to 0. Each figure is the worst over the three benches.\n")
    out.append(list_table(
        "Gain changes, sign-off run",
        ["corner", "make-to-break time (us)", "M1 current dip (%)", "vcas excursion (mV)", "settling (us)"],
        [[corner, f"{figures['steer'][corner]['make_break_us']:.2f}",
          f"{figures['steer'][corner]['ibias_dip_pct']:.2f}", f"{figures['steer'][corner]['vcas_dip_mv']:.1f}",
          f"{figures['steer'][corner]['settle_step_us']:.3f}"] for corner in corners]))

    # control logic
    out.append(heading("Control logic"))
    out.append(
        "lna_ctrl (rtl/lna_ctrl.sv) drives en and the six steering pins from the receiver's "
        "registers. rx_on and each bit of gain_code pass two flip-flops, en follows the synchronised "
        "rx_on at once, and a synchronised code is taken once it has held for two clocks. A change "
        "turns on the new side of each moving group and turns off the old side the make-to-break "
        "count later. ready rises the wake count after en and, after a change, the make-to-break and "
        "settling counts after the make. Reset leaves en and ready low and every group on the load "
        "side.\n")
    out.append(list_table("Ports of lna_ctrl", ["pin", "direction", "description"],
                          [[f"``{port}``", *CTRL_PINS[port]] for port in data["ctrl_ports"]]))
    out.append(list_table(
        "Counts of lna_ctrl at 32 MHz", ["count", "clocks", "time (us)", "runs"],
        [[f"``{name}``", str(clocks), f"{clocks / CTRL_CLOCK_HZ * 1e6:.2f}", CTRL_COUNTS[name]]
         for name, clocks in data["ctrl_counts"].items()]))
    flow = figures["flow"]
    out.append(
        f"The ctrl bench (reset test and self-checking bench in Icarus) found "
        f"{int(figures['ctrl']['failures'])} failures and {int(figures['ctrl']['unknown'])} unknown "
        "output bits. The stock OpenROAD flow (platform sky130hd, slow and fast corners with a 5 % "
        "derate) gives:\n")
    out.append(list_table("lna_ctrl through the stock flow, sign-off run", ["figure", "value"], [
        ["detailed router violations", f"{int(flow['route_violations'])}"],
        ["KLayout DRC violations, final GDS", f"{int(flow['drc_violations'])}"],
        ["setup / hold slack, ss, 100 C, 1.60 V (ns)",
         f"{flow['setup_slack_slow_ns']:.2f} / {flow['hold_slack_slow_ns']:.2f}"],
        ["setup / hold slack, ff, -40 C, 1.95 V (ns)",
         f"{flow['setup_slack_fast_ns']:.2f} / {flow['hold_slack_fast_ns']:.2f}"],
        ["cell area (um2)", f"{flow['cell_area_um2']:.0f}"],
        ["idle power, clock running, inputs held, tt (uW)", f"{flow['idle_power_uw']:.1f}"],
        ["idle current on the 1.8 V digital supply (uA)", f"{flow['idle_current_ua']:.1f}"],
    ]))

    cosim = figures["ctrl_cosim"]
    out.append(
        "The ctrl_cosim bench runs the whole circuit with lna_ctrl co-simulated in Icarus, its pins "
        "driven by the kit's sky130_fd_sc_hd__buf_2 transistors: rx_on rises, then the gain code goes "
        "0, 3, 0, 1 and 2 with a -40 dBm tone read in each code. The margin runs from the last moment "
        "that M1's current or vbuf is outside 1 % of its settled value, or vcas or a steering line "
        "further than 1 % of vcas from its own, to ready rising; the least margin is taken over the "
        "wake and the four changes.\n")
    out.append(list_table(
        "lna_ctrl acting on the transistors, sign-off run",
        ["corner", "wake margin (us)", "least margin (us)", "steps 1 / 2 / 3 (dB)", "step error (dB)"],
        [[corner, f"{cosim[corner]['ready_margin_wake_us']:.2f}", f"{cosim[corner]['ready_margin_us']:.3f}",
          " / ".join(f"{cosim[corner][f'step_code{code}_db']:.2f}" for code in (1, 2, 3)),
          f"{cosim[corner]['step_err_db']:.2f}"] for corner in corners]))

    # model
    out.append(heading("Model"))
    if "model" in figures:
        out.append(
            "The real-number model takes its gain and noise figure in each gain code at each corner "
            "from the extracted small-signal benches, its third-order term from a single-tone power "
            "sweep at 2.44 GHz and its output limit from a second sweep into compression. The errors "
            "compare the model with the extracted transistors at the same corner, and IIP3 is the "
            "model's alone (stretch row iip3_model). doc/model.rst describes the model, its bench and "
            "its long runs outside CI.\n")
        # a dozen figures read better down the page than across it
        out.append(list_table(
            "Model figures, sign-off run",
            ["figure"] + corners,
            [[label] + [number(figures["model"][corner][name]) for corner in corners]
             for name, label in MODEL_FIGURES]))
    else:
        out.append(
            "The sign-off run holds no model bench, so the model's gain, noise figure, their errors and "
            f"IIP3 were not measured, and the rows {' and '.join(data['model_rows'])} above stand as not "
            "measured.\n")

    # layout
    out.append(heading("Layout"))
    out.append("The areas are lvs's figures in the sign-off runs of the drawn blocks.\n")
    out.append(list_table("Drawn blocks", ["block", "core area (um2)"],
                          [[name, f"{area:.0f}"] for name, area in data["areas"].items()]))
    out.append("\n".join(f".. image:: {name}.png\n   :width: 100%\n" for name in DRAWN))
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--signoff", default=ROOT / "build" / "signoff", type=Path)
    parser.add_argument("--waves", default=ROOT / "build" / "datasheet", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "datasheet.rst", type=Path)
    arguments = parser.parse_args(argv)

    try:
        data = gather(arguments.signoff, arguments.waves)
        import datasheet_plots
        text = render(data, arguments.signoff, arguments.waves, datasheet_plots.NAMES)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    datasheet_plots.draw(data["curves"], arguments.out.parent)
    arguments.out.write_text(text)
    print(f"datasheet: wrote {display_path(arguments.out)} and {', '.join(datasheet_plots.NAMES.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
