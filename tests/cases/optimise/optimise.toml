# small counts for the optimiser tests

[study]
trials = 3
batch = 3
seed = 11
startup_trials = 2
refit_every = 1

[targets]
offset_estimate_mv = 8.5
read_snm_mv = 135
bl_diff_mv = 65
sense_delay_ps = 200
write_ps = 320

[offset]
estimate_ratio = 1.0
reason = "no confirmation"

[confirm]
candidates = 1
samples = 4
first_seed = 9001
max_sigma_mv = 8.4

[snm]
samples = 4
first_seed = 8001

[area]
budget_um2 = 120
reason = "the test's own figure, which the fake area function stays under"

[grid]
"sense_amp.input_w" = 0.04
t_sae_ps = 5

[simulation]
step_limit_ps = 4.97
