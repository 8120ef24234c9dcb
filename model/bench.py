"""Command bench of the model: block benches on the chain at one corner, parameters, model records and spectra."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.data import MeasureError, columns, report
from measure.samples import sfdr

from . import fit
from .spectrum import record, sndr

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"

PERIOD = 25e-9
CLOCK_FALL = 12.525e-9
READ_BEFORE_RISE = 0.1e-9
AMPLITUDE = 0.4
FIRST_SAMPLE = 20

STAIR_START = 450e-9
STAIR_STEP = 50e-9
STAIR_COUNT = 17

FIT_BIN, FIT_COUNT = 31, 64
RECORD_BIN, RECORD_COUNT = 61, 128
LONG_BIN, LONG_COUNT = 1951, 4096

STEP_TIMES = (503e-9, 553e-9)
STEP_RAMP = 50e-12
STEP_READ = 9.2e-9

DROOP_START = 3e-9
DEGREE_TRANSFER = 5
DEGREE_APERTURE = 3

NGSPICE_ERROR = re.compile(r"^\s*(error|.*timestep too small|.*singular matrix|.*no convergence)", re.IGNORECASE)


class BenchError(Exception):
    pass


def frequency(signal_bin, count):
    return signal_bin / count / PERIOD


# ngspice

def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(name, folder, header, netlist, bottom_plate=0):
    text = (DECKS / f"model_{name}.sp").read_text()
    text = text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist)).replace("@ROOT@", str(ROOT))
    text = text.replace("@BOTTOM_PLATE@", str(bottom_plate))
    deck = folder / f"model_{name}.sp"
    deck.write_text(text)
    log = folder / f"model_{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    output = log.read_text(errors="replace") if log.is_file() else ""
    failures = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.match(line)]
    if result.returncode != 0 or failures or not re.search(r"^ngspice-\S+ done", output, re.MULTILINE):
        detail = failures[:3] or result.stderr.strip().splitlines()[-3:]
        raise BenchError(f"ngspice {deck.name} failed (exit {result.returncode}): {'; '.join(detail)}")
    return output


def printed(output, names, source):
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
        if not found:
            raise BenchError(f"{source}: {name} was not printed")
        value = float(found[-1])
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is not finite")
        values[name] = value
    return values


def traces(path, count, stop):
    """wrdata columns (time first), checked to reach the end of the run."""
    data = columns(path, count + 1)
    time = data[0]
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path} stops at {time[-1]:.4g} s, before {stop:.4g} s")
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], [trace[keep] for trace in data[1:]]


def at(time, trace, instants):
    return np.interp(instants, time, trace)


# block benches

def staircase(folder):
    time, (vin, out, node, common) = traces(folder / "staircase.txt", 4, 1.3e-6)
    start = STAIR_START + STAIR_STEP * np.arange(STAIR_COUNT)
    fall = start + PERIOD + CLOCK_FALL
    read = start + 2 * PERIOD - READ_BEFORE_RISE
    track = fall - 0.2e-9
    return {
        "vin": at(time, vin, track),
        "tracked": at(time, out, track),
        "held": at(time, out, read),
        "node_start": at(time, node, fall + DROOP_START),
        "node_end": at(time, node, read),
        "common": at(time, common, read),
        "fall": fall,
        "read": read,
    }


def held_sine(folder, name, signal_bin, count, nodes):
    stop = (FIRST_SAMPLE + count) * PERIOD
    time, trace = traces(folder / f"{name}.txt", 2 if nodes else 1, stop)
    cycle = FIRST_SAMPLE + np.arange(count)
    fall = cycle * PERIOD + CLOCK_FALL
    read = (cycle + 1) * PERIOD - READ_BEFORE_RISE
    samples = {"fall": fall, "read": read, "held": at(time, trace[0], read)}
    if nodes:
        samples["node_start"] = at(time, trace[1], fall + DROOP_START)
        samples["node_end"] = at(time, trace[1], read)
    return samples


def step_tau(folder):
    time, (node,) = traces(folder / "step.txt", 1, 575e-9)
    return float(np.mean([fit.step_tau(time, node, start, STEP_RAMP, start + STEP_READ) for start in STEP_TIMES]))


# parameters

def second_share(floating, grounded):
    """Share of the second sample that the hold node keeps, C_eff / (C_top + Ch).

    floating and grounded are the hold node's responses to the same injected charge with the bottom
    plate floating and on vss, so their ratio is the ratio of the two capacitances.
    """
    if not (math.isfinite(floating) and math.isfinite(grounded) and floating > 0 and grounded > 0):
        raise BenchError(f"hold-node responses {floating:.4g} (floating) and {grounded:.4g} (grounded) "
                         "are not both positive")
    share = grounded / floating
    if share > 1:
        raise BenchError(f"the hold node moves less with the bottom plate floating than grounded (share {share:.4g})")
    return share


def noise_terms(output, mode):
    """sigma_sampled and sigma_follower in volts at the outputs, with the noise deck's own figures."""
    if mode == "first":
        noise = printed(output, ["track_uvrms", "gain", "hold_uvrms"], "noise deck")
        return noise["track_uvrms"] * noise["gain"] * 1e-6, noise["hold_uvrms"] * 1e-6, {}

    noise = printed(output, ["first_uvrms", "island_uvrms", "floating", "grounded", "gain", "hold_uvrms"],
                    "noise_bottom deck")
    share = second_share(noise["floating"], noise["grounded"])
    second = share * noise["island_uvrms"]
    sampled = math.hypot(noise["first_uvrms"], second) * noise["gain"] * 1e-6
    figures = {"first_sample_uv": noise["first_uvrms"], "island_uv": noise["island_uvrms"],
               "second_share": share, "second_sample_uv": second}
    return sampled, noise["hold_uvrms"] * 1e-6, figures


