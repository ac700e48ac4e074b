# Parameters of the synthetic records built by tests/waves.py. Levels are Vm in volts.

# Vm converges from 0 with a = 0.3, so 0.7^29 of the step is left at the end
[loop]
vcm = 1.65
vddd = 1.2
cycles = 30
coefficient = 0.3
pos = 0.2497
neg = -0.2505
dip_fraction = 0.16
dip_tau = 2e-6
bump = 0.04

# the run starts 20 mV above balance and converges with a = 0.25
[offset]
vcm = 1.65
vddd = 1.08
cycles = 10
start = 0.020
coefficient = 0.25
level = -0.0032

# x steps from -0.05 to 0.20 in the HOLD before a SAMPLE and Vm follows with
# a = 0.3 per update. Cycle k carries k - 1 updates, and 0.7^13 = 0.0097 is the
# first power under 1%, so the count is 14. A band of 1% of |final| would give
# 15 and one of 2% would give 12.
[settling]
vcm = 1.65
vddd = 1.2
cycles_before = 4
cycles_after = 28
step_delay = 5e-6
initial = -0.05
final = 0.20
coefficient = 0.3
expected_cycles = 14

# TEST rises as the fourth cycle enters SAMPLE, and seven frames follow
[selftest]
vcm = 1.65
vddd = 1.2
vdd = 3.3
cycles_before = 4
frames = 7
baseline = 0.0011
coefficient = 0.25
v1_level = 1.9
pm_force = 0.0199
v1_peak = 2.1
v1_peak_before = 2.6

# restore-like charge dump onto VOUT in the HOLD after FORCE
[selftest.jump]
height = 0.67
tau = 1e-6

# the sensor stiffness at which x falls by 8% between the start and end of SAMPLE
[selftest.sample_drift]
stiffness = 161.0
vdd = 3.3

# figures of the plan for the nominal frame, mV at 3.0, 3.3 and 3.6 V
[selftest.plan]
vdd = [3.0, 3.3, 3.6]
shift_mv = [14.2, 17.3, 20.7]

# Vm starts at VSS and the sensor sits at x = 0.2502; 0.75^36 of the travel, 60 uV,
# is left at the last read
[startup]
vcm = 1.65
vddd = 1.2
cycles = 40
ramp_us = 10
vres_final = 0.0535
vres_tau = 100e-6
start_cycle = 3
start_level = -1.65
final = 0.25
position = 0.2502
coefficient = 0.25

# bias starting 1 us into the record, dipping to 0.4 V and restarting 3 us after the dip
[bias_start]
vdd = 3.3
stop = 400e-6
step = 0.1e-6
reference = 0.0535
tau = 2e-6
start_delay = 1e-6
restart_delay = 3e-6

[bias_start.dip]
start = 200e-6
end = 212e-6
edge = 1e-6
level = 0.4
