# =============================================================================
# model.py            model fit from block runs, swing against transistors
# =============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from tuned_column import deck, noise, span
from tuned_column.deck import environment, figures, fill, local_name, spice

ROOT = Path(__file__).resolve().parent.parent
PIXEL_DECK = ROOT / "benches" / "model_pixel.sp"
COMPARATOR_DECK = ROOT / "benches" / "model_comparator.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
DECISION_DECK = ROOT / "benches" / "decision.sp"
MODEL_SOURCES = sorted((ROOT / "model").glob("*.sv"))
SWING_BENCH = ROOT / "model" / "bench" / "swing_tb.sv"
TRANSFER_BENCH = ROOT / "model" / "bench" / "transfer_tb.sv"
LOGIC_SOURCES = [ROOT / "rtl" / "clock_gate.sv", ROOT / "rtl" / "column_logic.sv"]

VRD_V = 0.65
BOLTZMANN = 1.380649e-23

# 100 pA for 1 us on the photodiode of the pixel deck
PULSE_CHARGE_C = 100e-12 * 1e-6

# light pulse of the common-mode run, 2 nA for 0.6 us
CM_LIGHT_A = 2.0e-9
CM_LIGHT_S = 0.6e-6

# light sweep of make transfer, 10 us exposure, about four lines a code
EXPOSURE_S = 10e-6
FULL_SWEEP_V = 0.53
SWEEP_LINES = 4096

# start of the comparator deck's slow ramp
RAMP_START_S = 5.2e-6


class ModelError(deck.DeckError):
    """A run or record that the model can't use."""


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def read_sweep(path):
    """Photodiode sweep: level, column at codes 8 and 9, reset and pd current."""
    try:
        return span.read_table(path, 5)
    except span.SpanError as error:
        raise ModelError(str(error)) from None


def read_lines(path):
    """Rows of the transfer bench: photocurrent, column step, code, over."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    text = path.read_text().splitlines()
    if not text or text[0].split() != ["photocurrent_a", "column_step_v", "code", "over"]:
        raise ModelError(f"{path}: not a record of the transfer bench")
    rows = []
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: not a row of four finite numbers")
        rows.append(values)
    if not rows:
        raise ModelError(f"{path}: no lines")
    return np.array(rows).T


def read_parameters(path):
    """Parameter file of 'name value' lines, as the model reads it."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: not a line of name and value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return values


def write_parameters(path, values):
    width = max(len(name) for name in values)
    lines = [f"{name:<{width}}  {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------
def transfer(parameters, level):
    """Column level of the model's pixel against the photodiode level."""
    col_vrd, gain, bow, floor, knee_mv = parameters
    depth = VRD_V - np.asarray(level, dtype=float)
    line = col_vrd - gain * depth - bow * depth * depth
    knee = 1e-3 * knee_mv
    return floor + knee * np.logaddexp(0.0, (line - floor) / knee)


def levenberg(residual, start, iterations=300):
    """Least squares by Levenberg-Marquardt with a difference Jacobian."""
    point = np.array(start, dtype=float)
    error = residual(point)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(point)))
        for k in range(len(point)):
            shift = 1e-7 * max(abs(point[k]), 1e-3)
            trial = point.copy()
            trial[k] += shift
            jacobian[:, k] = (residual(trial) - error) / shift
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = point + step
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                point, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
            if damping > 1e12:
                return point
        if np.max(np.abs(step)) < 1e-12:
            break
    return point


def fit_transfer(level, column, reset_level):
    """Fit (col_vrd_v, gain, bow_per_v, floor_v, knee_mv) below the reset level."""
    level = np.asarray(level, dtype=float)
    column = np.asarray(column, dtype=float)
    keep = level <= reset_level + 0.02
    if np.count_nonzero(keep) < 10:
        raise ModelError("too few sweep points below the reset level to fit the pixel")
    x, y = level[keep], column[keep]
    high = np.argmax(x)
    start = [y[high] + 0.85 * (VRD_V - x[high]), 0.85, 0.0, float(np.min(y)) - 0.01, 20.0]

    # the knee is fitted as its logarithm so that it stays positive
    def residual(point):
        return transfer([*point[:4], math.exp(point[4])], x) - y

    point = levenberg(residual, [*start[:4], math.log(start[4])])
    fitted = [*point[:4], math.exp(point[4])]
    worst = float(np.max(np.abs(transfer(fitted, x) - y)))
    if not 0.3 < fitted[1] < 1.2:
        raise ModelError(f"pixel fit gives a follower gain of {fitted[1]:.3f}")
    return fitted, worst


