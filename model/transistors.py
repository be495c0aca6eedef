import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model.measure import tone_amplitude

TONE_HZ = 2.44e9
PERIOD_S = 1 / TONE_HZ
PORT_OHMS = 50.0

# band-pass fit span, twice the band so that the edges are inside the fit
SWEEP_START_HZ = 2.36e9
SWEEP_STOP_HZ = 2.52e9
SWEEP_POINTS = 33

# the top level leaves the follower a fifth of its idle current at ss_cold (row follower_spare):
# the drawn core gives 0.19 there at -26 dbm and 0.26 at -27 dbm
LEVELS_DBM = (-40.0, -33.0, -30.0, -28.0, -27.0)

# the compression sweep brackets 1 db of compression at every corner: at tt the gain falls 0.37,
# 0.86 and 1.76 db at -22, -20 and -18 dbm, as the follower's current reaches zero in each period
COMPRESSION_LEVELS_DBM = (-40.0, -25.0, -23.0, -21.0, -19.0, -17.0, -15.0, -13.0)
CODES = (0, 1, 2, 3)

# at ss_hot, the slowest corner, the output of the tone started from zero is within 0.01 dB of
# its settled amplitude after 16 periods and within 0.001 dB after 20, and each later step is
# smaller. the level is then measured over its last 10 periods
LEVEL_PERIODS = 26
SETTLE_PERIODS = 16

IBIAS_DESIGN_MA = 4.5
FOLLOWER_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
LOAD_COIL_CURRENT = "l.xdut.xld.lcoil#branch"

FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$", re.M)
ERROR = re.compile(r"\berror\b", re.I)


def emf_amplitude(level_dbm):
    """Peak emf behind 50 ohm of a tone of the given available power."""
    incident = math.sqrt(2 * PORT_OHMS * 1e-3 * 10 ** (level_dbm / 10))
    return 2 * incident


def _deck(title, header, netlist, root, body):
    includes = [Path(header), Path(netlist), Path(root) / "netlist" / "coil.spice",
                Path(root) / "netlist" / "lna.spice"]
    for path in includes:
        if not path.is_file():
            raise RuntimeError(f"missing deck input: {path}")
    lines = [title] + [f".include {path.resolve()}" for path in includes]
    return "\n".join(lines) + "\n\n" + body.strip() + "\n.end\n"


def kit_init():
    """The kit's ngspice settings, which the sign-off runs use too."""
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not root or not path.is_file():
        raise RuntimeError(f"no ngspice init of the kit at {path}")
    return path.read_text()


def _run(folder, name, text, outputs):
    folder = Path(folder)

    # without ngbehavior=hsa the kit's nf devices read otherwise than in the sign-off benches,
    # 0.23 dB of gain at ff_cold
    (folder / ".spiceinit").write_text(kit_init() + "set num_threads=1\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError("ngspice is not on the path") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck}")
    found = ERROR.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0]
        raise RuntimeError(f"ngspice reported an error on {deck}: {line.strip()}")
    return result.stdout


