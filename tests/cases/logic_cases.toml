# With the noiseless model the captures stop after 20 decisions, so each equation keeps the last residue difference
# times the weight of decision 20 (1.86^-20, about 4e-6 of the reference). That moves a radix by up to about
# 0.005 %, and the fixed-point solve adds less than 0.0001 %.
radix_tolerance_pct = 0.01

# A code may differ from the ideal code by 1 LSB: 13 decisions leave up to 0.16 LSB undecoded, and a level
# that falls near a code edge can land on either side.
code_tolerance = 1

[[case]]
name = "repeats_1"
params = "logic_nominal.params"
repeats = 1
levels = "logic_levels_short.txt"

[[case]]
name = "repeats_2"
params = "logic_nominal.params"
repeats = 2
levels = "logic_levels_short.txt"

[[case]]
name = "repeats_3"
params = "logic_nominal.params"
repeats = 3
levels = "logic_levels_short.txt"

[[case]]
name = "repeats_4"
params = "logic_nominal.params"
repeats = 4
levels = "logic_levels_short.txt"

# the default repeat count, which gives the timing figures
[[case]]
name = "repeats_default"
params = "logic_nominal.params"
repeats = 0
levels = "logic_levels.txt"
figures = true

[[case]]
name = "radix_high"
params = "logic_high.params"
repeats = 0
levels = "logic_levels.txt"

[[case]]
name = "radix_low"
params = "logic_low.params"
repeats = 0
levels = "logic_levels.txt"

# Each request prints the phase that cycle 0 would have if the frame were launched at once. After the 28-cycle
# wait the capture request finds phase 2 (the case of D8), and a swallowed edge of the loop's clock turns either
# request to the other phase.
[[case]]
name = "wrong_phase_capture"
params = "logic_nominal.params"
repeats = 1
levels = "logic_levels_short.txt"
requests = [2, 1]

[[case]]
name = "right_phase_capture"
params = "logic_nominal.params"
repeats = 1
event = "slip_wake"
levels = "logic_levels_short.txt"
requests = [1, 1]

[[case]]
name = "wrong_phase_conversion"
params = "logic_nominal.params"
repeats = 1
event = "slip_solve"
levels = "logic_levels_short.txt"
requests = [2, 2]

[[case]]
name = "powerdown_in_frame"
params = "logic_nominal.params"
repeats = 1
event = "powerdown_frame"
levels = "logic_levels_short.txt"
solves = 2

[[case]]
name = "powerdown_in_solve"
params = "logic_nominal.params"
repeats = 1
event = "powerdown_solve"
levels = "logic_levels_short.txt"

# about 90 uV of noise a step; four repeats leave a radix spread of about 0.05 % (one sigma), so four sigma here
[[case]]
name = "noise"
params = "logic_nominal.params"
repeats = 4
seed = 7
radix_tolerance_pct = 0.2