def fit_leakage(level, current, photocurrent=100e-12):
    """Fit the photodiode's net current as leak_a exp(-v / slope) - dark_a.

    The dark current is the mean discharge where the reset device is far
    off (pd above 0.3 V). The exponent is fitted within a decade either side
    of the photocurrent, where it sets the photodiode's floor.
    """
    level = np.asarray(level, dtype=float)
    current = np.asarray(current, dtype=float)
    quiet = level >= 0.3
    if np.count_nonzero(quiet) < 3:
        raise ModelError("no sweep points above 0.3 V for the dark current")
    dark = -float(np.mean(current[quiet]))
    excess = current + dark
    near = (excess > photocurrent / 10) & (excess < photocurrent * 10)
    if np.count_nonzero(near) < 3:
        raise ModelError("the reset device's current never comes near the photocurrent")
    slope, intercept = np.polyfit(level[near], np.log(excess[near]), 1)
    if slope >= 0:
        raise ModelError("the reset device's current does not grow below ground")
    return {"leak_a": math.exp(intercept), "leak_slope_mv": -1e3 / slope, "dark_a": dark}


def pd_capacitance(fall_v, charge_c=PULSE_CHARGE_C):
    """Photodiode node capacitance from its fall under a known charge."""
    if fall_v <= 0:
        raise ModelError(f"photodiode fell {fall_v:g} V under the test pulse")
    capacitance = charge_c / fall_v
    if not 4e-15 < capacitance < 10e-15:
        raise ModelError(f"photodiode node of {1e15 * capacitance:.2f} fF is not near its 5 fF")
    return capacitance


def comparator_fit(zero, below, above, common):
    """Offset at code 16, trim step and common-mode gain from four runs.

    Each run gives the ramp's trip level and the column's step at the trip,
    both from the clamped levels, so the offset is referred to the ramp.
    """
    for case, run in (("zero", zero), ("below", below), ("above", above), ("common", common)):
        if run["trip_time"] < RAMP_START_S + 0.2e-6:
            raise ModelError(f"{case} run tripped at {1e6 * run['trip_time']:.2f} us, before the slow ramp")

    def offset_mv(run):
        ramp = run["ramp_trip"] - run["ramp_clamped"]
        column = run["col_trip"] - run["col_clamped"]
        return 1e3 * (ramp - column), 1e3 * column

    offset_zero, _ = offset_mv(zero)
    offset_below, _ = offset_mv(below)
    offset_above, _ = offset_mv(above)
    offset_common, step_common = offset_mv(common)
    if abs(step_common) < 20:
        raise ModelError(f"common-mode run moved the column by {step_common:.1f} mV only")
    gain = (zero["inn_pedestal"] - zero["inn_clamped"]) / (zero["ramp_pedestal"] - zero["ramp_clamped"])
    return {
        "clamp_gain": gain,
        "offset_mv": offset_zero,
        "trim_step_mv": (offset_above - offset_below) / 2,
        "cm_gain": (offset_common - offset_zero) / step_common,
    }


def swing_error_pct(model_swing, transistor_swing):
    if transistor_swing <= 0:
        raise ModelError(f"transistor swing of {transistor_swing:g} V")
    return 100.0 * abs(model_swing - transistor_swing) / transistor_swing


def swing_of(path):
    try:
        _, photodiode, column = span.read_table(path, 3)
        swing, _ = span.linear_window(photodiode, column)
    except span.SpanError as error:
        raise ModelError(f"{path}: {error}") from None
    return swing


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def icarus(folder, name, sources, top, arguments):
    image = folder / f"{name}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                                 cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise ModelError(f"{name}: iverilog exited with {compile_run.returncode}:\n{compile_run.stderr}")
    done = subprocess.run(["vvp", "-n", image.name, *arguments], cwd=folder,
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"{name}: vvp failed, see {folder / name}.log")
    return done.stdout