def read_figures(output, names, deck):
    printed = dict(FIGURE.findall(output))
    figures = {}
    for name in names:
        if name not in printed:
            raise RuntimeError(f"{deck} printed no {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise RuntimeError(f"{deck} printed {name} = {printed[name]}, not a number") from None
        if not math.isfinite(value):
            raise RuntimeError(f"{deck} printed {name} = {printed[name]}")
        figures[name] = value
    return figures


def read_table(path, names):
    """Columns of a wrdata file with one scale column and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RuntimeError(f"{path.name} holds no data")
    header = lines[0].split()
    if header[1:] != list(names):
        raise RuntimeError(f"{path.name} has columns {header}, expected {list(names)}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise RuntimeError(f"{path.name} holds a line of {len(fields)} fields: {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RuntimeError(f"{path.name} holds a line that does not parse: {line.strip()!r}") from None
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name} holds a value that is not a finite number")
    return data


def steering_pins(code):
    """The six steering pins of a gain code from drivers of 1 kohm: group k into vdd in codes k and up."""
    if code not in CODES:
        raise ValueError(f"no gain code {code!r}")
    lines = []
    for group in (1, 2, 3):
        dumped = group <= code
        lines.append(f"rto_out{group} {'0' if dumped else 'vdd'} to_out{group} 1k")
        lines.append(f"rto_dump{group} {'vdd' if dumped else '0'} to_dump{group} 1k")
    return "\n".join(lines)


def small_signal(folder, header, netlist, root, code=0):
    """Bias check, gain sweep and noise figure at 2.44 GHz in one gain code."""
    pins = steering_pins(code)
    name = "small_signal" if code == 0 else f"small_signal_code{code}"
    sweep_file = "sweep.txt" if code == 0 else f"sweep_code{code}.txt"
    # m1's current is read at ld in code 0 alone, where ld carries all of it; in the other codes
    # the twins return part of it to vdd inside the core
    bias = f"op\nlet ibias_ma = -{LOAD_COIL_CURRENT} * 1e3\nprint ibias_ma\n" if code == 0 else ""
    names = ["ibias_ma", "gain_ac_db", "nf_db"] if code == 0 else ["gain_ac_db", "nf_db"]
    body = f"""
* supply
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.2

* enable high, through the driver's output resistance
ven en_drive 0 {{vdd}}
ren en_drive en 1k

* port, 2 v emf for the gain so that the incident wave is 1 v, then 1 v for the noise as in the
* noise bench. the port resistor is noiseless here and its 290 k noise is added below
vport src 0 dc 0 ac 2
rport src rfin 50 noisy=0

* gain code, the steering pins
{pins}
xdut rfin rfout vdd 0 en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 lna
cmixer rfout 0 250f

.control
set num_threads=1
{bias}
ac lin {SWEEP_POINTS} {SWEEP_START_HZ:.6g} {SWEEP_STOP_HZ:.6g}
let gain = db(v(rfout))
meas ac gain_ac_db find gain at={TONE_HZ:.6g}
set wr_singlescale
set wr_vecnames
wrdata {sweep_file} gain

alter @vport[acmag] = 1
noise v(rfout) vport lin 1 {TONE_HZ:.6g} {TONE_HZ:.6g}
setplot noise1
let source_density = 4 * 1.380649e-23 * 290 * 50
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source_density)
print nf_db
.endc
"""
    text = _deck(f"lna model bench, bias, gain sweep and noise figure in code {code}", header, netlist,
                 root, body)
    output = _run(folder, name, text, [sweep_file])
    figures = read_figures(output, names, f"{name}.sp")

    sweep = read_table(Path(folder) / sweep_file, ["gain"])
    if sweep.shape[0] != SWEEP_POINTS:
        raise RuntimeError(f"{sweep_file} has {sweep.shape[0]} points, expected {SWEEP_POINTS}")
    figures["sweep_hz"] = sweep[:, 0]
    figures["sweep_gain_db"] = sweep[:, 1]
    return figures


def follower_probes(netlist):
    """Drain-current probes of the follower's devices in sf_buffer.

    The drawn block comes back as one device a finger, renumbered and with drain and source
    in either order, so the follower is found by its nets: an lvt nfet between vdd and out.
    """
    path = Path(netlist)
    if not path.is_file():
        raise RuntimeError(f"missing deck input: {path}")
    text = path.read_text().lower().replace("\n+", " ")
    probes, inside = [], False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1:2] == ["sf_buffer"]
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            if len(terminals) == 5 and terminals[-1] == FOLLOWER_MODEL and {terminals[0], terminals[2]} == {"vdd", "out"}:
                probes.append(f"@m.xdut.xbuf.{words[0]}.m{FOLLOWER_MODEL}[id]")
    if not probes:
        raise RuntimeError(f"{path} holds no follower device in sf_buffer")
    return probes


def _mean(times, values):
    """Time average of unevenly spaced samples."""
    areas = 0.5 * (values[1:] + values[:-1]) * np.diff(times)
    return float(np.sum(areas) / (times[-1] - times[0]))


def _level_sources(levels_dbm, level_s):
    # one sin source a level, each adding the step to the next level from a whole period on,
    # so the tone keeps its phase across every step
    lines = []
    previous_emf = 0.0
    node = "0"
    for index, level in enumerate(levels_dbm):
        emf = emf_amplitude(level)
        lines.append(f"vlevel{index + 1} emf{index + 1} {node} dc 0 "
                     f"sin(0 {emf - previous_emf:.9e} {TONE_HZ:.6g} {index * level_s:.9e})")
        previous_emf = emf
        node = f"emf{index + 1}"
    return "\n".join(lines), node


def _rising(levels_dbm):
    levels_dbm = [float(level) for level in levels_dbm]
    if len(levels_dbm) < 3 or any(b <= a for a, b in zip(levels_dbm, levels_dbm[1:])):
        raise ValueError(f"the tone needs 3 or more levels in rising order, not {levels_dbm}")
    return levels_dbm


def stepped_tone(folder, header, netlist, root, levels_dbm=LEVELS_DBM, name="tone"):
    """One transient from the operating point through rising tone levels, measured per level."""
    levels_dbm = _rising(levels_dbm)
    level_s = LEVEL_PERIODS * PERIOD_S
    stop_s = len(levels_dbm) * level_s
    sources, emf_node = _level_sources(levels_dbm, level_s)
    vectors = [f"v({emf_node})", "v(rfout)"] + follower_probes(netlist)
    body = f"""
* constant supply, the transient starts from the operating point
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.2

* enable high, through the driver's output resistance
ven en_drive 0 {{vdd}}
ren en_drive en 1k

* tone levels
{sources}
rport {emf_node} rfin 50

