#!/usr/bin/env python3
# ==============================================================================
# model_bench.py : block benches, model and agreement at one corner
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import garpix_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"

FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS    = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
END     = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
LIB     = re.compile(r"^(\s*\.lib\s+\S+\s+)(\S+)\s*$", re.IGNORECASE)
SEED    = re.compile(r"\bseed=\d+")
FAILURE = re.compile(r"^\s*(Error|.*simulation\(s\) aborted|.*[Tt]imestep too small)")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Names of the subcircuits a netlist defines."""
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def expand(path, drop, replace=None):
    """A deck's lines with its includes inlined.

    Subcircuits that the configured netlist defines are dropped, so the drawn
    core is simulated from its extraction. An include named in replace is
    swapped for the given lines.
    """
    replace = replace or {}
    lines = []
    skipping = False
    for line in path.read_text().splitlines():
        if skipping:
            skipping = not ENDS.match(line)
            continue
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in drop:
            skipping = True
            continue
        include = INCLUDE.match(line)
        if include:
            name = include.group(1).strip("'\"")
            if Path(name).name in replace:
                lines.extend(replace[Path(name).name])
            else:
                lines.extend(expand((path.parent / name).resolve(), drop, replace))
            continue
        if END.match(line):
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def mismatch_header(header, seed):
    """The corner's header with mismatch sections and its own seed."""
    lines = []
    for line in header.splitlines():
        lib = LIB.match(line)
        if lib and not lib.group(2).lower().startswith("dio"):
            line = f"{lib.group(1)}{lib.group(2)}_mismatch"
        lines.append(SEED.sub(f"seed={seed}", line))
    return "\n".join(lines) + "\n"


def corner_parameters(header):
    """The header's .param lines, repeated after the body so that they win."""
    return [line for line in header.splitlines() if line.strip().lower().startswith(".param")]


