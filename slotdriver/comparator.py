"""Duty sensor comparator figures that the logic bench and the lane's model part share."""

# Noise at the comparator input, mV rms, estimated on the schematic at typical and slow (Duty sensor
# comparator, Noise): the preamplifier's and the StrongARM's, drawn afresh at every strobe, and the
# filter's, which its slow pole holds across strobes. The noisy runs take twice the larger of each,
# and the strobe's never less than 1 mV.
NOISE_ESTIMATE_MV = {"typ": 0.10, "slow": 0.11}
SLOW_NOISE_ESTIMATE_MV = {"typ": 0.175, "slow": 0.193}
NOISE_FLOOR_MV = 1.0

# Offsets of the calibration and tracking runs: the larger of the floor and 4 sigma
OFFSET_FLOOR_MV = 10.0
OFFSET_SIGMAS = 4

# Benches share no results, so this is a record: the comparator's offset sigma over seeds 1 to 20 at
# typical from its own offset bench (Duty sensor comparator, Offset), set again from each new record
OFFSET_SIGMA_MV = 1.12


def bench_noise_mv(estimates=None):
    estimates = NOISE_ESTIMATE_MV if estimates is None else estimates
    return max(NOISE_FLOOR_MV, 2.0 * max(estimates.values()))


def bench_slow_noise_mv(estimates=None):
    estimates = SLOW_NOISE_ESTIMATE_MV if estimates is None else estimates
    return 2.0 * max(estimates.values())


def offset_reach_mv():
    """The larger of the offset floor and 4 sigma of the comparator's measured offset."""
    return max(OFFSET_FLOOR_MV, OFFSET_SIGMAS * OFFSET_SIGMA_MV)
