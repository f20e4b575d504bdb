corner = "ss"
rscale = 1.2
cscale = 1.2

# Band ends at dV = -0.25 and +0.25 V: vco bench, sign-off run of commit b1e4fd9, ss (schematic)
band_low_ghz = [
    0.814185, 0.900301, 0.987741, 1.0796, 1.17028, 1.26724, 1.36431, 1.46543,
    1.56042, 1.66407, 1.76622, 1.87178, 1.97192, 2.07855, 2.18262, 2.29012,
    2.38351, 2.49103, 2.5953, 2.70319, 2.80295, 2.91099, 3.01514, 3.12348,
    3.21699, 3.3252, 3.42898, 3.53738, 3.63518, 3.7436, 3.84706, 3.95573,
]
band_high_ghz = [
    1.262, 1.41672, 1.56114, 1.70016, 1.82818, 1.95651, 2.07983, 2.20317,
    2.31531, 2.43611, 2.55367, 2.67323, 2.78489, 2.90332, 3.01827, 3.13605,
    3.23497, 3.35162, 3.4641, 3.58019, 3.686, 3.80149, 3.91234, 4.02752,
    4.12489, 4.23957, 4.34942, 4.46391, 4.56596, 4.67998, 4.78871, 4.90252,
]
curvature = 0.0

# Window trip points: detector bench at ss on the work tree of 2026-12-22, busy gate on VDD (schematic)
trip_up_ps = 33.7
trip_down_ps = 31.3

# The window level changes 86 to 173 ps after the reference edge (model bench's detector runs, same work tree)
window_delay_ps = 173

# Forced and preset lines within 2 mV: filter testbench, slowest figure at ss
force_settle_ns = 194
preset_settle_ns = 33

# Pump gain against nominal: the extreme seed bandwidth of the offset run, 5.08 MHz against 9.9 MHz, ss
pump_factor = 0.51

# Static phase offset, at the specification's 15 ps limit or within the 8 ps budget
offset_ps = -15.0

# Ring band ends at -40 and 125 C against this set, the low end at dV = -0.2 V and the high end at
# +0.2 V, as [low at the start, low at the end, high at the start, high at the end] of each drift, each
# end at the pair of supplies from 0.665 to 0.735 V that moves it most the wrong way: ring drift testbench
# on the bias block at the lowest and highest band the corner uses and one beyond each (doc/ring-drift.md,
# schematic)
drift_bands = [11, 12, 27, 28]
drift_cold_to_hot = [[0.0000, 0.1043, 0.0046, -0.1076], [0.0000, 0.0997, 0.0053, -0.1076], [0.0000, 0.0573, 0.0114, -0.1093], [0.0000, 0.0554, 0.0115, -0.1090]]
drift_hot_to_cold = [[0.0884, 0.0089, -0.0891, 0.0000], [0.0829, 0.0096, -0.0887, 0.0000], [0.0363, 0.0148, -0.0855, 0.0000], [0.0342, 0.0150, -0.0852, 0.0000]]

# Band shape: shares of the span at dV = -0.25 to +0.25 V in 0.05 V steps, at the corner's own temperature
# and supply, at the lowest and highest band the corner uses (ring shape and ring drift testbenches on the
# bias block, doc/ring-drift.md, schematic); the set's band ends give the span
shape_bands = [12, 27]
shape = [
    [0.0000, 0.0021, 0.0084, 0.0361, 0.1031, 0.2109, 0.3653, 0.5648, 0.7812, 0.9457, 1.0000],
    [0.0000, 0.0009, 0.0042, 0.0227, 0.0762, 0.1665, 0.3059, 0.5296, 0.8044, 0.9647, 1.0000],
]

# Bias settling after pd falls, within the architecture's 0.1 us budget
bias_settle_ns = 60