def extract(folder, noise_output, startup_output, mode="first"):
    parameters = {}
    stair = staircase(folder)
    sine = held_sine(folder, "sine", FIT_BIN, FIT_COUNT, nodes=True)
    fit_frequency = frequency(FIT_BIN, FIT_COUNT)

    parameters["tau"] = step_tau(folder)

    # follower gain, for hold-node droop at the outputs
    follower_gain = np.polyfit(stair["node_end"], stair["held"], 1)[0]
    if not 0.5 < follower_gain < 1.2:
        raise BenchError(f"follower gain {follower_gain:.3g} from the staircase is out of range")

    # droop from the neighbouring sine, hold nodes from 3 ns after the fall to the read
    window_start = sine["fall"] + DROOP_START
    rate = follower_gain * (sine["node_end"] - sine["node_start"]) / (sine["read"] - window_start)
    input_mean = fit.sine_mean(window_start, sine["read"], AMPLITUDE, fit_frequency)
    droop = fit.droop_fit(rate, sine["held"], input_mean)

    def sine_droop(value, instants, transfer):
        held = fit.poly_value(transfer, value)
        span = sine["read"] - instants
        mean = fit.sine_mean(instants, sine["read"], AMPLITUDE, fit_frequency)
        return (droop[0] + droop[1] * held + droop[2] * mean) * span

    # transfer in track, then pedestal with the droop of the dc hold taken out; refined once with the fitted a0
    transfer = fit.poly_fit(stair["vin"], stair["tracked"], DEGREE_TRANSFER)
    delay = 0.4e-9
    for _ in range(2):
        span = stair["read"] - (stair["fall"] + delay)
        dc_droop = (droop[0] + droop[1] * stair["held"] + droop[2] * stair["vin"]) * span
        pedestal = fit.poly_fit(stair["vin"], stair["held"] - dc_droop - stair["tracked"], DEGREE_TRANSFER)
        total = transfer + pedestal
        levels = AMPLITUDE * np.sin(2 * np.pi * fit_frequency * sine["fall"])
        aperture, gain_error, residual = fit.aperture_fit(sine["fall"], levels, sine["held"], total, AMPLITUDE, fit_frequency,
                                              parameters["tau"], lambda value, instants: sine_droop(value, instants, total),
                                              degree=DEGREE_APERTURE)
        delay = aperture[0]
    if np.min(fit.poly_value(aperture, np.linspace(-AMPLITUDE, AMPLITUDE, 81))) <= 0:
        raise BenchError("the fitted sampling instant comes before the fall of the clock")

    for k, value in enumerate(aperture):
        parameters[f"a{k}"] = value
    for k in range(6):
        parameters[f"g{k}"] = transfer[k] if k < len(transfer) else 0.0
    for k in range(6):
        parameters[f"p{k}"] = pedestal[k] if k < len(pedestal) else 0.0
    for k, value in enumerate(droop):
        parameters[f"d{k}"] = value
    parameters["vcm_out"] = float(np.mean(stair["common"]))

    parameters["sigma_sampled"], parameters["sigma_follower"], noise_figures = noise_terms(noise_output, mode)
    parameters["t_ref"] = printed(startup_output, ["start_ns"], "startup deck")["start_ns"] * 1e-9

    diagnostics = {"follower_gain": follower_gain, "dynamic_gain_error_ppm": gain_error * 1e6,
                   "aperture_residual_uv": float(np.sqrt(np.mean(residual ** 2))) * 1e6, **noise_figures}
    return parameters, diagnostics


ORDER = (["tau"] + [f"a{k}" for k in range(4)] + [f"g{k}" for k in range(6)] + [f"p{k}" for k in range(6)]
         + [f"d{k}" for k in range(3)] + ["vcm_out", "sigma_sampled", "sigma_follower", "t_ref", "seed", "noise"])


