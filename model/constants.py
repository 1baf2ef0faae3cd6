F_REF = 125e6
T_REF = 1.0 / F_REF
RATIO = 32
F_TARGET = F_REF * RATIO

TAPS = 32
LOCK_TAP = 16            # the word turns from 16 to 17 ones here
FINE_CODES = 512
BANDS = 64
UNIT_CODES = 16          # fine codes in one thermometer unit
UNITS = 31
FINE_BITS = 4
BAND_BITS = 6
SEARCH_FINE = 208        # FINE during the band search, pufloc_logic's SEARCH_FINE

# LOOP NUMBERS
KP0 = 43                 # Kp = KP0*g/2^12 fine codes per half code
KI0 = 28                 # Ki = KI0*g/2^18 fine codes per half code
UNITY_GAIN = 64
ACQUIRE_KP = 4
ACQUIRE_KI = 16
HOP_BOOST_CYCLES = 256
G_NOMINAL = 2.0 * T_REF * 150e3 / F_TARGET / 7e-12   # half codes per fine code per cycle

# LOCK DETECTION
LOCK_LIMIT = 2
LOCK_CYCLES = 64
LOL_TDC_CYCLES = 16
LOL_FINE_CYCLES = 64


def kp(gain):
    return KP0 * gain / 2.0**12


def ki(gain):
    return KI0 * gain / 2.0**18
