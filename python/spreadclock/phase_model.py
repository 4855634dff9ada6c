"""Event-driven phase-domain loop model"""

import math
from dataclasses import dataclass, field, fields

import numpy as np
from numba import njit

BANDS = 32
CODES = 256
CODE_CENTRE = 128
TRIM_CODES = 128
TRIM_CENTRE = 64
RATIO_MIN = 16
RATIO_MAX = 31
FRACTION_BITS = 24
INTEGER_PART = 25

# Packed parameters
P_F_REF = 0
P_PUMP_UP = 1
P_PUMP_DOWN = 2
P_PUMP_OFFSET = 3
P_LEAKAGE = 4
P_R1 = 5
P_C1 = 6
P_C2 = 7
P_TAU = 8
P_VTUNE_MIN = 9
P_VTUNE_MAX = 10
P_PRESET = 11
P_VTUNE_REFERENCE = 12
P_DIVIDER_DELAY = 13
P_HIGH_CYCLES = 14
P_SAMPLER_OFFSET = 15
P_TRIM_STEP = 16
P_RESET_DELAY = 17
P_WATCHDOG = 18
PARAMETER_COUNT = 19

# Analog and PFD state, times in seconds
S_TIME = 0
S_V1 = 1
S_V2 = 2
S_PHASE = 3
S_UP_AT = 4
S_DOWN_AT = 5
S_RESET_END = 6
S_DIVIDER_EDGE = 7
S_CODE_CHANGE = 8
S_UP_REFERENCE = 9
S_DOWN_DIVIDER = 10
S_ERROR = 11
S_PAIRED_DIVIDER = 12
STATE_COUNT = 13

# Integer state
I_NEXT_REFERENCE = 0
I_UP = 1
I_DOWN = 2
I_RESET = 3
I_CUT = 4
I_CLAMP = 5
I_CODE = 6
I_CODE_BEFORE = 7
I_SLIPS = 8
ISTATE_COUNT = 9

# Ends of a segment
REACHED = 0
CROSSED = 1
CLAMPED = 2

# A vtune this far past a rail counts as having reached it
RAIL_TOLERANCE = 1e-12