def deck_files(folder, header, netlist):
    """Header and cells under the names by which the model's decks read them."""
    return {"HEADER": local_name(folder, header, "model_header.spice"),
            "NETLIST": local_name(folder, netlist, "model_cells.spice")}


def pixel_deck(files):
    return fill(PIXEL_DECK, files)


def comparator_deck(files, code, light, drop):
    return fill(COMPARATOR_DECK, {**files, **bits(code, 5), "LIGHT": light, "DROP": drop})


def check_deck(template, files):
    """A deck of the check's own, with the bench's models and cells after its title."""
    lines = Path(template).read_text().splitlines()
    includes = [f'.include "{files["HEADER"]}"', f'.include "{files["NETLIST"]}"']
    return "\n".join([lines[0], *includes, *lines[1:]]) + "\n"


def readout_noise_uv(folder, files):
    """Readout noise at the column line, as the noise bench estimates it."""
    spice(folder, "model_noise", check_deck(NOISE_DECK, files))
    try:
        return noise.readout(folder)["readout_uv"]
    except noise.NoiseError as error:
        raise ModelError(f"model_noise: {error}") from None


def decision_delay_ns(folder, files):
    """Decision delay at 5 mV overdrive, as the decision bench measures it."""
    text = spice(folder, "model_decision", check_deck(DECISION_DECK, files))
    return figures(text, ["delay_ns"], "model_decision")["delay_ns"]


def bits(code, width):
    return {f"OT{bit}": (code >> bit) & 1 for bit in range(width)}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def fit_blocks(folder, files, temperature):
    # pixel: reset level, transfer, photodiode current, and the swing that
    # the model is compared with, all on one draw of the devices
    text = spice(folder, "model_pixel", pixel_deck(files))
    reset = figures(text, ["pd_reset", "col_reset", "pd_pulse_start", "pd_pulse_end"], "model_pixel")
    capacitance = pd_capacitance(reset["pd_pulse_start"] - reset["pd_pulse_end"])
    level, column, column_next, _, pd_current = read_sweep(folder / "model_pixel.dat")
    transfer_fit, worst = fit_transfer(level, column, reset["pd_reset"])
    inside = level <= reset["pd_reset"]
    parameters = {
        "vrd_v": VRD_V,
        "pd_cap_ff": 1e15 * capacitance,
        "feedthrough_mv": 1e3 * (VRD_V - reset["pd_reset"]),
        "col_vrd_v": transfer_fit[0],
        "gain": transfer_fit[1],
        "bow_per_v": transfer_fit[2],
        "floor_v": transfer_fit[3],
        "knee_mv": transfer_fit[4],
        "bias_step_mv": 1e3 * float(np.median((column_next - column)[inside])),
    }
    parameters.update(fit_leakage(level, -pd_current))
    parameters["reset_noise_uv"] = 1e6 * math.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)

    # comparator: codes 15, 16 and 17 dark, then code 16 after a light pulse
    runs = {}
    drop = float(transfer(transfer_fit, reset["pd_reset"])
                 - transfer(transfer_fit, reset["pd_reset"] - CM_LIGHT_A * CM_LIGHT_S / capacitance))
    cases = {"below": (15, 0, 0), "zero": (16, 0, 0), "above": (17, 0, 0),
             "common": (16, CM_LIGHT_A, round(drop, 4))}
    names = ["ramp_clamped", "col_clamped", "inn_clamped", "ramp_pedestal", "inn_pedestal",
             "out_start", "trip_time", "ramp_trip", "col_trip"]
    for case, (code, light, step) in cases.items():
        text = spice(folder, f"model_comparator_{case}", comparator_deck(files, code, light, step))
        runs[case] = figures(text, names, case)
    parameters["pixel_step_ns"] = 20.0
    parameters["vref_v"] = 1.25
    parameters.update(comparator_fit(runs["zero"], runs["below"], runs["above"], runs["common"]))

    # decision delay and readout noise, by the check's own decks
    parameters["delay_5mv_ns"] = decision_delay_ns(folder, files)
    parameters["noise_uv"] = readout_noise_uv(folder, files)
    return parameters, worst


def trimmed_code(parameters):
    code = round(16 - parameters["offset_mv"] / parameters["trim_step_mv"])
    return min(max(code, 0), 31)


