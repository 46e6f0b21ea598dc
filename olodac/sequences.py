"""Code sequences of the logic testbenches."""

SLOT_NS = 200.0
RELEASE_NS = 500.0
FIRST_SLOT_NS = 8115.6
REFRESH_SLOTS = 512


def carries():
    """Endpoints, then the 15 thermometer carries and two bridge carries."""
    steps = [(64 * k - 1, 64 * k) for k in range(1, 16)] + [(519, 520), (7, 8)]
    return [0, 1023] + [code for step in steps for code in step]


# Each entry: codes, slots each code is held, first slot that samples a code
SEQUENCES = {
    "function": ([0, 1023, 512, 511, 256, 768, 63, 64, 960, 959, 128, 896, 341, 682, 1, 1022], 2, 0),
    "carry": (carries(), 5, 0),
    "glitch": ([511, 512, 513, 512, 511], 2, 0),
    "power": ([0, 1023] * 12, 1, 0),
}

# Full-scale steps near the start, 1023 held through the refresh at slot 512,
# then 0 held through the refresh at slot 1024
SETTLE_CHANGES = [(0, 0), (3, 1023), (7, 0), (11, 1023), (549, 0)]


def changes_for(name):
    """Return (sampling slot, code) pairs of one sequence."""
    if name == "settle":
        return list(SETTLE_CHANGES)
    codes, hold, first = SEQUENCES[name]
    return [(first + index * hold, code) for index, code in enumerate(codes)]


def names():
    return sorted(list(SEQUENCES) + ["settle"])