@dataclass
class ModelParameters:
    """Loop parameters in SI units.

    pump_mismatch is (I_up - I_dn) / Icp, pump_offset is added to the time
    error the pump sees, and a positive leakage discharges vtune. The VCO of
    band b runs band_frequency[b] + kvco[b] * (vtune - vtune_reference).
    The reference path is delayed by dtc_table[code] and the divider path by
    dtc_table[255 - code].
    """

    f_ref: float
    vdd: float
    icp: float
    pump_mismatch: float
    pump_offset: float
    leakage: float
    r1: float
    c1: float
    c2: float
    vtune_min: float
    vtune_max: float
    preset_voltage: float
    band_frequency: np.ndarray
    kvco: np.ndarray
    vtune_reference: float
    divider_delay: float
    high_cycles: int
    dtc_table: np.ndarray
    sampler_offset: float
    trim_step: float
    reset_delay: float
    watchdog: float = 1e-9

    def __post_init__(self):
        self.band_frequency = _table(self.band_frequency, BANDS, "band_frequency")
        self.kvco = _table(self.kvco, BANDS, "kvco")
        self.dtc_table = _table(self.dtc_table, CODES, "dtc_table")
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"{item.name} = {value!r} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"{item.name} = {value} is not finite")

        # Check signs and ranges
        for name in ("f_ref", "vdd", "icp", "r1", "c1", "c2", "trim_step", "reset_delay",
                     "watchdog"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} = {getattr(self, name)} must be positive")
        for name in ("divider_delay",):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} = {getattr(self, name)} must not be negative")
        if not -1 < self.pump_mismatch < 1:
            raise ValueError(f"pump_mismatch = {self.pump_mismatch} is outside -1 to 1")
        if not 0 <= self.vtune_min < self.vtune_max <= self.vdd:
            raise ValueError(f"pump range {self.vtune_min} to {self.vtune_max} V is not inside "
                             f"0 to vdd = {self.vdd} V")
        if not self.vtune_min <= self.preset_voltage <= self.vtune_max:
            raise ValueError(f"preset_voltage = {self.preset_voltage} V is outside the pump's range")
        if int(self.high_cycles) != self.high_cycles or not 1 <= self.high_cycles < RATIO_MIN:
            raise ValueError(f"high_cycles = {self.high_cycles} must be a whole number "
                             f"from 1 to {RATIO_MIN - 1}")
        self.high_cycles = int(self.high_cycles)
        if not np.all(self.band_frequency > 0):
            raise ValueError("band_frequency holds a frequency that is not positive")
        if not np.all(self.kvco > 0):
            raise ValueError("kvco holds a gain that is not positive")
        if not np.all(self.dtc_table >= 0):
            raise ValueError("dtc_table holds a negative delay")

    def tau(self):
        """Return the filter's relaxation time R1 C1 C2 / (C1 + C2)."""
        return self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)

    def packed(self):
        """Return the scalar parameters as the core's float array."""
        packed = np.empty(PARAMETER_COUNT)
        packed[P_F_REF] = self.f_ref
        packed[P_PUMP_UP] = self.icp * (1 + self.pump_mismatch / 2)
        packed[P_PUMP_DOWN] = self.icp * (1 - self.pump_mismatch / 2)
        packed[P_PUMP_OFFSET] = self.pump_offset
        packed[P_LEAKAGE] = self.leakage
        packed[P_R1] = self.r1
        packed[P_C1] = self.c1
        packed[P_C2] = self.c2
        packed[P_TAU] = self.tau()
        packed[P_VTUNE_MIN] = self.vtune_min
        packed[P_VTUNE_MAX] = self.vtune_max
        packed[P_PRESET] = self.preset_voltage
        packed[P_VTUNE_REFERENCE] = self.vtune_reference
        packed[P_DIVIDER_DELAY] = self.divider_delay
        packed[P_HIGH_CYCLES] = self.high_cycles
        packed[P_SAMPLER_OFFSET] = self.sampler_offset
        packed[P_TRIM_STEP] = self.trim_step
        packed[P_RESET_DELAY] = self.reset_delay
        packed[P_WATCHDOG] = self.watchdog
        return packed

    def vtune_for(self, band, frequency):
        """Return the tuning voltage at which band runs at frequency."""
        return self.vtune_reference + (frequency - self.band_frequency[band]) / self.kvco[band]


def _table(values, length, name):
    table = np.array(values, dtype=float)
    if table.shape != (length,):
        raise ValueError(f"{name} has shape {table.shape}, expected ({length},)")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{name} holds NaN or infinite values")
    table.setflags(write=False)
    return table