def transfer_lines(folder, name, parameters, lines, first_a, last_a, seed=1):
    """Run lines of the model with its logic, and return their rows."""
    write_parameters(folder / f"{name}_params.txt", parameters)
    icarus(folder, name, [*MODEL_SOURCES, *LOGIC_SOURCES, TRANSFER_BENCH], "transfer_tb",
           [f"+model_params={name}_params.txt", f"+record={name}.dat", f"+model_seed={seed}",
            f"+lines={lines}", f"+light_first_a={first_a:.6e}", f"+light_last_a={last_a:.6e}",
            f"+offset_trim={trimmed_code(parameters)}"])
    rows = read_lines(folder / f"{name}.dat")
    if rows.shape[1] != lines:
        raise ModelError(f"{name}: {rows.shape[1]} lines recorded, {lines} run")
    return rows


def records(folder, parameters, seed):
    """Record files of make transfer: the sweep on nominal devices, and the
    mid-scale line of every sample.

    The sweep runs without noise and with a 100 ns pixel step, so that its
    code edges are those of the model's mean transfer.
    """
    full_scale_a = (FULL_SWEEP_V / parameters["gain"]) * 1e-15 * parameters["pd_cap_ff"] / EXPOSURE_S
    if not seed:
        quiet = {**parameters, "noise_uv": 0.0, "reset_noise_uv": 0.0, "pixel_step_ns": 100.0}
        rows = transfer_lines(folder, "model_transfer", quiet, SWEEP_LINES, 0.0, full_scale_a)
        lines = ["photocurrent_a,column_step_v,code,over"]
        lines += [f"{a:.6e},{v:.6e},{int(c)},{int(o)}" for a, v, c, o in rows.T]
        (folder / "transfer_lines.csv").write_text("\n".join(lines) + "\n")

    if seed and not seed.isdigit():
        raise ModelError(f"SIGNOFF_SEED {seed!r} is not a sample number")
    number = int(seed) if seed else 0
    rows = transfer_lines(folder, "model_mid", parameters, 1, full_scale_a / 2, full_scale_a / 2,
                          seed=number + 1)
    (folder / "mid_code.csv").write_text(f"sample,code\n{number},{int(rows[2][0])}\n")
    return int(rows[2][0])


def main(argv=()):
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        for path in (header, netlist, PIXEL_DECK, COMPARATOR_DECK, NOISE_DECK, DECISION_DECK,
                     SWING_BENCH):
            if not Path(path).is_file():
                raise ModelError(f"{path} is missing")
        if not MODEL_SOURCES:
            raise ModelError("model/ holds no SystemVerilog")
        for tool in ("ngspice", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ModelError(f"{tool} is not installed")
        temperature = deck.environment_number("SIGNOFF_TEMP")
        folder.mkdir(parents=True, exist_ok=True)
        mid_code = None
        files = deck_files(folder, header, netlist)

        # transistors
        parameters, worst = fit_blocks(folder, files, temperature)
        transistor_swing = swing_of(folder / "model_linearity.dat")

        # model
        write_parameters(folder / "model_params.txt", parameters)
        icarus(folder, "model_swing", [*MODEL_SOURCES, SWING_BENCH], "swing_tb",
               ["+model_params=model_params.txt", "+record=model_swing.dat"])
        model_swing = swing_of(folder / "model_swing.dat")
        error_pct = swing_error_pct(model_swing, transistor_swing)

        if os.environ.get("TUNED_COLUMN_MODEL_RECORDS"):
            mid_code = records(folder, parameters, os.environ.get("SIGNOFF_SEED", ""))
    except deck.DeckError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        if name.endswith("_a"):
            print(f"{name[:-2]}_fa = {1e15 * value:.6g}")
        else:
            print(f"{name} = {value:.6g}")
    print(f"fit_worst_mv = {1e3 * worst:.4f}")
    print(f"swing_transistors_v = {transistor_swing:.4f}")
    print(f"swing_model_v = {model_swing:.4f}")
    print(f"swing_error_pct = {error_pct:.4f}")
    print(f"trip_shift_pct = {100 * abs(parameters['cm_gain']):.4f}")
    if mid_code is not None:
        print(f"mid_code = {mid_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
