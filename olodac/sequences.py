"""Code sequences of the logic testbenches."""

SLOT_NS = 200.0
RELEASE_NS = 1000.0
FIRST_SLOT_NS = 5115.6
REFRESH_SLOTS = 512


def carries():
    """Endpoints, then the 15 thermometer carries and two bridge carries."""
    steps = [(64 * k - 1, 64 * k) for k in range(1, 16)] + [(519, 520), (7, 8)]
    return [0, 1023] + [code for step in steps for code in step]


# Endpoints, mid-scale, four thermometer carries and both bridge carries
AGREE_CODES = [0, 1023, 511, 512, 63, 64, 255, 256, 767, 768, 959, 960, 7, 8, 519, 520]


# Each entry: codes, slots each code is held (a number, or a pattern that
# repeats over the codes), first slot that samples a code. The carry steps hold
# their first code 2 slots and their second 5, so the two reads of a step lie
# one ripple period (1 us) apart.
SEQUENCES = {
    "function": ([0, 1023, 512, 511, 256, 768, 63, 64, 960, 959, 128, 896, 341, 682, 1, 1022], 2, 0),
    "carry": (carries(), (2, 5), 0),
    "glitch": ([511, 512, 513, 512, 511], 2, 0),
    "power": ([0, 1023] * 12, 1, 0),
    "agree": (AGREE_CODES, 2, 0),
}

# Full-scale steps near the start, 1023 held through the refresh at slot 512,
# then 0 held through the refresh at slot 1024
SETTLE_CHANGES = [(0, 0), (3, 1023), (7, 0), (11, 1023), (549, 0)]


def holds(name):
    """Slots that each code of a sequence is held."""
    codes, hold, _ = SEQUENCES[name]
    pattern = hold if isinstance(hold, tuple) else (hold,)
    return [pattern[index % len(pattern)] for index in range(len(codes))]


def start_slot(name, index):
    """Slot that samples code number index; it reaches the arrays one slot later."""
    return SEQUENCES[name][2] + sum(holds(name)[:index])


def changes_for(name):
    """Return (sampling slot, code) pairs of one sequence."""
    if name == "settle":
        return list(SETTLE_CHANGES)
    codes = SEQUENCES[name][0]
    return [(start_slot(name, index), code) for index, code in enumerate(codes)]


def names():
    return sorted(list(SEQUENCES) + ["settle"])
