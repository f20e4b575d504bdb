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

# Window trip points at the limits of the window rows
trip_up_ps = 40.0
trip_down_ps = 20.0
window_delay_ps = 70

# Slowest force settling of the filter testbench (ss)
force_settle_ns = 194
preset_settle_ns = 33

# Pump gain at the top of the bandwidth stack, +28%
pump_factor = 1.28

# Static phase offset at the specification's 15 ps limit
offset_ps = 15.0

# Ring drift at fixed dV: ring drift testbench, tt band 12 (second review, case S1)
drift_hot = 0.0118
drift_supply = -0.0065

bias_settle_ns = 60
