corner = "stack"
rscale = 1.0
cscale = 1.0

# Band ends of tt (vco bench, sign-off run of commit b1e4fd9), with the tuning bowed so the gain
# at dV = 0 is 10% above the end-to-end gain, the local-gain term of the bandwidth stack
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
curvature = 0.1

# Window trip points at the limits of the window rows, and the slowest window delay the model bench measures (ss)
trip_up_ps = 40.0
trip_down_ps = 20.0
window_delay_ps = 173

# Slowest force settling of the filter testbench (ss)
force_settle_ns = 194
preset_settle_ns = 33

# Pump gain at the top of the bandwidth stack, +28%
pump_factor = 1.28

# Static phase offset at the specification's 15 ps limit
offset_ps = 15.0

# Ring band ends at -40 and 125 C against this set, the low end at dV = -0.2 V and the high end at
# +0.2 V, as [low at the start, low at the end, high at the start, high at the end] of each drift, each
# end at the pair of supplies from 0.665 to 0.735 V that moves it most the wrong way: ring drift testbench
# on the bias block at the lowest and highest band tt uses and one beyond each (doc/ring-drift.md,
# schematic)
drift_bands = [5, 6, 16, 17]
drift_cold_to_hot = [[-0.0357, 0.1096, 0.0577, -0.0398], [-0.0351, 0.1031, 0.0565, -0.0436], [-0.0280, 0.0627, 0.0507, -0.0643], [-0.0273, 0.0602, 0.0502, -0.0658]]
drift_hot_to_cold = [[0.0963, -0.0312, -0.0253, 0.0550], [0.0890, -0.0299, -0.0284, 0.0553], [0.0451, -0.0162, -0.0440, 0.0425], [0.0425, -0.0152, -0.0449, 0.0415]]

# Band shape: shares of the span at dV = -0.25 to +0.25 V in 0.05 V steps, at tt's temperature
# and supply, at the lowest and highest band tt uses (ring shape and ring drift testbenches on the
# bias block, doc/ring-drift.md, schematic); the set's band ends give the span
shape_bands = [6, 16]
shape = [
    [0.0000, 0.0103, 0.0396, 0.0945, 0.1724, 0.2714, 0.3910, 0.5297, 0.6837, 0.8462, 1.0000],
    [0.0000, 0.0039, 0.0180, 0.0531, 0.1107, 0.1914, 0.3020, 0.4524, 0.6423, 0.8435, 1.0000],
]

bias_settle_ns = 60
