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

# Window trip points: detector bench, sign-off run of commit 948ca62, tt (schematic)
trip_up_ps = 30.6
trip_down_ps = 28.9

# The window level changes 5 to 70 ps after the reference edge (detector bench)
window_delay_ps = 40

# Forced and preset lines within 2 mV: filter testbench, slowest figure at tt
force_settle_ns = 132
preset_settle_ns = 33

# Pump gain against nominal: the extreme seed bandwidth of the offset run, 7.55 MHz against 9.9 MHz, tt
pump_factor = 0.76

# Static phase offset, at the specification's 15 ps limit or within the 8 ps budget
offset_ps = 8.0

# Ring drift at fixed dV: ring drift testbench, tt band 12 (second review, case S1)
drift_hot = 0.0118
drift_supply = -0.0065

# Bias settling after pd falls, within the architecture's 0.1 us budget
bias_settle_ns = 60