def typical_parameters():
    """Return the loop's parameters at tt, typed in from the project's own runs."""
    f_ref = 125e6
    vdd = 1.2

    # Bands from the settled vco bench at tt (signoff sim, schematic): band 31
    # runs 2.9945 GHz at 0.3 V, band 0 3.4003 GHz at 0.9 V, and band 16
    # 3.18777 GHz at 0.6 V with both buffers and converters settled. The
    # repository keeps no per-band table, so the bands are a geometric series
    # through band 16 whose span meets both ends, a step of 0.359 %.
    kvco_tt = 84.9e6
    vtune_reference = 0.6
    lowest = 2.9945e9 + (vtune_reference - 0.3) * kvco_tt
    highest = 3.4003e9 - (0.9 - vtune_reference) * kvco_tt
    step = (highest / lowest) ** (1 / (BANDS - 1))
    band_frequency = 3.18777e9 * step ** (16 - np.arange(BANDS))

    # Kvco of band 16 from the loop bench's characterisation at tt (signoff
    # sim, schematic). Local slopes spread 73.3 to 97.7 MHz/V over the bands
    # in the settled vco bench, but no per-band table is kept, so every band
    # takes band 16's gain.
    kvco = np.full(BANDS, kvco_tt)

    # Pair step 5.970 ps at mid-code (dtc bench, tt, schematic, with the
    # code latches) is the differential step, reference minus divider path,
    # so each path steps half of it on a linear table.
    pair_step = 5.970e-12
    dtc_table = np.arange(CODES) * pair_step / 2

    return ModelParameters(
        f_ref=f_ref,
        vdd=vdd,
        # Icp, R1, C1 and C2 are the architecture's loop values, which the
        # model bench's filter and pump fits at tt reproduce
        icp=305e-6,
        # Pump bench at tt, 0.046 %
        pump_mismatch=0.00046,
        # Held pump's zero-charge error +6.87 ps (pfdcp bench, tt, worst of
        # 0.3 V, mid-rail and vdd - 0.3 V, sim); the loop settles where
        # e + pump_offset is zero
        pump_offset=-6.87e-12,
        # Pump bench, tt at 125 °C
        leakage=6.4e-9,
        r1=10e3,
        c1=38e-12,
        c2=3.2e-12,
        # The pump's output range from the architecture's cp block
        vtune_min=0.3,
        vtune_max=vdd - 0.3,
        preset_voltage=vdd / 2,
        band_frequency=band_frequency,
        kvco=kvco,
        vtune_reference=vtune_reference,
        # The divider bench's 120 ps at tt before the retimer; the repository
        # keeps no figure of the retimed delay, which the loop absorbs as a
        # constant offset
        divider_delay=120e-12,
        # Eight VCO periods high (2.47 ns in the loop bench's divider deck)
        high_cycles=8,
        dtc_table=dtc_table,
        # Sampler flips at ref minus div of -0.25 ps (bbpd bench, tt, sim),
        # that is 0.25 ps with the divider late
        sampler_offset=0.25e-12,
        # Mean trim step 0.558 ps (bbpd bench, tt, sim)
        trim_step=0.558e-12,
        # The architecture's PFD reset delay, for lack of a measured one
        reset_delay=200e-12,
        watchdog=1e-9,
    )


# Filter between events

@njit(cache=True)
def _free_terms(v1, v2, current, c1, c2, tau):
    """Return a, b, c of vtune(s) = a + b s + c exp(-s / tau) for a constant current."""
    total = c1 + c2
    settled = current * tau / c2
    a = (c1 * v1 + c2 * v2 + c1 * settled) / total
    b = current / total
    c = c1 * (v2 - v1 - settled) / total
    return a, b, c


@njit(cache=True)
def filter_step(v1, v2, current, c1, c2, r1, dt):
    """Return (v1, v2) after dt with a constant current into vtune.

    The total charge C1 v1 + C2 v2 grows by current * dt, and the voltage
    across R1 relaxes to current * tau / C2 with tau = R1 C1 C2 / (C1 + C2).
    """
    tau = r1 * c1 * c2 / (c1 + c2)
    total = c1 + c2
    charge = c1 * v1 + c2 * v2 + current * dt
    settled = current * tau / c2
    difference = settled + (v2 - v1 - settled) * math.exp(-dt / tau)
    return (charge - c2 * difference) / total, (charge + c1 * difference) / total


@njit(cache=True)
def _free_phase(a, b, c, tau, offset_frequency, kvco, s):
    """Return the VCO cycles run in s from the free filter's closed form."""
    return offset_frequency * s + kvco * (a * s + 0.5 * b * s * s - c * tau * math.expm1(-s / tau))


@njit(cache=True)
def _free_vtune(a, b, c, tau, s):
    return a + b * s + c * math.exp(-s / tau)