def write_parameters(path, parameters, corner, noise, seed, mode="first"):
    if mode == "first":
        lines = [f"# bh_model parameters at the {corner} corner, written by model.bench from the chain's block benches"]
    else:
        lines = [f"# bh_model parameters of the bottom-plate mode at the {corner} corner, written by model.bench "
                 "from the chain's block benches in that mode"]
    for name in ORDER:
        if name == "seed":
            lines.append(f"seed {seed}")
        elif name == "noise":
            lines.append(f"noise {int(noise)}")
        else:
            lines.append(f"{name} {parameters[name]:.12e}")
    path.write_text("\n".join(lines) + "\n")


def run_model(simulator, parameters, count, signal_bin, out, bottom=False):
    # in the bottom-plate mode the runner still wants a first set; the same file serves, because the
    # mode is registered before the model starts and the first set is never used
    options = ["--bottom-plate", str(parameters)] if bottom else []
    result = subprocess.run(["bash", str(ROOT / "hdl" / "run_model.sh"), *options, simulator, str(parameters),
                             str(count), str(signal_bin), str(out)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        detail = (result.stderr.strip().splitlines() or ["no message"])[-3:]
        raise BenchError(f"run_model.sh {simulator} {count} at bin {signal_bin} failed: {'; '.join(detail)}")
    return record(out, count)


# figures

UNITS = {"tau": ("tau_ps", 1e12), "a0": ("a0_ps", 1e12), "a1": ("a1_ps_per_v", 1e12), "a2": ("a2_ps_per_v2", 1e12),
         "a3": ("a3_ps_per_v3", 1e12), "d0": ("d0_mv_per_us", 1e-3), "d1": ("d1_mv_per_us_v", 1e-3),
         "d2": ("d2_mv_per_us_v", 1e-3), "sigma_sampled": ("sigma_sampled_uv", 1e6),
         "sigma_follower": ("sigma_follower_uv", 1e6), "t_ref": ("t_ref_ns", 1e9), "vcm_out": ("vcm_out_v", 1)}


def main():
    parser = argparse.ArgumentParser(prog="model.bench")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's noise")
    parser.add_argument("--mode", choices=("first", "bottom"), default="first",
                        help="sampling mode: first, or bottom for sampling on the hold capacitors' bottom plates")
    args = parser.parse_args()

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model.bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)

        bottom = args.mode == "bottom"
        bottom_plate = int(bottom)

        # block benches, one after the other
        for name in ("staircase", "sine", "step", "record"):
            simulate(name, folder, header, netlist, bottom_plate)
        noise_output = simulate("noise_bottom" if bottom else "noise", folder, header, netlist, bottom_plate)
        startup_output = simulate("startup", folder, header, netlist)

        parameters, diagnostics = extract(folder, noise_output, startup_output, args.mode)
        stem = "bh_params_bottom" if bottom else "bh_params"
        quiet = folder / f"{stem}_quiet.txt"
        noisy = folder / f"{stem}.txt"
        write_parameters(quiet, parameters, corner, noise=False, seed=args.seed, mode=args.mode)
        write_parameters(noisy, parameters, corner, noise=True, seed=args.seed, mode=args.mode)

        # transistor record at bin 61, read at the end of each hold
        transistor = held_sine(folder, "record", RECORD_BIN, RECORD_COUNT, nodes=False)["held"]
        np.savetxt(folder / "record_held.txt", np.column_stack([np.arange(RECORD_COUNT), transistor]),
                   fmt=["%d", "%.12e"])
        transistor_sfdr = sfdr(transistor, RECORD_BIN)[0]

        # model records: the comparison without noise in both simulators, the long record with noise
        model_icarus = run_model("icarus", quiet, RECORD_COUNT, RECORD_BIN, folder / "model_128_icarus.txt", bottom)
        model_verilator = run_model("verilator", quiet, RECORD_COUNT, RECORD_BIN, folder / "model_128_verilator.txt",
                                    bottom)
        long_record = run_model("icarus", noisy, LONG_COUNT, LONG_BIN, folder / "model_4096.txt", bottom)
        model_sfdr = sfdr(model_icarus, RECORD_BIN)[0]
        verilator_sfdr = sfdr(model_verilator, RECORD_BIN)[0]

        report("sfdr_delta_db", abs(model_sfdr - transistor_sfdr))
        report("sfdr4096_dbc", sfdr(long_record, LONG_BIN)[0])
        report("sndr4096_db", sndr(long_record, LONG_BIN))
        report("sfdr128_transistor_dbc", transistor_sfdr)
        report("sfdr128_model_dbc", model_sfdr)
        report("sfdr128_verilator_dbc", verilator_sfdr)
        report("simulators_delta_uv", float(np.max(np.abs(model_icarus - model_verilator))) * 1e6)
        for name in ORDER[:-2]:
            label, scale = UNITS.get(name, (name, 1))
            report(label, parameters[name] * scale)
        for name, value in diagnostics.items():
            report(name, value)
    except (BenchError, MeasureError, OSError, ValueError, KeyError, np.linalg.LinAlgError) as error:
        print(f"model.bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
