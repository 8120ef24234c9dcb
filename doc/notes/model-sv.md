# bh_model: the real-number model

bh_model has the macro's ports (clk, en, bottom_plate, in_p, in_n, out_p,
out_n, ready) and computes the differential output from the differential input
v = in_p - in_n with the parameters of one corner. It instantiates the
sequencer RTL (bh_seq) for the wake-up counts and keeps bias_on, run and the
sequencer's mode (bottom_mode) as its own signals. The time unit is 1 fs, so
$realtime is a whole number in both simulators and converts to seconds exactly.

## Parameters

The model holds one parameter set for each sampling mode and reads them at
time 0 from files of the same format, one `name value` pair per line with `#`
starting a comment line.

| plusarg | set | without it |
|---|---|---|
| +bh_params=PATH | first mode | built-in values for an ideal track-and-hold |
| +bh_params_bottom=PATH | bottom-plate mode | none: a wake-up in that mode stops the run |

A missing file, a missing or repeated name, an unknown name, a line that is not
two fields, a value that is not a number, a negative tau, t_ref or sigma, a
seed that is not whole and a noise flag other than 0 or 1 all stop the run with
$fatal, in either file.

The model uses the set of the mode that the sequencer registers at wake-up.
The sequencer loads bottom_plate into mode on its step from OFF to REF and
clears it when en falls, and the model changes set whenever mode changes. mode
rises 20 clocks before the model starts to track and falls with run, so a
wake-up runs wholly on one set, t_ref included. When mode rises and no
+bh_params_bottom was given, the model stops with "bottom_plate was high at
wake-up, and the bottom-plate mode has no parameter set (+bh_params_bottom=PATH)"
and does not fall back to the first set. A change of set restarts the noise from
the new set's seed. With bottom_plate low the first set stays in use from time
0, and the model draws the same numbers as before the second set existed.

| name | unit | meaning | built-in, first set |
|---|---|---|---|
| tau | s | track time constant | 0 |
| a0 .. a3 | s, s/V^k | sampling instant after the fall of clk | 0 |
| g0 .. g5 | V/V^k | transfer in track | g1 = 1, others 0 |
| p0 .. p5 | V/V^k | pedestal, held minus tracked output | 0 |
| d0 d1 d2 | V/s, 1/s | droop rate during the hold | 0 |
| vcm_out | V | output common mode | 0.2 |
| sigma_sampled | V | rms of the sampled noise at the output | 0 |
| sigma_follower | V | rms of the follower noise at the output | 0 |
| t_ref | s | reference start after bias_on | 0 |
| seed | | noise seed | 1 |
| noise | | 1 draws noise, 0 does not | 0 |

## Effects

x is the differential hold node, referred to the input, and y the
differential output.

| effect | equation |
|---|---|
| tracking | dx/dt = (v - x) / tau while tracking; for an input v(t) = v_k + s (t - t_k), x(t_k + dt) = v(t_k + dt) - s tau + (x(t_k) - v_k + s tau) exp(-dt / tau); with tau = 0, x = v |
| sampling instant | t_s = t_fall + a(v(t_fall)), a(v) = a0 + a1 v + a2 v^2 + a3 v^3; tracking stops at t_s |
| held value | y_h = g(x(t_s)) + p(x(t_s)), g(v) = sum g_k v^k, p(v) = sum p_k v^k |
| droop | y(t) = y_h + n + integral from t_s to t of (d0 + d1 y_h + d2 v) dt', integrated exactly over each linear piece of the input |
| noise | n = sigma_sampled z1 + sigma_follower z2, two standard normal draws per sample (splitmix64 and Box-Muller from seed), constant through the hold |
| output in track | y = g(x) |
| outputs | out_p = vcm_out + y / 2, out_n = vcm_out - y / 2 |
| wake-up | the outputs are 0 V until the first rise of clk at which run is high and at least t_ref has passed since bias_on rose; the fall of run returns them to 0 V and clears x |

A sampling instant before the fall of clk, or after the next rise, stops the
run with $fatal. The fall of en cancels a sample that is waiting for its
instant.

## Input and reading

The model sees the input only when the bench writes it. It takes the input as
linear between writes and continues the slope of the last step until the next
write, so a bench must write a moving input at a fixed, fine step. The record
bench and the sequencer's bench write every 100 ps, half a step away from the
clock edges. A write that coincides with a clock edge gives the same result in
either order of the processes. Continuing the slope over the 50 ps from the
last write to the fall of clk puts the sample about 20 uV off at bin 61 (an
estimate from the sine's curvature, omega^2 A (h dt / 2 + dt^2 / 2) with
h = 100 ps and dt = 50 ps). The error follows the input's curvature, which is
linear in the signal, so it moves no harmonic.