@njit(cache=True)
def _rail_time(a, b, c, tau, span, rail, above):
    """Return the first time in 0..span at which vtune passes rail, or -1.

    vtune is a line plus one exponential, so it has at most one extremum,
    where b = (c / tau) exp(-s / tau); the crossing is bracketed before it.
    """
    sign = 1.0 if above else -1.0
    limit = rail + sign * RAIL_TOLERANCE
    end = span
    ratio = b * tau / c if c != 0.0 else -1.0
    if 0.0 < ratio < 1.0:
        extremum = -tau * math.log(ratio)
        if extremum < span and sign * (_free_vtune(a, b, c, tau, extremum) - limit) > 0:
            end = extremum
    if sign * (_free_vtune(a, b, c, tau, end) - limit) <= 0:
        return -1.0

    # Bisect on the monotonic stretch
    low = 0.0
    high = end
    for _ in range(200):
        middle = 0.5 * (low + high)
        if sign * (_free_vtune(a, b, c, tau, middle) - limit) > 0:
            high = middle
        else:
            low = middle
        if high - low < 1e-18:
            break
    return high


@njit(cache=True)
def _free_crossing(a, b, c, tau, offset_frequency, kvco, need, span):
    """Return the time in 0..span at which the free VCO has run need cycles (Newton)."""
    start_frequency = offset_frequency + kvco * (a + c)
    s = need / start_frequency
    if s > span:
        s = span
    low = 0.0
    high = span
    for _ in range(50):
        excess = _free_phase(a, b, c, tau, offset_frequency, kvco, s) - need
        if excess > 0:
            high = s
        else:
            low = s
        frequency = offset_frequency + kvco * _free_vtune(a, b, c, tau, s)
        step = excess / frequency
        s_next = s - step
        if not low <= s_next <= high:
            s_next = 0.5 * (low + high)
        if abs(s_next - s) < 1e-21:
            return s_next
        s = s_next
    return s


# Pump and PFD

@njit(cache=True)
def _pump_current(pars, istate, hold, preset):
    current = -pars[P_LEAKAGE]
    if hold or preset or istate[I_CUT] == 1:
        return current
    if istate[I_UP] == 1:
        current += pars[P_PUMP_UP]
    if istate[I_DOWN] == 1:
        current -= pars[P_PUMP_DOWN]
    return current


@njit(cache=True)
def _advance(state, istate, pars, current, preset, offset_frequency, kvco, span, need):
    """Move the analog state on by span at most, stopping where the VCO has run need cycles
    or where vtune reaches a rail.

    Returns the kind of stop. need <= 0 asks for no crossing.
    """
    c1 = pars[P_C1]
    c2 = pars[P_C2]
    r1 = pars[P_R1]
    tau = pars[P_TAU]
    v1 = state[S_V1]
    v2 = state[S_V2]

    # Tuning held by the preset or at a rail
    clamp = istate[I_CLAMP]
    if preset or clamp != 0:
        frequency = offset_frequency + kvco * v2
        kind = REACHED
        if need > 0 and frequency * span >= need:
            span = need / frequency
            kind = CROSSED
        if not preset:
            rail = state[S_V2]
            state[S_V1] = rail + (v1 - rail) * math.exp(-span / (r1 * c1))
        state[S_TIME] += span
        state[S_PHASE] += frequency * span
        return kind

    # Free filter: stop first at a rail
    a, b, c = _free_terms(v1, v2, current, c1, c2, tau)
    kind = REACHED
    rail_at = -1.0
    if current > 0 or c < 0:
        rail_at = _rail_time(a, b, c, tau, span, pars[P_VTUNE_MAX], True)
        if rail_at >= 0:
            clamp = 1
    if rail_at < 0 and (current < 0 or c > 0):
        rail_at = _rail_time(a, b, c, tau, span, pars[P_VTUNE_MIN], False)
        if rail_at >= 0:
            clamp = -1
    if rail_at >= 0:
        span = rail_at
        kind = CLAMPED

    # Then at the VCO count
    if need > 0 and _free_phase(a, b, c, tau, offset_frequency, kvco, span) >= need:
        span = _free_crossing(a, b, c, tau, offset_frequency, kvco, need, span)
        kind = CROSSED

    state[S_PHASE] += _free_phase(a, b, c, tau, offset_frequency, kvco, span)
    state[S_V1], state[S_V2] = filter_step(v1, v2, current, c1, c2, r1, span)
    state[S_TIME] += span
    if kind == CLAMPED:
        state[S_V2] = pars[P_VTUNE_MAX] if clamp == 1 else pars[P_VTUNE_MIN]
        istate[I_CLAMP] = clamp
    return kind


