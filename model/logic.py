import numpy as np
from numba import njit

# STATE INDICES
FINE, BAND, LOCK, LOL, ACQUIRE = 0, 1, 2, 3, 4
INTEG, GAIN, STEP_UP, STEP_DOWN = 5, 6, 7, 8
LOCK_COUNT, TDC_END_COUNT, FINE_END_COUNT, BOOST_COUNT = 9, 10, 11, 12
PENDING, PENDING_UP, ARMED = 13, 14, 15
TRACKING, ACQUIRING, HOP_ENABLE, LOL_CLEAR = 16, 17, 18, 19
SIZE = 20

# FILTER
FRACTION = 18                     # integrator fraction bits
KP0 = 43                          # Kp = KP0*g/2^12 fine codes per half code
KI0 = 28                          # Ki = KI0*g/2^18 fine codes per half code
INTEG_MAX = (512 << FRACTION) - 1
HALF = 1 << (FRACTION - 1)

# BAND HOP
HOP_LOW = 63                      # integrator code at or below: one band down
HOP_HIGH = 448                    # integrator code at or above: one band up
BOOST_CYCLES = 256

# LOCK DETECTION
LOCK_WINDOW = 2
LOCK_CYCLES = 64
TDC_END_CYCLES = 16
FINE_END_CYCLES = 64


@njit(cache=False)
def new_state(band, fine, gain, step_up, step_down):
    """Tracking state as the DIV datapath leaves a hold: integ = fine, counters clear."""
    state = np.zeros(SIZE, dtype=np.int64)
    state[FINE] = fine
    state[BAND] = band
    state[INTEG] = fine << FRACTION
    state[GAIN] = gain
    state[STEP_UP] = step_up
    state[STEP_DOWN] = step_down
    state[TRACKING] = 1
    state[HOP_ENABLE] = 1
    return state


@njit(cache=False)
def tdc_error(ones):
    """e = 2*ones - 33 half codes."""
    return 2 * ones - 33


@njit(cache=False)
def integ_code(state):
    """Integrator rounded to a fine code: min(floor(integ/2^18 + 1/2), 511)."""
    return min((state[INTEG] + HALF) >> FRACTION, 511)


@njit(cache=False)
def clear_lol(state):
    """A write of LOL to STATUS, which clears LOL on the next edge."""
    state[LOL_CLEAR] = 1


@njit(cache=False)
def div_cycle(state, ones):
    """One DIV edge. Every right-hand side is the value before the edge.

    acquire = ACQUIRING or boost running: Kp x4, Ki x16
    base    = integ + shift*2^18, shift = -step_up or +step_down one edge after a hop
    FINE    = clamp(floor((base + Kp*e*2^18 + 2^17) / 2^18), 0, 511)
    integ   = clamp(base + Ki*e*2^18, 0, 512*2^18 - 1)
    hop     when tracking, no boost and round(integ) >= 448 (up) or <= 63 (down)
    LOCK    after 64 cycles with |e| <= 2; loss after 16 cycles at ones 0 or 32,
            or 64 cycles with FINE at 0 or 511; LOL on a loss once locked
    """
    error = 2 * ones - 33
    gain = state[GAIN]
    fine_before = state[FINE]
    code = integ_code(state)
    boost = state[BOOST_COUNT] != 0
    acquire = boost or state[ACQUIRING] != 0

    # FILTER
    shift = 0
    if state[PENDING] != 0:
        shift = -state[STEP_UP] if state[PENDING_UP] != 0 else state[STEP_DOWN]
    base = state[INTEG] + (shift << FRACTION)
    kp_term = (KP0 * gain * error) << (8 if acquire else 6)
    ki_term = (KI0 * gain * error) << (4 if acquire else 0)
    fine_sum = base + kp_term + HALF
    integ_sum = base + ki_term
    if fine_sum < 0:
        state[FINE] = 0
    elif fine_sum > INTEG_MAX:
        state[FINE] = 511
    else:
        state[FINE] = fine_sum >> FRACTION
    state[INTEG] = min(max(integ_sum, 0), INTEG_MAX)

    # BAND HOP
    hop = 0
    hop_up = 0
    if state[TRACKING] != 0 and state[HOP_ENABLE] != 0 and not boost:
        if code >= HOP_HIGH and state[BAND] < 63:
            hop = 1
            hop_up = 1
        elif code <= HOP_LOW and state[BAND] > 0:
            hop = 1
    state[PENDING] = hop
    state[PENDING_UP] = hop_up
    if hop:
        state[BAND] += 1 if hop_up else -1
        state[BOOST_COUNT] = BOOST_CYCLES
    elif boost:
        state[BOOST_COUNT] -= 1
    state[ACQUIRE] = 1 if (state[BOOST_COUNT] != 0 or state[ACQUIRING] != 0) else 0

    # LOCK AND LOSS OF LOCK
    if state[TRACKING] == 0:
        if state[LOL_CLEAR] != 0:
            state[LOL] = 0
            state[LOL_CLEAR] = 0
        state[LOCK_COUNT] = 0
        state[TDC_END_COUNT] = 0
        state[FINE_END_COUNT] = 0
        state[LOCK] = 0
        state[ARMED] = 0
        return
    in_window = -LOCK_WINDOW <= error <= LOCK_WINDOW
    at_end = ones == 0 or ones == 32
    railed = fine_before == 0 or fine_before == 511
    state[LOCK_COUNT] = min(state[LOCK_COUNT] + 1, LOCK_CYCLES) if in_window else 0
    state[TDC_END_COUNT] = min(state[TDC_END_COUNT] + 1, TDC_END_CYCLES) if at_end else 0
    state[FINE_END_COUNT] = min(state[FINE_END_COUNT] + 1, FINE_END_CYCLES) if railed else 0
    loss = state[TDC_END_COUNT] == TDC_END_CYCLES or state[FINE_END_COUNT] == FINE_END_CYCLES
    if state[LOL_CLEAR] != 0:
        state[LOL] = 0
    elif loss and (state[ARMED] != 0 or state[LOCK] != 0):
        state[LOL] = 1
    state[LOL_CLEAR] = 0
    if state[LOCK] != 0:
        state[ARMED] = 1
    if loss:
        state[LOCK] = 0
    elif state[LOCK_COUNT] == LOCK_CYCLES:
        state[LOCK] = 1
