"""Model parameters from transistor runs at the run's corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import offset as offset_measure
from measure.waveform import WaveformError, crossings, read, value_at

BOLTZMANN = 1.380649e-23

# Nets between ota1's choppers: the input pair, the NMOS sinks and the PMOS sources touch them
CHOPPED_NETS = {"ga", "gb", "fa", "fb", "da", "db"}

# First-integrator capacitors by the nets of their plates, each side
CAPACITOR_NETS = {"cs1": ({"tp", "bp"}, {"tn", "bn"}), "cd1": ({"tp", "dp"}, {"tn", "dn"}), "ci1": ({"xn", "outp"}, {"xp", "outn"})}

# Second integrator's sampling capacitor
CS2 = 0.5e-12

# Summer capacitors, C_U : C_X1 : C_X2, and the comparator's input-referred scale
SUMMER_UNIT = 250e-15
SUMMER_TOTAL = 1000e-15

# Each OTA output leaves its swing this far from a rail (0.32 V to 0.76 V at 1.08 V), where the model clips
OUTPUT_HEADROOM = 0.32

# Integrating phase from P2D rising to P2 falling, 4 MHz
INTEGRATING_TIME = 105e-9

# Warnings of a singular matrix come and go during gmin stepping, so only a failed analysis counts
NGSPICE_ERRORS = re.compile(r"^(error|.*\berror:|.*timestep too small|.*no convergence|.*simulation\(s\) aborted)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ParameterError(Exception):
    pass


def environment():
    """The run's kit header, netlist, folder and corner, as signoff sets them."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParameterError(f"{', '.join(missing)} not set; run this from a signoff command bench")
    run = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(run[name]).is_file():
            raise ParameterError(f"{name} names {run[name]}, which does not exist")
    run["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return run


def subcircuits(netlist):
    """{name: [(instance, [nodes], model)]} for each .subckt of a netlist."""
    found = {}
    current = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            current.append((keyword, [node.lower() for node in nodes[:-1]], nodes[-1].lower()))
    return found


def expand(path, cells, top=True):
    """A deck's lines with its includes in place, less the includes of cells that the netlist holds."""
    lines = []
    text = Path(path).read_text().splitlines()
    for number, line in enumerate(text):
        if top and number == 0:
            continue
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (Path(path).parent / words[1].strip("'\"")).resolve()
            if not target.is_file():
                raise ParameterError(f"{path}: include {words[1]} does not exist")
            if target.parent == ROOT / "circuits" and target.stem.lower() in cells:
                continue
            lines.extend(expand(target, cells, top=False))
        else:
            lines.append(line)
    return lines


def assemble(deck, run, name):
    """Write the deck with the kit header and the run's netlist into the run folder."""
    cells = subcircuits(run["SIGNOFF_NETLIST"])
    lines = Path(run["SIGNOFF_HEADER"]).read_text().splitlines()
    lines.append(f".include {run['SIGNOFF_NETLIST']}")
    lines.extend(expand(ROOT / deck, cells))
    path = Path(run["SIGNOFF_DIR"]) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_startup(folder):
    """ngspice's start-up file in the run folder: the kit's compiled device models and one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = [kit / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise ParameterError(f"the kit's compiled models are missing: {', '.join(missing)}")
    lines = ["set num_threads=1"] + [f"osdi '{path}'" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(deck, run, name, timeout):
    """Run ngspice on one thread in the run folder; an error line or a non-zero exit status fails."""
    folder = Path(run["SIGNOFF_DIR"])
    write_startup(folder)
    path = assemble(deck, run, name)
    return run_deck(path, folder, name, timeout)


def run_deck(path, folder, name, timeout):
    log = folder / f"{name}.log"
    print(f"params: simulating {path.name}", file=sys.stderr, flush=True)
    started = time.time()
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ParameterError(f"{name}: ngspice did not finish in {timeout} s") from None
    except FileNotFoundError:
        raise ParameterError("ngspice is not installed") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line for line in text.splitlines() if NGSPICE_ERRORS.match(line.strip())]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise ParameterError(f"{name}: ngspice failed ({detail}); see {log}")
    analysis = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", text)
    seconds = float(analysis[-1]) if analysis else float("nan")
    print(f"params: {name} done, {seconds:.1f} s of analysis, {time.time() - started:.0f} s of wall time",
          file=sys.stderr, flush=True)
    return text, seconds


def figures(text, names, source):
    """The last value printed under each name."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ParameterError(f"{source}: no {', '.join(missing)} in the output")
    result = {name: values[name.lower()] for name in names}
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise ParameterError(f"{source}: {', '.join(bad)} is not a finite number")
    return result


def noise_shares(path, devices, instance):
    """Output noise density (V^2/Hz) of the devices inside and outside the choppers, and in total."""
    if not path.is_file():
        raise ParameterError(f"{path} was not written by the noise analysis")
    total = gain = None
    shares = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            density = float(value)
        except ValueError:
            continue
        if name == "onoise_spectrum":
            total = density ** 2
        elif name == "inoise_spectrum":
            gain = density
        elif name.startswith(f"onoise_n.{instance}.") and name.count(".") == 3:
            # Keep each device's own total, which is the shortest of its names; the rest are its sources
            device = name.split(".")[2]
            if device not in devices:
                raise ParameterError(f"{path}: noise of {device}, which the netlist's {instance} does not hold")
            if device not in shares or len(name) < len(shares[device][0]):
                shares[device] = (name, density ** 2)
    chopped = sum(value for device, (_, value) in shares.items() if set(devices[device]) & CHOPPED_NETS)
    unchopped = sum(value for device, (_, value) in shares.items() if not set(devices[device]) & CHOPPED_NETS)
    if total is None or gain is None or gain <= 0:
        raise ParameterError(f"{path}: no onoise_spectrum or inoise_spectrum")
    return {"chopped": chopped, "unchopped": unchopped, "total": total, "gain": (total ** 0.5) / gain}


def drawn_units(run):
    """C_S1, C_D1 and C_I1 in units, the mean of both sides, as the run's switchcap1 netlist draws them."""
    netlist = subcircuits(run["SIGNOFF_NETLIST"])
    if "switchcap1" not in netlist:
        raise ParameterError("the run's netlist holds no switchcap1")
    counts = {}
    for name, sides in CAPACITOR_NETS.items():
        found = [sum(1 for _, nodes, model in netlist["switchcap1"] if model == "cap_cmim" and set(nodes[:2]) == side)
                 for side in sides]
        if min(found) == 0:
            raise ParameterError(f"switchcap1 draws no {name.upper()} unit on one side")
        counts[name] = sum(found) / 2
    return counts


def white_and_flicker(low, high, low_hz=1e3, high_hz=1e6):
    """W and K of a density W + K / f through spot densities at two frequencies."""
    flicker = max((low - high) / (1 / low_hz - 1 / high_hz), 0.0)
    return max(high - flicker / high_hz, 0.0), flicker


def ota1_parameters(run):
    text, seconds = simulate("model/ota1_params.sp", run, "ota1_params", 600)
    found = figures(text, ["out_cm_error_mv", "input_offset_uv", "own_gain_db", "bandwidth_hz", "unit_cap_f"], "ota1_params")
    netlist = subcircuits(run["SIGNOFF_NETLIST"])
    if "ota1" not in netlist:
        raise ParameterError("the run's netlist holds no ota1")
    devices = {instance: nodes for instance, nodes, _ in netlist["ota1"]}
    folder = Path(run["SIGNOFF_DIR"])
    low = noise_shares(folder / "noise_1k.txt", devices, "xota")
    high = noise_shares(folder / "noise_1meg.txt", devices, "xota")
    result = dict(found)
    result["seconds"] = seconds
    # Refer each share to the OTA input and split it into W + K / f from the two spot densities,
    # because at 1 MHz the flicker of the input pair is still about a quarter of the density
    for share in ("chopped", "unchopped", "total"):
        white, flicker = white_and_flicker(low[share] / low["gain"] ** 2, high[share] / high["gain"] ** 2)
        result[f"white_{share}"] = white
        result[f"flicker_{share}"] = flicker
    return result


def ota2_parameters(run):
    text, seconds = simulate("model/ota2_params.sp", run, "ota2_params", 600)
    found = figures(text, ["out_cm_error_mv", "own_gain_db", "bandwidth_hz", "spot_1meg_nv", "spot_1k_nv"], "ota2_params")
    found["seconds"] = seconds
    return found


def comparator_parameters(run):
    """Differential input at which the comparator's decision turns from 0 to 1 on a slow ramp."""
    _, seconds = simulate("model/comparator_params.sp", run, "comparator_params", 600)
    vdd = float(run["SIGNOFF_VDD"])
    try:
        wave = read(Path(run["SIGNOFF_DIR"]) / "comparator_params.txt", ["time", "v(latch)", "v(y)", "v(sump)", "v(sumn)"])
        moments = wave["time"]
        edges = crossings(moments, wave["v(latch)"], vdd / 2, rising=True)
    except WaveformError as error:
        raise ParameterError(f"comparator_params: {error}") from None
    inputs, decisions = [], []
    for edge in edges[1:]:
        if edge + 50e-9 > moments[-1]:
            break
        inputs.append(value_at(moments, wave["v(sump)"] - wave["v(sumn)"], edge - 1e-9))
        decisions.append(value_at(moments, wave["v(y)"], edge + 50e-9) > vdd / 2)
    decisions = np.array(decisions)
    if len(decisions) < 8:
        raise ParameterError(f"comparator_params: only {len(decisions)} decisions")
    if not decisions.any() or decisions.all():
        raise ParameterError("comparator_params: the decision never turns over the ramp, so the offset lies beyond 60 mV")
    first = int(np.argmax(decisions))
    if decisions[:first].any() or not decisions[first:].all():
        raise ParameterError("comparator_params: the decisions turn more than once on a monotonic ramp")
    return {"switching_mv": 0.5 * (inputs[first - 1] + inputs[first]) * 1e3, "seconds": seconds}


def integrator1_parameters(run):
    """Offsets in both modes from benches/integrator1_offset.sp, with the run's mismatch sample, the DAC step,
    and ota1's output common mode against VCMO at the holds in each chopper phase (mV)."""
    text, seconds = simulate("benches/integrator1_offset.sp", run, "integrator1_offset", 1800)
    folder = Path(run["SIGNOFF_DIR"])
    vdd = float(run["SIGNOFF_VDD"])
    try:
        holds, bits, chopper = offset_measure.read_clocks(folder / "integrator1_offset.txt", vdd)
        segments = {"normal": [(2, 4), (13, 15)], "cal": [(5, 7), (10, 12)]}
        result = {"seconds": seconds}
        steps = []
        for group, spans in segments.items():
            items = [offset_measure.segment(holds, bits, chopper, first, last, f"{group}_{first}") for first, last in spans]
            solution, _ = offset_measure.fit(items, group)
            result[f"offset_{group}"] = solution["offset"]
            result[f"chopper_{group}"] = solution.get("chopper", 0.0)
            for first, last in spans:
                steps.extend((holds[first + 1:last + 1] - holds[first:last]) * bits[first:last])
        states = offset_measure.common_mode(folder / "integrator1_offset.txt", vdd)
        result.update(dict(offset_measure.common_mode_figures(states)))
    except WaveformError as error:
        raise ParameterError(f"integrator1_offset: {error}") from None
    steps = np.array(steps)
    result.update({f"units_{name}": count for name, count in drawn_units(run).items()})
    # A one moves x1 one way; its sign gives the orientation of the model's x1
    result["orientation"] = -1.0 if np.mean(steps) > 0 else 1.0
    result["dac_step"] = float(np.mean(np.abs(steps)))
    result["cal_error"] = result["offset_cal"] - result["offset_normal"]
    return result


def pattern_drifts(run, deck, name, spans):
    """Drift items of measure.offset for each named span of clocks in a first-integrator deck."""
    text, seconds = simulate(deck, run, name, 1800)
    vdd = float(run["SIGNOFF_VDD"])
    try:
        holds, bits, chopper = offset_measure.read_clocks(Path(run["SIGNOFF_DIR"]) / f"{name}.txt", vdd)
        return {label: offset_measure.segment(holds, bits, chopper, first, last, label)
                for label, (first, last) in spans.items()}, seconds
    except WaveformError as error:
        raise ParameterError(f"{name}: {error}") from None


def transition_parameters(run):
    """Charge per bit transition and leak from benches/integrator1_transition.sp, fitted as its post does."""
    spans = {"alternate_a": (2, 6), "p1101": (8, 12), "p0010": (14, 18), "p1100": (18, 22),
             "p1110": (22, 26), "p0001": (28, 32), "alternate_b": (33, 37)}
    items, seconds = pattern_drifts(run, "benches/integrator1_transition.sp", "integrator1_transition", spans)
    try:
        solution, _ = offset_measure.fit(list(items.values()), "pattern", trend=True, level=True)
    except WaveformError as error:
        raise ParameterError(f"integrator1_transition: {error}") from None
    return {"transition": solution["transition"], "leak": -solution["level"], "seconds": seconds}


def calibration_parameters(run):
    """Change of the drift in calibration with INN, from benches/integrator1_cal.sp."""
    spans = {"plus": (6, 10), "minus": (10, 14)}
    items, seconds = pattern_drifts(run, "benches/integrator1_cal.sp", "integrator1_cal", spans)
    # INN is -15 mV in the plus segment and +15 mV in the minus one
    return {"cm_cal": (items["minus"]["drift"] - items["plus"]["drift"]) / 0.030, "seconds": seconds}


def model_arguments(run, ota1, ota2, comparator, integrator1):
    """The model's plusargs, in volts of x1 a clock, oriented as the model's x1."""
    kelvin = float(run["SIGNOFF_TEMP"]) + 273.15
    vdd = float(run["SIGNOFF_VDD"])
    unit = ota1["unit_cap_f"]
    cs1 = integrator1["units_cs1"] * unit
    cd1 = integrator1["units_cd1"] * unit
    ci1 = integrator1["units_ci1"] * unit
    referral = (cs1 + cd1) / cs1
    orientation = integrator1["orientation"]

    # first integrator: finite gain, settling and kT/C
    gain1 = 10 ** (ota1["own_gain_db"] / 20)
    gain2 = 10 ** (ota2["own_gain_db"] / 20)
    tau1 = 1 / (2 * math.pi * ota1["bandwidth_hz"])
    tau2 = 1 / (2 * math.pi * ota2["bandwidth_hz"])
    residue = math.exp(-INTEGRATING_TIME / tau1)
    k1 = cs1 / ci1 * (1 - referral / gain1) * (1 - residue)
    sigma_ktc = 4 * BOLTZMANN * kelvin / cs1 * (1 + cd1 / cs1)
    sigma_ota1 = ota1["white_total"] / (4 * tau1) * referral ** 2
    white2, flicker2 = white_and_flicker((ota2["spot_1k_nv"] * 1e-9) ** 2, (ota2["spot_1meg_nv"] * 1e-9) ** 2)
    sigma2 = 4 * BOLTZMANN * kelvin / CS2 + white2 / (4 * tau2)
    return {
        "k1": k1,
        "dac": integrator1["dac_step"] / k1,
        "leak1": (cs1 + cd1) / ci1 / gain1,
        "k2": 1.0,
        "leak2": 1 / gain2,
        "b0": 1.0,
        "c1": 2.0,
        "c2": 1.0,
        "offset_normal": orientation * integrator1["offset_normal"],
        "offset_cal": orientation * integrator1["offset_cal"],
        "chopper_normal": orientation * integrator1["chopper_normal"],
        "chopper_cal": orientation * integrator1["chopper_cal"],
        "transition": 0.0,
        "cm_cal": 0.0,
        "x1_limit": 2 * (0.5 * vdd - OUTPUT_HEADROOM),
        "x2_limit": 2 * (0.5 * vdd - OUTPUT_HEADROOM),
        "comparator_offset": -comparator["switching_mv"] * 1e-3 * SUMMER_TOTAL / SUMMER_UNIT,
        "sigma1": k1 * math.sqrt(sigma_ktc + sigma_ota1),
        "flicker1_chopped": k1 ** 2 * ota1["flicker_chopped"] * referral ** 2,
        "flicker1_unchopped": k1 ** 2 * ota1["flicker_unchopped"] * referral ** 2,
        "sigma2": math.sqrt(sigma2),
        "flicker2": flicker2,
        "ota1_input_offset": ota1["input_offset_uv"] * 1e-6 * referral,
        "tau1": tau1,
        "settling_residue": residue,
        "ktc_uv": math.sqrt(sigma_ktc / 400) * 1e6,
        "ota1_thermal_uv": math.sqrt(sigma_ota1 / 400) * 1e6,
    }


def measure(run, full=False):
    """Every block run of the model; full adds the bit-pattern and calibration-input runs, which the
    sign-off benches leave out for their CPU time (their terms cancel in the offset at zero input)."""
    ota1 = ota1_parameters(run)
    ota2 = ota2_parameters(run)
    comparator = comparator_parameters(run)
    integrator1 = integrator1_parameters(run)
    arguments = model_arguments(run, ota1, ota2, comparator, integrator1)
    measured = {"ota1": ota1, "ota2": ota2, "comparator": comparator, "integrator1": integrator1}
    if full:
        sign = integrator1["orientation"]
        transition = transition_parameters(run)
        calibration = calibration_parameters(run)
        measured.update({"transition": transition, "calibration": calibration})
        arguments["transition"] = sign * transition["transition"]
        arguments["offset_normal"] -= arguments["transition"]
        arguments["offset_cal"] -= arguments["transition"]
        arguments["leak1"] = transition["leak"]
        arguments["cm_cal"] = sign * calibration["cm_cal"]
    return measured, arguments


def print_measured(measured):
    """Print every block run's values as figures, so both model benches show what fed the model."""
    for block, values in measured.items():
        for name, value in values.items():
            print(f"param_{block}_{name} = {value:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="write the parameters here as well")
    parser.add_argument("--full", action="store_true", help="add the bit-pattern and calibration-input runs")
    options = parser.parse_args(arguments)
    try:
        run = environment()
        measured, model = measure(run, full=options.full)
    except ParameterError as error:
        print(f"params: error: {error}", file=sys.stderr)
        return 1
    print_measured(measured)
    if options.json:
        Path(options.json).write_text(json.dumps({"measured": measured, "model": model}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