@njit(cache=True)
def _release_rail(state, istate, pars, current):
    """Let vtune leave a rail once the pump no longer carries the current R1 draws there."""
    clamp = istate[I_CLAMP]
    if clamp == 0:
        return
    held = (state[S_V2] - state[S_V1]) / pars[P_R1]
    if (clamp == 1 and current < held) or (clamp == -1 and current > held):
        istate[I_CLAMP] = 0


@njit(cache=True)
def _reference_delayed(state, istate, reference, dtc, index):
    """Return the DTC-delayed time of reference edge index, with the code that edge met."""
    code = istate[I_CODE]
    if reference[index] < state[S_CODE_CHANGE]:
        code = istate[I_CODE_BEFORE]
    return reference[index] + dtc[code]


@njit(cache=True)
def _sampler_sign(state, istate, pars, reference, reference_delayed, dtc, divider_time, trim):
    """Return 1 when the delayed reference, trimmed, is high at the divider edge."""
    trim_delay = (trim - TRIM_CENTRE) * pars[P_TRIM_STEP] + pars[P_SAMPLER_OFFSET]
    latest = -np.inf
    following = istate[I_NEXT_REFERENCE]
    for index in range(following - 2, following + 2):
        if index < 0 or index >= reference.size:
            continue
        if index < following:
            arrival = reference_delayed[index] + trim_delay
        else:
            arrival = _reference_delayed(state, istate, reference, dtc, index) + trim_delay
        if latest < arrival < divider_time:
            latest = arrival
    if divider_time - latest < 0.5 / pars[P_F_REF]:
        return 1
    return 0


@njit(cache=True)
def _pair(state, istate, pars, divider_time, reference_time):
    """Start the PFD's reset pulse on an edge pair and record its error."""
    istate[I_RESET] = 1
    istate[I_CUT] = 0
    state[S_RESET_END] = state[S_TIME] + pars[P_RESET_DELAY]
    state[S_ERROR] = divider_time - reference_time
    state[S_PAIRED_DIVIDER] = divider_time


