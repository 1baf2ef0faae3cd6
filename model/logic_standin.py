import numpy as np
from numba import njit

# Stand-in for the DIV-domain twin until model/logic.py lands; same API.

FINE, BAND, LOCK, LOL, ACQUIRE = 0, 1, 2, 3, 4
INTEG, GAIN, STEP_UP, STEP_DOWN = 5, 6, 7, 8
LOCK_COUNT, TDC_END_COUNT, FINE_END_COUNT, BOOST_COUNT, PENDING = 9, 10, 11, 12, 13
SIZE = 14

FRACTION = 24
KP0 = 43
KI0 = 28
HOP_HIGH = 480
HOP_LOW = 31


@njit(cache=False)
def new_state(band, fine, gain, step_up, step_down):
    state = np.zeros(SIZE, dtype=np.int64)
    state[FINE] = fine
    state[BAND] = band
    state[INTEG] = fine << FRACTION
    state[GAIN] = gain
    state[STEP_UP] = step_up
    state[STEP_DOWN] = step_down
    return state


@njit(cache=False)
def div_cycle(state, ones):
    error = 2 * ones - 33
    gain = state[GAIN]
    boost = state[BOOST_COUNT] > 0
    state[ACQUIRE] = 1 if boost else 0
    kp_scale = 4 if boost else 1
    ki_scale = 16 if boost else 1
    kp_term = KP0 * gain * kp_scale * error << (FRACTION - 12)
    ki_term = KI0 * gain * ki_scale * error << (FRACTION - 18)

    # hop correction lands with the retimed band
    integ = state[INTEG] + state[PENDING] * (1 << FRACTION)
    state[PENDING] = 0
    fine = (integ + kp_term + (1 << (FRACTION - 1))) >> FRACTION
    fine = min(max(fine, 0), 511)
    integ = min(max(integ + ki_term, 0), (512 << FRACTION) - 1)
    state[INTEG] = integ
    state[FINE] = fine
    if boost:
        state[BOOST_COUNT] -= 1

    # LOCK AND LOSS OF LOCK
    if abs(error) <= 2:
        state[LOCK_COUNT] += 1
    else:
        state[LOCK_COUNT] = 0
    if state[LOCK_COUNT] >= 64:
        state[LOCK] = 1
    state[TDC_END_COUNT] = state[TDC_END_COUNT] + 1 if (ones == 0 or ones == 32) else 0
    state[FINE_END_COUNT] = state[FINE_END_COUNT] + 1 if (fine == 0 or fine == 511) else 0
    if state[LOCK] == 1 and (state[TDC_END_COUNT] >= 16 or state[FINE_END_COUNT] >= 64):
        state[LOL] = 1

    # BAND HOP
    if state[LOCK] == 1 and not boost:
        if fine >= HOP_HIGH and state[BAND] < 63:
            state[BAND] += 1
            state[PENDING] = -state[STEP_UP]
            state[BOOST_COUNT] = 256
        elif fine <= HOP_LOW and state[BAND] > 0:
            state[BAND] -= 1
            state[PENDING] = state[STEP_DOWN]
            state[BOOST_COUNT] = 256
