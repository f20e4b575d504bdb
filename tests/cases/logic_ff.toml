corner = "ff"
rscale = 0.8
cscale = 0.8

# Band ends at dV = -0.25 and +0.25 V: vco bench, sign-off run of commit b1e4fd9, ff (schematic)
band_low_ghz = [
    2.06336, 2.25481, 2.45026, 2.65595, 2.86005, 3.07754, 3.29074, 3.51453,
    3.72063, 3.94747, 4.16098, 4.39651, 4.60415, 4.83391, 5.05551, 5.28564,
    5.48413, 5.71327, 5.9337, 6.16252, 6.37319, 6.60129, 6.8203, 7.04805,
    7.24514, 7.4715, 7.6888, 7.91507, 8.12, 8.34538, 8.56086, 8.78612,
]
band_high_ghz = [
    2.51987, 2.78469, 3.04096, 3.29769, 3.54414, 3.80095, 4.04808, 4.2965,
    4.52574, 4.76238, 5.00033, 5.24094, 5.46724, 5.70464, 5.93537, 6.16997,
    6.37132, 6.60225, 6.82659, 7.05529, 7.26641, 7.49285, 7.71201, 7.93636,
    8.12989, 8.35199, 8.56659, 8.78717, 8.98741, 9.20633, 9.41737, 9.63505,
]
curvature = 0.0

# Window trip points: detector bench at ff on the work tree of 2026-12-22, busy gate on VDD (schematic)
trip_up_ps = 23.1
trip_down_ps = 23.1

# The window level changes 86 to 173 ps after the reference edge (model bench's detector runs, same work tree)
window_delay_ps = 86

# Forced and preset lines within 2 mV: filter testbench, slowest figure at ff
force_settle_ns = 84
preset_settle_ns = 33

# Pump gain against nominal: the extreme seed bandwidth of the offset run, 15.28 MHz against 9.9 MHz, ff
pump_factor = 1.54

# Static phase offset, at the specification's 15 ps limit or within the 8 ps budget
offset_ps = 15.0

# Ring band ends at -40 and 125 C against this set, the low end at dV = -0.2 V and the high end at
# +0.2 V, as [low at the start, low at the end, high at the start, high at the end] of each drift, each
# end at the pair of supplies from 0.665 to 0.735 V that moves it most the wrong way: ring drift testbench
# on the bias block at the lowest and highest band the corner uses and one beyond each (doc/ring-drift.md,
# schematic)
drift_bands = [0, 7, 8]
drift_cold_to_hot = [[-0.1655, 0.0000, 0.0319, -0.0119], [-0.1240, 0.0000, 0.0896, -0.0154], [-0.1186, 0.0000, 0.0912, -0.0159]]
drift_hot_to_cold = [[-0.0148, -0.1603, 0.0000, 0.0246], [-0.0131, -0.1181, 0.0000, 0.0892], [-0.0137, -0.1120, 0.0000, 0.0900]]

# Band shape: shares of the span at dV = -0.25 to +0.25 V in 0.05 V steps, at the corner's own temperature
# and supply, at the lowest and highest band the corner uses (ring shape and ring drift testbenches on the
# bias block, doc/ring-drift.md, schematic); the set's band ends give the span
shape_bands = [0, 7]
shape = [
    [0.0000, 0.0690, 0.1477, 0.2344, 0.3280, 0.4279, 0.5338, 0.6453, 0.7617, 0.8804, 1.0000],
    [0.0000, 0.0337, 0.0850, 0.1520, 0.2328, 0.3272, 0.4359, 0.5597, 0.6981, 0.8472, 1.0000],
]

# Bias settling after pd falls, within the architecture's 0.1 us budget
bias_settle_ns = 60