@njit(cache=True)
def run_cycle(state, istate, pars, band_frequency, kvco_table, dtc, reference, reference_delayed,
              ratio, code, band, trim, hold, preset, guard, first, result):
    """Integrate from one falling edge of the divider output to the next.

    On entry the state stands at a falling edge (or, with first set, at the
    VCO count that starts a divider period). result receives the next
    rising edge, the next falling edge, the sampler's sign and the error of
    the rising edge's pair (NaN if it has none by the falling edge).
    """
    kvco = kvco_table[band]
    offset_frequency = band_frequency[band] - kvco * pars[P_VTUNE_REFERENCE]
    delay = pars[P_DIVIDER_DELAY]
    watchdog = pars[P_WATCHDOG]

    # Apply the logic's outputs
    istate[I_CODE_BEFORE] = istate[I_CODE]
    istate[I_CODE] = code
    state[S_CODE_CHANGE] = state[S_TIME]
    if preset:
        state[S_V1] = pars[P_PRESET]
        state[S_V2] = pars[P_PRESET]
        istate[I_CLAMP] = 0
    if not guard:
        istate[I_CUT] = 0

    rise = np.nan
    fall = np.inf
    sign = 0
    stage = 0
    target = float(ratio)
    if first:
        rise = state[S_TIME] + delay
        state[S_DIVIDER_EDGE] = rise + dtc[CODES - 1 - code]
        stage = 1
        target = pars[P_HIGH_CYCLES]

    while True:
        now = state[S_TIME]
        current = _pump_current(pars, istate, hold, preset)
        _release_rail(state, istate, pars, current)

        # Next reference edge at the PFD, shifted by the pump's offset
        reference_at = np.inf
        delayed = np.inf
        index = istate[I_NEXT_REFERENCE]
        if index < reference.size:
            delayed = _reference_delayed(state, istate, reference, dtc, index)
            reference_at = max(delayed - pars[P_PUMP_OFFSET], now)
        divider_at = state[S_DIVIDER_EDGE]
        reset_at = state[S_RESET_END] if istate[I_RESET] == 1 else np.inf

        # Watchdog on a lone pump pulse
        watchdog_at = np.inf
        if guard and istate[I_RESET] == 0 and istate[I_CUT] == 0:
            if istate[I_UP] == 1 and istate[I_DOWN] == 0:
                watchdog_at = state[S_UP_AT] + watchdog
            elif istate[I_DOWN] == 1 and istate[I_UP] == 0:
                watchdog_at = state[S_DOWN_AT] + watchdog

        event = min(reference_at, divider_at, reset_at, watchdog_at, fall)

        # Move on to the event, the next VCO count or a rail
        need = target - state[S_PHASE] if stage < 2 else 0.0
        if stage < 2 and need <= 0:
            kind = CROSSED
        else:
            kind = _advance(state, istate, pars, current, preset, offset_frequency, kvco,
                            max(event - now, 0.0), need)
        if kind == CROSSED:
            if stage == 0:
                state[S_PHASE] -= ratio
                rise = state[S_TIME] + delay
                state[S_DIVIDER_EDGE] = rise + dtc[CODES - 1 - code]
                stage = 1
                target = pars[P_HIGH_CYCLES]
            else:
                fall = state[S_TIME] + delay
                stage = 2
            continue
        if kind == CLAMPED:
            continue

        # Take one event at a time, the end last
        state[S_TIME] = event
        if event == reset_at:
            istate[I_UP] = 0
            istate[I_DOWN] = 0
            istate[I_RESET] = 0
        elif event == watchdog_at:
            istate[I_CUT] = 1
        elif event == reference_at:
            reference_delayed[index] = delayed
            istate[I_NEXT_REFERENCE] = index + 1
            if istate[I_RESET] == 0 and istate[I_UP] == 0:
                istate[I_UP] = 1
                state[S_UP_AT] = event
                state[S_UP_REFERENCE] = delayed
                if istate[I_DOWN] == 1:
                    _pair(state, istate, pars, state[S_DOWN_DIVIDER], delayed)
        elif event == divider_at:
            state[S_DIVIDER_EDGE] = np.inf
            sign = _sampler_sign(state, istate, pars, reference, reference_delayed, dtc,
                                 divider_at, trim)
            if istate[I_RESET] == 0 and istate[I_DOWN] == 0:
                istate[I_DOWN] = 1
                state[S_DOWN_AT] = event
                state[S_DOWN_DIVIDER] = divider_at
                if istate[I_UP] == 1:
                    _pair(state, istate, pars, divider_at, state[S_UP_REFERENCE])
            else:
                istate[I_SLIPS] += 1
        else:
            break

    result[0] = rise
    result[1] = fall
    result[2] = sign
    result[3] = np.nan
    if state[S_PAIRED_DIVIDER] == rise + dtc[CODES - 1 - code]:
        result[3] = state[S_ERROR]


