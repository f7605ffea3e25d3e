"""Range map of the channel"""

import math

# Nominal values at the typical corner, from operating points of the schematic
# (the reference array with its switches and SENSE at 0.9 V, the IDAC with IOUT at 0.9 V)
RM_OHM = 1.0011e6       # RM with its select switch
RL_OHM = 10.078e3       # RL with its select switch
RP_OHM = 10.243e6       # RP with its ground switch
RPT_OHM = 10.246e6      # RP with its VT switch, SENSE at 0.92 VT (benches/rpar_top.sp)
ILSB_A = 7.9999e-9      # IDAC unit, IREF / 128
VCM_V = 0.9

CODES = 256
LOW_LIMIT = 23
HIGH_START = 241
TOP_START = 252
OPEN_CODE = 255

FLAG_SHORT, FLAG_TOP, FLAG_HIGH = 7, 6, 5
FLAG_OPEN = FLAG_TOP
LOW_FLAGS = (0, 1, 2, 7)
COARSE_FLAGS = (3, 4)

# Code window of each flag
WINDOWS = {
    7: (0, 0),
    0: (1, 22),
    1: (23, 127),
    2: (128, 255),
    3: (24, 127),
    4: (128, 240),
    5: (0, 255),
    6: (0, 255),
}


def divider_code(rsense, rref):
    """Code of a divider step: largest c with c/256 <= Rs/(Rs+Rref)."""
    ratio = rsense / (rsense + rref)
    return min(CODES - 1, int(math.floor(CODES * ratio)))


def high_code(rsense, rp=RP_OHM, ilsb=ILSB_A, vcm=VCM_V):
    """Code of the high step: largest c with c*ILSB below VCM*(1/Rs + 1/RP)."""
    conductance = 1.0 / rsense + 1.0 / rp
    balance = vcm * conductance / ilsb
    return max(0, min(CODES - 1, int(math.ceil(balance)) - 1))


def low_flag(code):
    if code == 0:
        return FLAG_SHORT
    if code < LOW_LIMIT:
        return 0
    if code < 128:
        return 1
    return 2


def ideal(rsense, rm=RM_OHM, rl=RL_OHM, rp=RP_OHM, ilsb=ILSB_A, vcm=VCM_V, rpt=RPT_OHM):
    """Flag and code that the nominal range map gives for a sensor."""
    coarse = divider_code(rsense, rm)
    if coarse <= LOW_LIMIT:
        low = divider_code(rsense, rl)
        return low_flag(low), low
    if coarse >= TOP_START:
        return FLAG_TOP, divider_code(rsense, rpt)
    if coarse >= HIGH_START:
        return FLAG_HIGH, high_code(rsense, rp, ilsb, vcm)
    return (3 if coarse < 128 else 4), coarse


def estimate(flag, code, gain=1.0, rm=RM_OHM, rl=RL_OHM, rp=RP_OHM, ilsb=ILSB_A, vcm=VCM_V, rpt=RPT_OHM):
    """Sensor resistance that the datasheet assigns to a flag and code."""
    if flag not in WINDOWS or not 0 <= code < CODES:
        raise ValueError(f"no range for flag {flag} and code {code}")
    if flag == FLAG_TOP:
        if code == OPEN_CODE:
            return math.inf
        return gain * rpt * (code + 0.5) / (CODES - 0.5 - code)
    if flag == FLAG_HIGH:
        conductance = (code + 0.5) * ilsb / vcm - 1.0 / (gain * rp)
        if conductance <= 0:
            return math.inf
        return 1.0 / conductance
    rref = rl if flag in LOW_FLAGS else rm
    return gain * rref * (code + 0.5) / (CODES - 0.5 - code)


def in_window(flag, code):
    if flag not in WINDOWS:
        return False
    low, high = WINDOWS[flag]
    return low <= code <= high


def expected_flag(rsense):
    """Flag of the nominal range map, by decade."""
    return ideal(rsense)[0]


# Fine mode
# The string holds 256 15/16 segments in fine mode, and the vernier raises a tap by f/16 of a segment.
FINE_SEGMENTS = CODES + 15 / 16
FINE_STEPS = 16
FINE_TOP_START = HIGH_START

# Code window of each flag in fine mode, which has no high step
FINE_WINDOWS = {flag: window for flag, window in WINDOWS.items() if flag != FLAG_HIGH}
FINE_WINDOWS[4] = (128, FINE_TOP_START - 1)


def fine_divider_codes(rsense, rref):
    """Code and fine code of a divider step in fine mode.

    The pair is the largest c + f/16 with (c + f/16)/(256 15/16) <= Rs/(Rs+Rref).
    """
    if rsense < 0 or rref <= 0:
        raise ValueError(f"no divider for {rsense} ohm against {rref} ohm")
    ratio = 1.0 if math.isinf(rsense) else rsense / (rsense + rref)
    steps = int(math.floor(FINE_STEPS * FINE_SEGMENTS * ratio))
    code = min(CODES - 1, steps // FINE_STEPS)
    return code, min(FINE_STEPS - 1, steps - FINE_STEPS * code)


def fine_ideal(rsense, rm=RM_OHM, rl=RL_OHM, rpt=RPT_OHM):
    """Flag, code and fine code that the nominal range map gives for a sensor in fine mode."""
    coarse, fine = fine_divider_codes(rsense, rm)
    if coarse <= LOW_LIMIT:
        code, fine = fine_divider_codes(rsense, rl)
        return low_flag(code), code, fine
    if coarse >= FINE_TOP_START:
        code, fine = fine_divider_codes(rsense, rpt)
        return FLAG_TOP, code, fine
    return (3 if coarse < 128 else 4), coarse, fine


def fine_estimate(flag, code, fine, gain=1.0, rm=RM_OHM, rl=RL_OHM, rpt=RPT_OHM):
    """Sensor resistance that the fine-mode range map assigns to a flag, code and fine code.

    The estimate sits in the middle of the fine step. Top code 255 with fine code 15 marks an open sensor.
    """
    window = FINE_WINDOWS.get(flag)
    if window is None or not window[0] <= code <= window[1] or not 0 <= fine < FINE_STEPS:
        raise ValueError(f"no fine-mode range for flag {flag}, code {code} and fine code {fine}")
    if flag == FLAG_TOP:
        if code == OPEN_CODE and fine == FINE_STEPS - 1:
            return math.inf
        rref = rpt
    else:
        rref = rl if flag in LOW_FLAGS else rm
    position = code + (fine + 0.5) / FINE_STEPS
    return gain * rref * position / (FINE_SEGMENTS - position)
