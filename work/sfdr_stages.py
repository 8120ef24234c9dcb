import argparse

import numpy as np

# each stage's third harmonic as a complex ratio to its own fundamental, so that the
# contributions of cascaded stages can be subtracted one from the next
parser = argparse.ArgumentParser()
parser.add_argument("file")
parser.add_argument("--held", type=float, required=True, help="first read of a held value (s)")
parser.add_argument("--tracked", type=float, required=True, help="first read in track, just before the sample (s)")
parser.add_argument("--period", type=float, default=25e-9)
parser.add_argument("--count", type=int, default=128)
parser.add_argument("--bin", type=int, default=61)
args = parser.parse_args()

rows = np.loadtxt(args.file)
time = rows[:, 0]
signals = {"source": rows[:, 1], "input": rows[:, 2], "node": rows[:, 3], "output": rows[:, 4]}


def harmonic(instant, values):
    samples = np.interp(instant + args.period * np.arange(args.count), time, values)
    spectrum = np.fft.fft(samples - samples.mean())
    fundamental = spectrum[args.bin]
    # bin 183 folds to 128 - 55 or 55; take the image that carries exp(3j phase)
    folded = 3 * args.bin % args.count
    spur = spectrum[folded]
    return spur / fundamental * (abs(fundamental) / fundamental) ** 2


reads = [("source_tracked", args.tracked, "source"), ("input_tracked", args.tracked, "input"),
         ("node_tracked", args.tracked, "node"), ("output_tracked", args.tracked, "output"),
         ("node_held", args.held, "node"), ("output_held", args.held, "output")]
ratios = {}
for name, instant, signal in reads:
    ratios[name] = harmonic(instant, signals[signal])
    print("%s_hd3_dbc = %.2f" % (name, 20 * np.log10(abs(ratios[name]))))
    print("%s_hd3_deg = %.1f" % (name, np.degrees(np.angle(ratios[name]))))

# third harmonic added by each step, as a vector difference
for name, later, earlier in (("input_pin", "input_tracked", "source_tracked"),
                             ("track", "node_tracked", "input_tracked"),
                             ("sampling", "node_held", "node_tracked"),
                             ("follower", "output_held", "node_held")):
    step = ratios[later] - ratios[earlier]
    print("%s_step_hd3_dbc = %.2f" % (name, 20 * np.log10(max(abs(step), 1e-12))))