@njit(cache=True)
def start_state(state, istate, pars, dtc, reference, time, vtune, code):
    """Place the VCO at a count boundary at time with the filter settled at vtune."""
    state[:] = 0.0
    istate[:] = 0
    state[S_TIME] = time
    state[S_V1] = vtune
    state[S_V2] = vtune
    state[S_RESET_END] = np.inf
    state[S_DIVIDER_EDGE] = np.inf
    state[S_ERROR] = np.nan
    state[S_PAIRED_DIVIDER] = np.nan
    state[S_CODE_CHANGE] = time
    istate[I_CODE] = code
    istate[I_CODE_BEFORE] = code

    # Skip reference edges more than half a period before the start
    earliest = time - 0.5 / pars[P_F_REF] - dtc[code] + pars[P_PUMP_OFFSET]
    index = 0
    while index < reference.size and reference[index] < earliest:
        index += 1
    istate[I_NEXT_REFERENCE] = index


# Standalone fractional loop

@njit(cache=True)
def lock_time(pars, dtc, reference_edge, code):
    """Return the VCO count time at which the divider edge meets reference_edge at the PFD."""
    return (reference_edge + dtc[code] - pars[P_PUMP_OFFSET] - pars[P_DIVIDER_DELAY]
            - dtc[CODES - 1 - code])


@njit(cache=True)
def fractional_loop(pars, band_frequency, kvco, dtc, band, fraction, gain, cycles):
    """Run the loop on a fixed 24-bit fraction through MASH1-1 with a fixed DTC gain.

    The code is 128 + gain * E[n] with first-order error feedback, clipped to
    0 to 255. The loop starts in lock at the word's frequency. Returns the
    PFD error of every divider edge (NaN where none was paired) and the
    sampler's sign.
    """
    f_ref = pars[P_F_REF]
    reference = np.arange(cycles + 4) / f_ref
    reference_delayed = np.zeros(reference.size)
    state = np.zeros(STATE_COUNT)
    istate = np.zeros(ISTATE_COUNT, dtype=np.int64)
    result = np.zeros(4)
    errors = np.empty(cycles)
    signs = np.empty(cycles, dtype=np.int64)

    # Start in lock at the word
    word = INTEGER_PART + fraction / (1 << FRACTION_BITS)
    vtune = pars[P_VTUNE_REFERENCE] + (word * f_ref - band_frequency[band]) / kvco[band]
    time = lock_time(pars, dtc, reference[1], CODE_CENTRE)
    start_state(state, istate, pars, dtc, reference, time, vtune, CODE_CENTRE)
    run_cycle(state, istate, pars, band_frequency, kvco, dtc, reference, reference_delayed,
              INTEGER_PART, CODE_CENTRE, band, TRIM_CENTRE, False, False, False, True, result)

    # Modulate and close the loop
    modulus = 1 << FRACTION_BITS
    mask = modulus - 1
    first = 0
    second = 0
    carry_before = 0
    feedback = 0.0
    for n in range(cycles):
        first += fraction
        carry1 = first >> FRACTION_BITS
        first &= mask
        residue_before = second
        second += first
        carry2 = second >> FRACTION_BITS
        second &= mask
        ratio = INTEGER_PART + carry1 + carry2 - carry_before
        carry_before = carry2
        error = (residue_before - second) / modulus

        value = CODE_CENTRE + gain * error + feedback
        code = math.floor(value)
        feedback = value - code
        code = min(max(code, 0), CODES - 1)

        run_cycle(state, istate, pars, band_frequency, kvco, dtc, reference, reference_delayed,
                  ratio, code, band, TRIM_CENTRE, False, False, False, False, result)
        errors[n] = result[3]
        signs[n] = int(result[2])
    return errors, signs


# Wrapper for the logic bench