The model advances its state and writes its outputs only at input writes, at
the rise of clk and at the sampling instant. A bench that leaves its input
still therefore sees the held value of each sample but neither the droop nor
the settling in track at the outputs. The outputs change in the NBA region. A
bench that reads them at the rise of clk gets the value as of the last input
write, 50 ps before the end of the hold, which leaves out 0.4% of the droop.

## Record testbench

bh_model_tb holds en low for four clocks, raises it in mid-track, and drives
a 25 ns clock (high is track) and a coherent sine of 0.4 V differential
amplitude around 0.2 V at bin K of N samples. bottom_plate is low, or high from
time 0 with +bottom_plate. Once ready is high and the model has started
tracking, it skips two samples and writes N lines of `index diff_volts`, each
read at the end of a hold.

| plusarg | meaning |
|---|---|
| +bh_params=PATH | parameter file of the first mode, read by the model |
| +bh_params_bottom=PATH | parameter file of the bottom-plate mode, read by the model |
| +bottom_plate | bottom_plate high, so the model runs in the bottom-plate mode |
| +samples=N | record length |
| +bin=K | signal bin, below N/2 |
| +out=PATH | record file |

`hdl/run_model.sh SIM PARAMS N K OUT` (SIM is icarus or verilator) builds the
bench in its own folder under build/model_sv/, one for each OUT, runs it and
exits non-zero on a failed build or run, on any error printed by the
simulator, or on a record with other than N lines.
`hdl/run_model.sh --bottom-plate PARAMS_BOTTOM SIM PARAMS N K OUT` runs the
bottom-plate mode with PARAMS_BOTTOM as its set (+bh_params_bottom and
+bottom_plate). The model bench fits that set with `--mode bottom`
(`make model-bottom`, doc/notes/model-bench.md).

In both simulators, the 4096-sample records at bin 1951 with
tests/cases/seq_model_terms.txt and the 128-sample records at bin 61 with its
noiseless copy are the same byte for byte as before the second set was added,
and the 4096-sample record with `--bottom-plate` and the same file is the same
again. With that file as the
first set and its noiseless copy as the bottom-plate set, the 4096-sample record
equals the noiseless copy's own record in the first mode, in both simulators.
tests/test_run_model.py checks the option. The model's command bench
(`signoff sim signoff/bursthold.toml model --corner typical --out build/sim/model`,
4.3 min) gave sfdr_delta_db = 0.7985 dB for the row model_agreement, the
datasheet's figure at typical; the other corners were not run.

| record | Icarus 13 | Verilator 5.046 (with its build) |
|---|---|---|
| 128 samples, bin 61 | 0.4 s | 9.1 s |
| 4096 samples, bin 1951 | 9.1 s | 9.3 s |

The times are wall-clock times of `hdl/run_model.sh` with
tests/cases/seq_model_terms.txt, which sets every term of the model and turns
the noise on. The two simulators write the same samples, with noise on and
off. `make model-sim` runs the 4096-sample record in both and compares the
files byte for byte. With that file, the 4096-sample records with noise on and
off differ by 132.3 uV rms, against 130.4 uV from its two sigmas.

## Simulator differences met

Each of these gave wrong or differing samples, or a failed build, before the
fix that the model and its benches now carry.

| symptom | cause | fix |
|---|---|---|
| samples at bin 61 differed by 5 to 6 mV between the simulators (`hdl/run_model.sh verilator PARAMS 128 61 OUT` against `icarus`) | Verilator 5.046 takes $realtime in a product as $time, so the bench's sine, and the model's input slope with it, moved in 1 ns steps | $realtime is copied into a real before any arithmetic |
| 9 of 128 samples differed by up to 1.0e-13 V | Verilator reorders a product of several constants and real variables (`6.283185307179586 * f * t * 1e-15`), which rounds differently | each product holds one constant; the angular frequency is a variable |
| every parameter file was refused | on a two-field line, Verilator's $sscanf with `%s %s %s` returns -1 where Icarus returns 2 | the model splits each line into fields itself |
| `names no parameter: sigma_followe` in Icarus | Icarus reads "\r" in a string literal as "r", so the splitter took r as white space | carriage return is compared as 8'd13 |
| Verilator stopped with MULTIDRIVEN on out_p and out_n | several processes wrote the outputs with nonblocking assignments | one process writes the outputs, woken by an event |