def write_deck(folder, title, header, netlist, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    deck = [f"* {title}", ".include header.spice", f".include {netlist}"]
    deck += body + corner_parameters(header) + [".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def figures(log_text):
    """The last value printed under each name."""
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def check_log(log_text, log):
    for line in log_text.splitlines():
        if FAILURE.match(line):
            raise BenchError(f"{log}: {line.strip()}")


def run(folder, needed):
    log = folder / "run.log"
    with open(log, "w") as out:
        completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        raise BenchError(f"{log}: ngspice exited with {completed.returncode}")
    check_log(text, log)
    values = figures(text)
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"{log}: no figure {', '.join(missing)}")
    return values


def read_density(path):
    """Frequency and density columns written by wrdata."""
    if not path.exists():
        raise BenchError(f"{path}: the noise bench wrote no density")
    frequency, density = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            frequency.append(float(fields[0]))
            density.append(float(fields[1]))
        except (IndexError, ValueError):
            raise BenchError(f"{path}:{number}: not a frequency and a density: {line.strip()}")
    if len(frequency) < 2:
        raise BenchError(f"{path}: fewer than two points")
    return frequency, density


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.drop = subcircuits(Path(netlist).read_text())

    def bench(self, name, deck, needed, header=None, replace=None):
        folder = self.folder / name
        body = expand(BENCH / deck, self.drop, replace)
        write_deck(folder, f"{name} at {os.environ.get('SIGNOFF_CORNER', 'corner')}",
                   header or self.header, self.netlist, body)
        return run(folder, needed), folder


def setting_block(setting_e):
    return [".control", f"set setting_e = {setting_e}", ".endc"]


def nominal_setting(charge):
    """The prelude's results as fixed values, for runs that share its setting.

    The threshold line is global, so every mismatch sample runs at the step that
    the nominal pixel sets, and the secant starts at the nominal crossing.
    """
    return [
        ".control",
        f"alterparam vstep = {charge['vstep_mv'] * 1e-3:.10e}",
        "alterparam qsig  = 0",
        f"set q_cross_value = \"{charge['cross_e'] * model.Q_E:.10e}\"",
        f"set probe_slope_value = \"{charge['probe_uv_per_e'] * 1e-6 / model.Q_E:.10e}\"",
        f"set q_setting_value = \"{charge['setting_e'] * model.Q_E:.10e}\"",
        ".endc",
    ]


LATCH_FIGURES = ["threshold_e", "latch_offset_uv", "residual_uv"]


def measure(corner, samples, setting_e, jobs=1):
    prelude = {"cin_prelude.spice": setting_block(setting_e)
               + (BENCH / "cin_prelude.spice").read_text().splitlines()}

    charge, _ = corner.bench("charge_gain", "charge_gain.sp",
                             ["cin_ff", "vstep_mv", "cross_e", "probe_uv_per_e"], replace=prelude)
    charge["setting_e"] = setting_e
    gain, _ = corner.bench("gain", "gain.sp", ["a1", "div1", "a2", "div2", "div2_off", "a12"])
    noise, noise_folder = corner.bench("noise", "noise.sp",
                                       ["a12", "c2_ff", "c3_ff", "csig_ff", "temp_c", "noise_e"])
    residual, _ = corner.bench("residual", "residual.sp", ["residual_uv"])
    latch, _ = corner.bench("latch_nominal", "latch_offset.sp", LATCH_FIGURES, replace=prelude)

    fixed = {"cin_prelude.spice": nominal_setting(charge)}

    def sample(seed):
        values, _ = corner.bench(f"latch_sample_{seed}", "latch_offset.sp", LATCH_FIGURES,
                                 header=mismatch_header(corner.header, seed), replace=fixed)
        return values

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sampled = list(pool.map(sample, range(1, samples + 1)))

    frequency, density = read_density(noise_folder / "noise_density.txt")
    return {
        "charge":   charge,
        "gain":     model.Gain(gain["a1"], gain["div1"], gain["a2"], gain["div2"], gain["div2_off"]),
        "gain_row": gain["a12"],
        "noise":    model.Noise(frequency, density, noise["c2_ff"] * 1e-15, noise["c3_ff"] * 1e-15,
                                noise["a12"], noise["csig_ff"] * 1e-15, noise["temp_c"]),
        "noise_deck": noise["noise_e"],
        "residual": residual["residual_uv"] * 1e-6,
        "latch":    latch,
        "samples":  sampled,
    }


# ------------------------------------------------------------------------------
# Model at the corner
# ------------------------------------------------------------------------------

def evaluate(blocks):
    charge = blocks["charge"]
    gain = blocks["gain"]
    noise = blocks["noise"]
    cq = charge["cin_ff"] * 1e-15
    per_electron = model.volts_per_electron(gain, noise.csig)
    threshold = model.Threshold(cq, charge["vstep_mv"] * 1e-3, blocks["residual"],
                                blocks["latch"]["latch_offset_uv"] * 1e-6)
    q50 = model.threshold_e(threshold, per_electron)
    transistors = blocks["latch"]["threshold_e"]
    sigma_e = model.noise_e(noise, gain)

    result = {
        "a12":               model.a12(gain),
        "a12_row":           blocks["gain_row"],
        "volts_per_e_uv":    per_electron * 1e6,
        "probe_uv_per_e":    charge["probe_uv_per_e"],
        "step_e":            cq * threshold.vstep / model.Q_E,
        "residual_uv":       threshold.residual * 1e6,
        "latch_offset_uv":   threshold.offset * 1e6,
        "q50_e":             q50,
        "threshold_e":       transistors,
        "agreement_e":       abs(q50 - transistors),
        "noise_e":           sigma_e,
        "noise_deck_e":      blocks["noise_deck"],
    }

    samples = blocks["samples"]
    if len(samples) >= 2:
        offsets = [s["latch_offset_uv"] * 1e-6 for s in samples]
        residuals = [s["residual_uv"] * 1e-6 for s in samples]
        result["latch_sigma_mv"] = model.sigma(offsets) * 1e3
        result["spread_latch_e"] = model.sigma(offsets) / per_electron
        result["spread_residual_e"] = model.sigma(residuals) / per_electron
        result["spread_e"] = model.spread_e(offsets, residuals, per_electron)
        result["spread_transistors_e"] = model.sigma([s["threshold_e"] for s in samples])
        result["samples"] = len(samples)
    return result, q50, sigma_e


def threshold_range(corner, blocks, settings):
    """Model threshold at each setting against the transistors' secant.

    The model keeps the residue and the latch offset of the 500 e setting, so
    the record shows how far the threshold stays a straight line in the step.
    """
    charge = blocks["charge"]
    cq = charge["cin_ff"] * 1e-15
    per_electron = model.volts_per_electron(blocks["gain"], blocks["noise"].csig)
    rows = []
    for setting_e in settings:
        prelude = {"cin_prelude.spice": setting_block(setting_e)
                   + (BENCH / "cin_prelude.spice").read_text().splitlines()}
        latch, _ = corner.bench(f"setting_{setting_e:g}", "latch_offset.sp", LATCH_FIGURES, replace=prelude)
        threshold = model.Threshold(cq, model.setting_vstep(setting_e, cq), blocks["residual"],
                                    blocks["latch"]["latch_offset_uv"] * 1e-6)
        rows.append((setting_e, model.threshold_e(threshold, per_electron), latch["threshold_e"]))
    return rows


def write_scurve(path, q50, sigma_e, points=81):
    lines = ["charge_e,probability"]
    for index in range(points):
        charge = q50 - 4 * sigma_e + 8 * sigma_e * index / (points - 1)
        lines.append(f"{charge:.3f},{model.hit_probability(charge, q50, sigma_e):.6f}")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="garpix model at one corner")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples of the latch bench")
    parser.add_argument("--setting", type=float, default=500, help="threshold setting in electrons")
    parser.add_argument("--jobs", type=int, default=1, help="mismatch samples run at once, one thread each")
    parser.add_argument("--settings", default="", help="comma-separated settings in electrons for the threshold record")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set; run through signoff", file=sys.stderr)
        return 2

    try:
        settings = [float(text) for text in args.settings.split(",") if text.strip()]
        corner = Corner(folder, header, netlist)
        blocks = measure(corner, args.samples, args.setting, args.jobs)
        result, q50, sigma_e = evaluate(blocks)
        ranges = threshold_range(corner, blocks, settings)
    except (BenchError, ValueError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    write_scurve(folder / "scurve.csv", q50, sigma_e)
    print(f"setting_e = {args.setting:g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for setting_e, model_e, transistors_e in ranges:
        tag = f"{setting_e:g}".replace(".", "p")
        print(f"model_{tag}_e = {model_e:.6g}")
        print(f"transistors_{tag}_e = {transistors_e:.6g}")
        print(f"difference_{tag}_e = {model_e - transistors_e:.6g}")
    print("noise_e is an estimate from .noise, as in the noise bench")
    return 0


if __name__ == "__main__":
    sys.exit(main())