class PhaseLoop:
    """The loop driven one divider period at a time by the logic's outputs."""

    def __init__(self, parameters, reference_edges):
        if not isinstance(parameters, ModelParameters):
            raise TypeError("parameters must be a ModelParameters")
        edges = np.array(reference_edges, dtype=float)
        if edges.ndim != 1:
            raise ValueError("reference edges must be a 1-D array")
        if not np.all(np.isfinite(edges)):
            raise ValueError("reference edges hold NaN or infinite values")
        if np.any(np.diff(edges) <= 0):
            raise ValueError("reference edges must rise strictly")
        self.parameters = parameters
        self.reference_edges = edges
        self._packed = parameters.packed()
        self._reference_delayed = np.full(edges.size, np.nan)
        self._state = np.zeros(STATE_COUNT)
        self._istate = np.zeros(ISTATE_COUNT, dtype=np.int64)
        self._result = np.zeros(4)
        self._band = None
        self.last_error = math.nan

    def start(self, time, band, vtune, code=CODE_CENTRE, trim=TRIM_CENTRE, cp_hold=False,
              cp_preset=False, pfd_guard=False):
        """Place the VCO running at time with its count at a divider rising edge.

        The filter is settled at vtune. The divider output rises divider_delay
        later. The first high phase is integrated with the given controls,
        and (t_rise, t_fall, sign) of that first period is returned.
        """
        time = float(time)
        vtune = float(vtune)
        if not math.isfinite(time):
            raise ValueError(f"start time {time} is not finite")
        p = self.parameters
        if not p.vtune_min <= vtune <= p.vtune_max:
            raise ValueError(f"vtune {vtune} V is outside the pump's range "
                             f"{p.vtune_min} to {p.vtune_max} V")
        self._check_controls(RATIO_MIN, code, band, trim)
        start_state(self._state, self._istate, self._packed, p.dtc_table, self.reference_edges,
                    time, vtune, int(code))
        return self._run(RATIO_MIN, code, band, trim, cp_hold, cp_preset, pfd_guard, True)

    def divider_cycle(self, ratio, code, band, trim, cp_hold, cp_preset, pfd_guard):
        """Integrate to the next falling edge of clk_div; return (t_rise, t_fall, sign)."""
        if self._band is None:
            raise RuntimeError("divider_cycle called before start")
        self._check_controls(ratio, code, band, trim)
        return self._run(ratio, code, band, trim, cp_hold, cp_preset, pfd_guard, False)

    def _check_controls(self, ratio, code, band, trim):
        for name, value, low, high in (("ratio", ratio, RATIO_MIN, RATIO_MAX),
                                       ("code", code, 0, CODES - 1),
                                       ("band", band, 0, BANDS - 1),
                                       ("trim", trim, 0, TRIM_CODES - 1)):
            if int(value) != value or not low <= value <= high:
                raise ValueError(f"{name} = {value} is not a whole number from {low} to {high}")

    def _run(self, ratio, code, band, trim, cp_hold, cp_preset, pfd_guard, first):
        p = self.parameters
        self._band = int(band)
        run_cycle(self._state, self._istate, self._packed, p.band_frequency, p.kvco, p.dtc_table,
                  self.reference_edges, self._reference_delayed, int(ratio), int(code),
                  int(band), int(trim), bool(cp_hold), bool(cp_preset), bool(pfd_guard),
                  first, self._result)
        rise, fall, sign, error = self._result
        self.last_error = float(error)
        return float(rise), float(fall), int(sign)

    @property
    def time(self):
        """Time of the model's state, the last falling edge of clk_div (s)."""
        return float(self._state[S_TIME])

    @property
    def vtune(self):
        return float(self._state[S_V2])

    @property
    def c1_voltage(self):
        return float(self._state[S_V1])

    @property
    def frequency(self):
        """Instantaneous VCO frequency (Hz)."""
        p = self.parameters
        band = self._band
        return float(p.band_frequency[band] + p.kvco[band] * (self.vtune - p.vtune_reference))

    @property
    def slips(self):
        """Divider edges that reached the PFD while its down flip-flop was set or resetting."""
        return int(self._istate[I_SLIPS])
