from dataclasses import dataclass

# TIMING
# Cycle n rises at FIRST_RISE + n * PERIOD. A and D change exactly at their hold time after CLK
# falls in even cycles and at their set-up time before CLK rises in odd ones, so every deck runs
# at both limits. WE changes as CLK falls, its hold time being zero. The limits hold A until the
# word line is off (0.63 ns at ss in the decoder timing bench) and cover the 0.25 ns address
# set-up that the bench needs at tt and ff.
PERIOD_NS = 50.0
HIGH_NS = 25.0
FIRST_RISE_NS = 10.0
HOLD_NS = 1.0
SETUP_NS = 1.0
EDGE_NS = 0.1

# standby: CLK low this long after the last cycle, then the supply current is averaged
STANDBY_SETTLE_NS = 300.0
STANDBY_AVERAGE_NS = 500.0

WORDS = 16
BITS = 16
ALL_ONES = (1 << BITS) - 1


@dataclass(frozen=True)
class Cycle:
    write: bool
    address: int
    data: int  # word written, or word expected on Q after a read


def checkerboard_word(address, inverse=False):
    word = 0
    for bit in range(BITS):
        if (address + bit + inverse) % 2:
            word |= 1 << bit
    return word


def preamble(word_of):
    """Every word written, then one read, so each output latch holds a known level."""
    cycles = [Cycle(True, a, word_of(a)) for a in range(WORDS)]
    cycles.append(Cycle(False, WORDS - 1, word_of(WORDS - 1)))
    return cycles


def checkerboard():
    cycles = []
    for inverse in (False, True):
        cycles += [Cycle(True, a, checkerboard_word(a, inverse)) for a in range(WORDS)]
        cycles += [Cycle(False, a, checkerboard_word(a, inverse)) for a in range(WORDS)]
    return preamble(lambda a: checkerboard_word(a, True)), cycles


def march_c_minus():
    """March C-: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0), solid data."""
    up, down = list(range(WORDS)), list(range(WORDS - 1, -1, -1))
    cycles = [Cycle(True, a, 0) for a in up]
    for order, before, after in ((up, 0, ALL_ONES), (up, ALL_ONES, 0),
                                 (down, 0, ALL_ONES), (down, ALL_ONES, 0)):
        for a in order:
            cycles += [Cycle(False, a, before), Cycle(True, a, after)]
    cycles += [Cycle(False, a, 0) for a in up]
    return preamble(lambda a: ALL_ONES), cycles


def access():
    """The opening read leaves Q high, so reading word 0 then word 1 gives a falling then a rising Q on every bit."""
    cycles = [Cycle(False, 0, 0), Cycle(False, 1, ALL_ONES)]
    return preamble(lambda a: ALL_ONES if a % 2 else 0), cycles


def current():
    """Writes and reads alternating, data toggling at every access."""
    cycles = []
    word = checkerboard_word(0)
    for step in range(5):
        address = (5 * step) % WORDS
        word ^= ALL_ONES
        cycles += [Cycle(True, address, word), Cycle(False, address, word)]
    return preamble(lambda a: checkerboard_word(a)), cycles


def standby():
    return preamble(lambda a: checkerboard_word(a)), []


PATTERNS = {
    "checkerboard": checkerboard,
    "march": march_c_minus,
    "access": access,
    "current": current,
    "standby": standby,
}


def rise_ns(n):
    return FIRST_RISE_NS + n * PERIOD_NS


def fall_ns(n):
    return rise_ns(n) + HIGH_NS


def change_ns(n):
    """When A and D take cycle n's values."""
    if n == 0:
        return 0.0
    return fall_ns(n - 1) + HOLD_NS if n % 2 == 0 else rise_ns(n) - SETUP_NS
