corner = "tt"
rscale = 1.0
cscale = 1.0

# Band ends at dV = -0.25 and +0.25 V: vco bench, sign-off run of commit b1e4fd9, tt (schematic)
band_low_ghz = [
    1.1863, 1.30706, 1.4321, 1.56487, 1.69622, 1.83657, 1.97671, 2.12235,
    2.25915, 2.4078, 2.55403, 2.70487, 2.848, 3.00004, 3.14829, 3.30118,
    3.43449, 3.58711, 3.73514, 3.88813, 4.02989, 4.18342, 4.33177, 4.48546,
    4.61909, 4.77234, 4.9198, 5.07331, 5.21261, 5.36571, 5.51263, 5.66595,
]
band_high_ghz = [
    1.67785, 1.87971, 2.07348, 2.26656, 2.44859, 2.63466, 2.8141, 2.99481,
    3.15906, 3.33506, 3.50505, 3.67777, 3.83868, 4.00856, 4.17352, 4.34208,
    4.48502, 4.65111, 4.8115, 4.9763, 5.12727, 5.2906, 5.44783, 5.61003,
    5.74843, 5.90927, 6.0636, 6.22357, 6.36728, 6.52628, 6.67815, 6.83649,
]
curvature = 0.0

# Window trip points: detector bench at tt on the work tree of 2026-12-22, busy gate on VDD (schematic)
trip_up_ps = 30.6
trip_down_ps = 28.9

# The window level changes 86 to 173 ps after the reference edge (model bench's detector runs, same work tree)
window_delay_ps = 102

# Forced and preset lines within 2 mV: filter testbench, slowest figure at tt
force_settle_ns = 132
preset_settle_ns = 33

# Pump gain against nominal: the extreme seed bandwidth of the offset run, 7.55 MHz against 9.9 MHz, tt
pump_factor = 0.76

# Static phase offset, at the specification's 15 ps limit or within the 8 ps budget
offset_ps = 8.0

# Ring band ends at -40 and 125 C against this set, the low end at dV = -0.2 V and the high end at
# +0.2 V, as [low at the start, low at the end, high at the start, high at the end] of each drift, each
# end at the pair of supplies from 0.665 to 0.735 V that moves it most the wrong way: ring drift testbench
# on the bias block at the lowest and highest band the corner uses and one beyond each (doc/ring-drift.md,
# schematic)
drift_bands = [5, 6, 16, 17]
drift_cold_to_hot = [[-0.0357, 0.1096, 0.0577, -0.0398], [-0.0351, 0.1031, 0.0565, -0.0436], [-0.0280, 0.0627, 0.0507, -0.0643], [-0.0273, 0.0602, 0.0502, -0.0658]]
drift_hot_to_cold = [[0.0963, -0.0312, -0.0253, 0.0550], [0.0890, -0.0299, -0.0284, 0.0553], [0.0451, -0.0162, -0.0440, 0.0425], [0.0425, -0.0152, -0.0449, 0.0415]]

# Band shape: shares of the span at dV = -0.25 to +0.25 V in 0.05 V steps, at the corner's own temperature
# and supply, at the lowest and highest band the corner uses (ring shape and ring drift testbenches on the
# bias block, doc/ring-drift.md, schematic); the set's band ends give the span
shape_bands = [6, 16]
shape = [
    [0.0000, 0.0103, 0.0396, 0.0945, 0.1724, 0.2714, 0.3910, 0.5297, 0.6837, 0.8462, 1.0000],
    [0.0000, 0.0039, 0.0180, 0.0531, 0.1107, 0.1914, 0.3020, 0.4524, 0.6423, 0.8435, 1.0000],
]

# Bias settling after pd falls, within the architecture's 0.1 us budget
bias_settle_ns = 60