* gain code 0, every group into the load
{steering_pins(0)}
xdut rfin rfout vdd 0 en to_out1 to_out2 to_out3 to_dump1 to_dump2 to_dump3 lna
cmixer rfout 0 250f

.control
set num_threads=1
save {" ".join(vectors)}
tran 10p {stop_s:.9e} 0 10p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {" ".join(vectors)}
.endc
"""
    text = _deck("lna model bench, 2.44 ghz tone in rising levels", header, netlist, root, body)
    _run(folder, name, text, [f"{name}.txt"])
    data = read_table(Path(folder) / f"{name}.txt", vectors)
    # the kit's id reads the same whichever terminal the extraction calls the drain, so each
    # finger counts by its magnitude
    follower = np.abs(data[:, 3:]).sum(axis=1)
    return measure_levels(data[:, 0], data[:, 1], data[:, 2], follower, levels_dbm)


def measure_levels(times, emf, output, follower, levels_dbm):
    """Per-level amplitudes and gain, and the follower's idle and least current, of the tone run."""
    levels_dbm = _rising(levels_dbm)
    times, emf, output, follower = (np.asarray(column, dtype=float) for column in (times, emf, output, follower))
    if not times.shape == emf.shape == output.shape == follower.shape or times.ndim != 1:
        raise RuntimeError("the tone run's columns differ in length")
    level_s = LEVEL_PERIODS * PERIOD_S
    stop_s = len(levels_dbm) * level_s
    # the stop time is written to nine digits, so the last point can fall a hair short
    if times.size < 2 or times[-1] < stop_s - 1e-3 * PERIOD_S:
        end = times[-1] if times.size else 0.0
        raise RuntimeError(f"the tone run ends at {end:.4g} s, before {stop_s:.4g} s")

    # amplitudes over whole periods once each step has settled
    edge = 1e-6 * PERIOD_S
    incident_v, output_v = [], []
    for index, level in enumerate(levels_dbm):
        start = index * level_s + SETTLE_PERIODS * PERIOD_S
        end = (index + 1) * level_s
        window = (times >= start - edge) & (times <= end + edge)
        try:
            incident_v.append(tone_amplitude(times[window], emf[window], TONE_HZ) / 2)
            output_v.append(tone_amplitude(times[window], output[window], TONE_HZ))
        except ValueError as failure:
            raise RuntimeError(f"level {level} dBm: {failure}") from None
    incident_v = np.array(incident_v)
    output_v = np.array(output_v)
    if np.any(incident_v <= 0) or np.any(output_v <= 0):
        raise RuntimeError("a tone level has no amplitude")
    gain_db = 20 * np.log10(output_v / incident_v)

    # follower: idle over the settled lowest level, least value over the whole top level
    lowest = (times >= SETTLE_PERIODS * PERIOD_S - edge) & (times <= level_s + edge)
    top = times >= (len(levels_dbm) - 1) * level_s - edge
    return {
        "level_dbm": np.array(levels_dbm, dtype=float),
        "incident_v": incident_v,
        "output_v": output_v,
        "level_gain_db": gain_db,
        "gain_tran_low_db": float(gain_db[0]),
        "follower_idle_ma": _mean(times[lowest], follower[lowest]) * 1e3,
        "follower_min_ma": float(np.min(follower[top]) * 1e3),
        "top_level_dbm": float(levels_dbm[-1]),
    }


def run_transistors(folder, header, netlist, root, levels_dbm=LEVELS_DBM):
    """Every transistor figure the model needs at one corner, run in folder."""
    levels_dbm = _rising(levels_dbm)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = small_signal(folder, header, netlist, root)

    # a dead or stuck reference is no operating point to fit a model to
    if figures["ibias_ma"] < IBIAS_DESIGN_MA / 2:
        raise RuntimeError(f"cascode current {figures['ibias_ma']:.3g} mA at the operating point, "
                           f"below half of {IBIAS_DESIGN_MA} mA: the bias is dead")

    figures.update(stepped_tone(folder, header, netlist, root, levels_dbm))

    # the other codes' gain and noise figure
    figures["gain_ac_code_db"] = [figures["gain_ac_db"]]
    figures["nf_code_db"] = [figures["nf_db"]]
    for code in CODES[1:]:
        coded = small_signal(folder, header, netlist, root, code)
        figures["gain_ac_code_db"].append(coded["gain_ac_db"])
        figures["nf_code_db"].append(coded["nf_db"])

    # compression into the mixer load
    swept = stepped_tone(folder, header, netlist, root, COMPRESSION_LEVELS_DBM, "compression")
    figures["compression_level_dbm"] = swept["level_dbm"]
    figures["compression_incident_v"] = swept["incident_v"]
    figures["compression_output_v"] = swept["output_v"]
    figures["compression_gain_db"] = swept["level_gain_db"]
    return figures
