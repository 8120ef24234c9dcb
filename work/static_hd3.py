import sys

import numpy as np

# third harmonic of a full-scale sine through each static stage, from a cubic fit over the staircase
rows = np.loadtxt(sys.argv[1])
inputs, nodes, outputs = rows[:, 0], rows[:, 1], rows[:, 2]
for name, x, y in (("node_from_input", inputs, nodes), ("output_from_node", nodes, outputs),
                   ("output_from_input", inputs, outputs)):
    centre = x - x.mean()
    amplitude = np.ptp(x) / 2
    cubic, square, linear, offset = np.polyfit(centre, y, 3)
    print("%s_hd3_dbc = %.2f" % (name, 20 * np.log10(abs(cubic) * amplitude ** 2 / (4 * abs(linear)))))
    print("%s_hd2_dbc = %.2f" % (name, 20 * np.log10(abs(square) * amplitude / (2 * abs(linear)))))
    print("%s_gain = %.5f" % (name, linear))
