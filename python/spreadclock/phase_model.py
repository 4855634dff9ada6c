"""Event-driven phase-domain loop model"""

import math
from dataclasses import dataclass, fields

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
P_INVERSE_TAU = 19
P_SHARE_C1 = 20
P_SHARE_C2 = 21
P_SETTLE = 22
P_INVERSE_TOTAL = 23
PARAMETER_COUNT = 24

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
    error the pump sees, and leakage is the held pump's current, which flows
    while the pump is held or cut and discharges vtune when positive. The VCO of
    band b runs band_frequency[b] + kvco[b] * (vtune - vtune_reference), and
    band_frequency rises with b as the VCO's frequency rises with its band code.
    The reference path is delayed by dtc_table[code] and the divider path by
    dtc_divider_table[code]. Without a divider table the divider path takes
    dtc_table[255 - code], which holds only the odd part of the pair's
    differential delay.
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
    dtc_divider_table: np.ndarray = None

    def __post_init__(self):
        self.band_frequency = _table(self.band_frequency, BANDS, "band_frequency")
        self.kvco = _table(self.kvco, BANDS, "kvco")
        self.dtc_table = _table(self.dtc_table, CODES, "dtc_table")
        if self.dtc_divider_table is not None:
            self.dtc_divider_table = _table(self.dtc_divider_table, CODES, "dtc_divider_table")
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray) or item.name == "dtc_divider_table":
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
        if self.divider_delay < 0:
            raise ValueError(f"divider_delay = {self.divider_delay} must not be negative")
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
        if not np.all(np.diff(self.band_frequency) > 0):
            raise ValueError("band_frequency does not rise with the band code")
        if not np.all(self.kvco > 0):
            raise ValueError("kvco holds a gain that is not positive")
        if not np.all(self.dtc_table >= 0):
            raise ValueError("dtc_table holds a negative delay")
        if not np.all(self.divider_table() >= 0):
            raise ValueError("dtc_divider_table holds a negative delay")

        # The divider edge must reach the PFD before clk_div falls
        fastest = np.max(self.band_frequency + self.kvco * (self.vtune_max - self.vtune_reference))
        longest = self.divider_delay + self.divider_table().max()
        if longest >= self.high_cycles / fastest:
            raise ValueError(f"the divider path's delay of up to {longest * 1e12:.0f} ps "
                             f"outlasts clk_div's high time of {self.high_cycles / fastest * 1e12:.0f} ps")
        if self.watchdog <= self.reset_delay:
            raise ValueError(f"watchdog = {self.watchdog} s must outlast the PFD reset of "
                             f"{self.reset_delay} s")

    def divider_table(self):
        """Return the divider path's delay at each code register value."""
        if self.dtc_divider_table is None:
            return np.ascontiguousarray(self.dtc_table[::-1])
        return self.dtc_divider_table

    def pump_up_current(self):
        return self.icp * (1 + self.pump_mismatch / 2)

    def pump_down_current(self):
        return self.icp * (1 - self.pump_mismatch / 2)

    def tau(self):
        """Return the filter's relaxation time R1 C1 C2 / (C1 + C2)."""
        return self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)

    def packed(self):
        """Return the scalar parameters as the core's float array."""
        packed = np.empty(PARAMETER_COUNT)
        packed[P_F_REF] = self.f_ref
        packed[P_PUMP_UP] = self.pump_up_current()
        packed[P_PUMP_DOWN] = self.pump_down_current()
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

        # Keep divisions out of the core
        total = self.c1 + self.c2
        packed[P_INVERSE_TAU] = 1 / self.tau()
        packed[P_SHARE_C1] = self.c1 / total
        packed[P_SHARE_C2] = self.c2 / total
        packed[P_SETTLE] = self.r1 * self.c1 / total
        packed[P_INVERSE_TOTAL] = 1 / total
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

    # Bands from the settled vco bench at tt (signoff sim, schematic): band 0
    # runs 2.9945 GHz at 0.3 V and band 31 3.4003 GHz at 0.9 V, the frequency
    # rising with the band code. Band 16 runs 3.18777 GHz at 0.6 V in a
    # settled run of the VCO with both buffers and converters at tt
    # (schematic), the figure of the oscillator window tests. The repository
    # keeps no per-band table, so the bands are a geometric series through
    # band 16 whose span meets both ends, a step of 0.359 % (the budget
    # allows 0.45 %).
    kvco_tt = 84.9e6
    vtune_reference = 0.6
    lowest = 2.9945e9 + (vtune_reference - 0.3) * kvco_tt
    highest = 3.4003e9 - (0.9 - vtune_reference) * kvco_tt
    step = (highest / lowest) ** (1 / (BANDS - 1))
    band_frequency = 3.18777e9 * step ** (np.arange(BANDS) - 16)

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
        # Icp, R1, C1 and C2 are the architecture's loop values; the pump
        # bench puts Icp R1 at tt 0.19 % below them
        icp=305e-6,
        # Pump bench at tt, 0.046 %
        pump_mismatch=0.00046,
        # Held pump's zero-charge error +6.87 ps (pfdcp bench, tt, sim, the
        # worst of 0.3 V, mid-rail and vdd - 0.3 V, at 0.9 V); the loop
        # settles where e + pump_offset is zero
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
def _filter_constants(pars):
    """Return the filter's constants as one tuple, so that the core passes no arrays."""
    return (pars[P_TAU], pars[P_INVERSE_TAU], pars[P_SHARE_C1], pars[P_SHARE_C2],
            pars[P_SETTLE], pars[P_INVERSE_TOTAL], pars[P_VTUNE_MIN], pars[P_VTUNE_MAX],
            pars[P_R1] * pars[P_C1])


@njit(cache=True)
def _free_terms(v1, v2, current, constants):
    """Return a, b, c of vtune(s) = a + b s + c exp(-s / tau) for a constant current.

    The voltage across R1 settles at current * tau / C2 = current * R1 C1 / (C1 + C2).
    """
    share = constants[2]
    settled = current * constants[4]
    a = share * (v1 + settled) + constants[3] * v2
    b = current * constants[5]
    c = share * (v2 - v1 - settled)
    return a, b, c


@njit(cache=True)
def _free_phase(a, b, c, tau, offset_frequency, kvco, s, decay_minus_one):
    """Return the VCO cycles run in s from the free filter's closed form.

    decay_minus_one is expm1(-s / tau), taken once by the caller.
    """
    return offset_frequency * s + kvco * (a * s + 0.5 * b * s * s - c * tau * decay_minus_one)


@njit(cache=True)
def _free_vtune(a, b, c, tau, s):
    return a + b * s + c * math.exp(-s / tau)


@njit(cache=True)
def _free_frequency(a, b, c, offset_frequency, kvco, s, decay_minus_one):
    return offset_frequency + kvco * (a + b * s + c * (1.0 + decay_minus_one))


@njit(cache=True)
def _rail_time(a, b, c, tau, inverse_tau, span, rail, above):
    """Return the first time in 0..span at which vtune passes rail, or -1.

    vtune is a line plus one exponential, so it has at most one extremum,
    where b = (c / tau) exp(-s / tau); the crossing is bracketed before it.
    """
    sign = 1.0 if above else -1.0
    limit = rail + sign * RAIL_TOLERANCE

    # Bound by the steepest slope first, which clears most spans
    start = a + c
    if above:
        slope = b - min(c, 0.0) * inverse_tau
        bound = start + max(slope, 0.0) * span
    else:
        slope = b - max(c, 0.0) * inverse_tau
        bound = start + min(slope, 0.0) * span
    if sign * (bound - limit) <= 0:
        return -1.0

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
def _free_crossing(a, b, c, tau, inverse_tau, offset_frequency, kvco, need, span):
    """Return the time in 0..span at which the free VCO has run need cycles (Newton).

    The first guess is of second order in time, so one step usually
    suffices; the iteration stops once the next step's predicted error,
    half the frequency's slope over the frequency times the step squared,
    is below 1e-22 s.
    """
    inverse_frequency = 1.0 / (offset_frequency + kvco * (a + c))
    s = need * inverse_frequency
    s -= 0.5 * kvco * (b - c * inverse_tau) * s * s * inverse_frequency
    if not 0 < s <= span:
        s = span
    low = 0.0
    high = span
    for _ in range(50):
        decay_minus_one = math.expm1(-s * inverse_tau)
        excess = _free_phase(a, b, c, tau, offset_frequency, kvco, s, decay_minus_one) - need
        if excess > 0:
            high = s
        else:
            low = s
        inverse_frequency = 1.0 / _free_frequency(a, b, c, offset_frequency, kvco, s,
                                                  decay_minus_one)
        step = excess * inverse_frequency
        s_next = s - step
        if not low <= s_next <= high:
            s = 0.5 * (low + high)
            continue
        slope = kvco * (b - c * inverse_tau * (1.0 + decay_minus_one))
        if abs(slope * inverse_frequency) * step * step < 2e-22:
            return s_next
        s = s_next
    return s


@njit(cache=True)
def _advance(v1, v2, current, preset, clamp, offset_frequency, kvco, span, need, constants):
    """Move the filter and the VCO on by span, unless something comes first.

    If the VCO runs need cycles within span (need <= 0 asks for none), the
    state stays and the time to that count is returned for the caller to
    schedule. If vtune reaches a rail first, the move stops there. Returns
    the kind of stop, v1, v2, the cycles run, the time taken and the rail
    clamp (-1, 0 or 1).
    """
    tau, inverse_tau, share_c1, share_c2, settle, inverse_total, low, high, r1c1 = constants

    # Tuning held by the preset or at a rail
    if preset or clamp != 0:
        frequency = offset_frequency + kvco * v2
        run = frequency * span
        if need > 0 and run >= need:
            return CROSSED, v1, v2, 0.0, need / frequency, clamp
        if not preset:
            v1 = v2 + (v1 - v2) * math.exp(-span / r1c1)
        return REACHED, v1, v2, run, span, clamp

    # Free filter: stop first at a rail
    a, b, c = _free_terms(v1, v2, current, constants)
    kind = REACHED
    rail_at = -1.0
    if b > 0 or c < 0:
        rail_at = _rail_time(a, b, c, tau, inverse_tau, span, high, True)
        if rail_at >= 0:
            clamp = 1
    if rail_at < 0 and (b < 0 or c > 0):
        rail_at = _rail_time(a, b, c, tau, inverse_tau, span, low, False)
        if rail_at >= 0:
            clamp = -1
    if rail_at >= 0:
        span = rail_at
        kind = CLAMPED

    # Then at the VCO count, found from bounds of vtune where they tell
    if need > 0:
        lowest = v2 + min(b - max(c, 0.0) * inverse_tau, 0.0) * span
        if (offset_frequency + kvco * lowest) * span >= need:
            crossing = _free_crossing(a, b, c, tau, inverse_tau, offset_frequency, kvco, need,
                                      span)
            return CROSSED, v1, v2, 0.0, crossing, 0 if kind == CLAMPED else clamp
    decay_minus_one = math.expm1(-span * inverse_tau)
    run = _free_phase(a, b, c, tau, offset_frequency, kvco, span, decay_minus_one)
    if need > 0 and run >= need:
        crossing = _free_crossing(a, b, c, tau, inverse_tau, offset_frequency, kvco, need, span)
        return CROSSED, v1, v2, 0.0, crossing, 0 if kind == CLAMPED else clamp

    # Move the charge and the voltage across R1
    settled = current * settle
    mean = share_c1 * v1 + share_c2 * v2 + current * span * inverse_total
    difference = settled + (v2 - v1 - settled) * (1.0 + decay_minus_one)
    v1 = mean - share_c2 * difference
    v2 = mean + share_c1 * difference
    if kind == CLAMPED:
        v2 = high if clamp == 1 else low
    return kind, v1, v2, run, span, clamp


# Controls of one divider period, rows of the control array
C_RATIO = 0
C_CODE = 1
C_BAND = 2
C_TRIM = 3
C_HOLD = 4
C_PRESET = 5
C_GUARD = 6
CONTROL_COUNT = 7


@njit(cache=True)
def run_cycles(state, istate, pars, band_frequency, kvco_table, dtc, dtc_divider, reference,
               reference_delayed, controls, first, results):
    """Integrate the loop over divider periods, one column of controls each.

    Each period runs from a falling edge of the divider output to the next,
    with the logic's outputs of that falling edge (ratio, code, band, trim,
    hold, preset, guard). With first set, the state stands at the VCO count
    that starts the first period instead. results[k] receives the next
    rising edge, the next falling edge, the sampler's sign for that rising
    edge and the PFD error of its pair (NaN if none by the falling edge).

    Helpers take scalars only, and the state lives in locals, because
    passing arrays to a function costs two atomic reference counts each.
    """
    constants = _filter_constants(pars)
    pump_up = pars[P_PUMP_UP]
    pump_down = pars[P_PUMP_DOWN]
    pump_offset = pars[P_PUMP_OFFSET]
    leakage = pars[P_LEAKAGE]
    r1 = pars[P_R1]
    preset_voltage = pars[P_PRESET]
    vtune_reference = pars[P_VTUNE_REFERENCE]
    delay = pars[P_DIVIDER_DELAY]
    high_cycles = pars[P_HIGH_CYCLES]
    sampler_offset = pars[P_SAMPLER_OFFSET]
    trim_step = pars[P_TRIM_STEP]
    reset_delay = pars[P_RESET_DELAY]
    watchdog = pars[P_WATCHDOG]
    reference_high = 0.5 / pars[P_F_REF]
    count = reference.size

    # Load the state
    time = state[S_TIME]
    v1 = state[S_V1]
    v2 = state[S_V2]
    phase = state[S_PHASE]
    up_at = state[S_UP_AT]
    down_at = state[S_DOWN_AT]
    reset_end = state[S_RESET_END]
    divider_edge = state[S_DIVIDER_EDGE]
    code_change = state[S_CODE_CHANGE]
    up_reference = state[S_UP_REFERENCE]
    down_divider = state[S_DOWN_DIVIDER]
    error = state[S_ERROR]
    paired_divider = state[S_PAIRED_DIVIDER]
    next_reference = istate[I_NEXT_REFERENCE]
    up = istate[I_UP]
    down = istate[I_DOWN]
    resetting = istate[I_RESET]
    cut = istate[I_CUT]
    clamp = istate[I_CLAMP]
    code_now = istate[I_CODE]
    code_before = istate[I_CODE_BEFORE]
    slips = istate[I_SLIPS]

    for cycle in range(controls.shape[1]):
        ratio = controls[C_RATIO, cycle]
        code = controls[C_CODE, cycle]
        band = controls[C_BAND, cycle]
        trim = controls[C_TRIM, cycle]
        hold = controls[C_HOLD, cycle] != 0
        preset = controls[C_PRESET, cycle] != 0
        guard = controls[C_GUARD, cycle] != 0
        kvco = kvco_table[band]
        offset_frequency = band_frequency[band] - kvco * vtune_reference
        trim_delay = (trim - TRIM_CENTRE) * trim_step + sampler_offset

        # Apply the logic's outputs
        code_before = code_now
        code_now = code
        code_change = time
        if preset:
            v1 = preset_voltage
            v2 = preset_voltage
            clamp = 0
        if not guard:
            cut = 0

        # Counts from the last rising edge of the VCO count
        rise = np.nan
        fall = np.inf
        sign = 0
        stage = 0
        target = float(ratio)
        if first and cycle == 0:
            rise = time + delay
            divider_edge = rise + dtc_divider[code]
            stage = 1
            phase += ratio
            target = ratio + high_cycles

        while True:
            # The held pump's current flows only while it is held or cut
            if hold or preset or cut == 1:
                current = -leakage
            else:
                current = up * pump_up - down * pump_down

            # Let vtune leave a rail once the pump no longer carries R1's current there
            if clamp != 0:
                held = (v2 - v1) / r1
                if (clamp == 1 and current < held) or (clamp == -1 and current > held):
                    clamp = 0

            # Next reference edge at the PFD, with the code it met and the pump's offset
            reference_at = np.inf
            delayed = np.inf
            if next_reference < count:
                raw = reference[next_reference]
                delayed = raw + dtc[code_now if raw >= code_change else code_before]
                reference_at = max(delayed - pump_offset, time)
            reset_at = reset_end if resetting == 1 else np.inf

            # Watchdog on a lone pump pulse
            watchdog_at = np.inf
            if guard and resetting == 0 and cut == 0:
                if up == 1 and down == 0:
                    watchdog_at = up_at + watchdog
                elif down == 1 and up == 0:
                    watchdog_at = down_at + watchdog

            event = min(reference_at, divider_edge, reset_at, watchdog_at, fall)

            # With no edge pending, look no further than the slowest VCO's next count
            if event == np.inf:
                slowest = offset_frequency + kvco * constants[6]
                event = time + 1.01 * (target - phase) / slowest + 1e-12

            # Move on to the event or a rail, or schedule the next VCO count
            need = target - phase if stage < 2 else 0.0
            if stage < 2 and need <= 0:
                kind = CROSSED
                span = 0.0
            else:
                kind, v1, v2, run, span, clamp = _advance(
                    v1, v2, current, preset, clamp, offset_frequency, kvco,
                    max(event - time, 0.0), need, constants)
            if kind == CROSSED:
                if stage == 0:
                    rise = time + span + delay
                    divider_edge = rise + dtc_divider[code]
                    stage = 1
                    target = ratio + high_cycles
                else:
                    fall = time + span + delay
                    stage = 2
                continue
            phase += run
            if kind == CLAMPED:
                time += span
                continue
            time = event

            # Take one event at a time, the end last
            if event == reset_at:
                up = 0
                down = 0
                resetting = 0
            elif event == watchdog_at:
                cut = 1
            elif event == reference_at:
                reference_delayed[next_reference] = delayed
                next_reference += 1
                if resetting == 0 and up == 0:
                    up = 1
                    up_at = event
                    up_reference = delayed
                    if down == 1:
                        resetting = 1
                        cut = 0
                        reset_end = event + reset_delay
                        error = down_divider - delayed
                        paired_divider = down_divider
                else:
                    slips += 1
            elif event == divider_edge:
                divider_time = divider_edge
                divider_edge = np.inf

                # Sampler: is the trimmed reference high at the divider edge
                latest = -np.inf
                for index in range(next_reference - 2, next_reference + 2):
                    if index < 0 or index >= count:
                        continue
                    if index < next_reference:
                        arrival = reference_delayed[index]
                    else:
                        raw = reference[index]
                        arrival = raw + dtc[code_now if raw >= code_change else code_before]
                    arrival += trim_delay
                    if latest < arrival < divider_time:
                        latest = arrival
                sign = 1 if divider_time - latest < reference_high else 0

                if resetting == 0 and down == 0:
                    down = 1
                    down_at = event
                    down_divider = divider_time
                    if up == 1:
                        resetting = 1
                        cut = 0
                        reset_end = event + reset_delay
                        error = divider_time - up_reference
                        paired_divider = divider_time
                else:
                    slips += 1
            else:
                break

        phase -= ratio
        results[cycle, 0] = rise
        results[cycle, 1] = fall
        results[cycle, 2] = sign
        results[cycle, 3] = error if paired_divider == rise + dtc_divider[code] else np.nan

    # Store the state
    state[S_TIME] = time
    state[S_V1] = v1
    state[S_V2] = v2
    state[S_PHASE] = phase
    state[S_UP_AT] = up_at
    state[S_DOWN_AT] = down_at
    state[S_RESET_END] = reset_end
    state[S_DIVIDER_EDGE] = divider_edge
    state[S_CODE_CHANGE] = code_change
    state[S_UP_REFERENCE] = up_reference
    state[S_DOWN_DIVIDER] = down_divider
    state[S_ERROR] = error
    state[S_PAIRED_DIVIDER] = paired_divider
    istate[I_NEXT_REFERENCE] = next_reference
    istate[I_UP] = up
    istate[I_DOWN] = down
    istate[I_RESET] = resetting
    istate[I_CUT] = cut
    istate[I_CLAMP] = clamp
    istate[I_CODE] = code_now
    istate[I_CODE_BEFORE] = code_before
    istate[I_SLIPS] = slips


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
def lock_time(pars, dtc, dtc_divider, reference_edge, code):
    """Return the VCO count time at which the divider edge meets reference_edge at the PFD,
    shifted by the pump's offset to where the pump's charge is zero."""
    return (reference_edge + dtc[code] - pars[P_PUMP_OFFSET] - pars[P_DIVIDER_DELAY]
            - dtc_divider[code])


@njit(cache=True)
def mash_controls(modulator, fraction, gain, controls):
    """Fill the controls from MASH1-1 on a 24-bit fraction with a fixed DTC gain.

    modulator holds the first and second residues, the last second carry
    and the code's error feedback, and is carried over between calls. The
    code is 128 + gain * E[n] with first-order error feedback, clipped to
    0 to 255. The other controls are left as they stand.
    """
    modulus = 1 << FRACTION_BITS
    mask = modulus - 1
    first = int(modulator[0])
    second = int(modulator[1])
    carry_before = int(modulator[2])
    feedback = modulator[3]
    for n in range(controls.shape[1]):
        first += fraction
        carry1 = first >> FRACTION_BITS
        first &= mask
        residue_before = second
        second += first
        carry2 = second >> FRACTION_BITS
        second &= mask
        error = (residue_before - second) / modulus

        value = CODE_CENTRE + gain * error + feedback
        code = math.floor(value)
        feedback = value - code
        controls[C_RATIO, n] = INTEGER_PART + carry1 + carry2 - carry_before
        controls[C_CODE, n] = min(max(code, 0), CODES - 1)
        carry_before = carry2
    modulator[0] = first
    modulator[1] = second
    modulator[2] = carry_before
    modulator[3] = feedback


@njit(cache=True)
def fractional_loop(pars, band_frequency, kvco, dtc, dtc_divider, band, fraction, gain, cycles):
    """Run the loop on a fixed 24-bit fraction through MASH1-1 with a fixed DTC gain.

    The loop starts in lock at the word's frequency. Returns the PFD error
    of every divider edge (NaN where none was paired) and the sampler's sign.
    """
    f_ref = pars[P_F_REF]
    reference = np.arange(cycles + 4) / f_ref
    reference_delayed = np.zeros(reference.size)
    state = np.zeros(STATE_COUNT)
    istate = np.zeros(ISTATE_COUNT, dtype=np.int64)
    errors = np.empty(cycles)
    signs = np.empty(cycles, dtype=np.int64)

    # Start in lock at the word
    word = INTEGER_PART + fraction / (1 << FRACTION_BITS)
    vtune = pars[P_VTUNE_REFERENCE] + (word * f_ref - band_frequency[band]) / kvco[band]
    time = lock_time(pars, dtc, dtc_divider, reference[1], CODE_CENTRE)
    start_state(state, istate, pars, dtc, reference, time, vtune, CODE_CENTRE)
    opening = np.zeros((CONTROL_COUNT, 1), dtype=np.int64)
    opening[C_RATIO, 0] = INTEGER_PART
    opening[C_CODE, 0] = CODE_CENTRE
    opening[C_BAND, 0] = band
    opening[C_TRIM, 0] = TRIM_CENTRE
    results = np.zeros((1, 4))
    run_cycles(state, istate, pars, band_frequency, kvco, dtc, dtc_divider, reference,
               reference_delayed, opening, True, results)

    # Modulate and close the loop in blocks
    block = 4096
    modulator = np.zeros(4)
    controls = np.zeros((CONTROL_COUNT, block), dtype=np.int64)
    controls[C_BAND, :] = band
    controls[C_TRIM, :] = TRIM_CENTRE
    results = np.zeros((block, 4))
    for begin in range(0, cycles, block):
        size = min(block, cycles - begin)
        mash_controls(modulator, fraction, gain, controls[:, :size])
        run_cycles(state, istate, pars, band_frequency, kvco, dtc, dtc_divider, reference,
                   reference_delayed, controls[:, :size], False, results[:size])
        errors[begin:begin + size] = results[:size, 3]
        for n in range(size):
            signs[begin + n] = int(results[n, 2])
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
        self._divider_table = parameters.divider_table()
        self._reference_delayed = np.full(edges.size, np.nan)
        self._state = np.zeros(STATE_COUNT)
        self._istate = np.zeros(ISTATE_COUNT, dtype=np.int64)
        self._controls = np.zeros((CONTROL_COUNT, 1), dtype=np.int64)
        self._result = np.zeros((1, 4))
        self._band = None
        self.last_error = math.nan

    def start_time(self, reference_edge, error=0.0, code=CODE_CENTRE):
        """Return the start time at which the first divider edge reaches the PFD error late
        against reference_edge, both behind the pair at code (error as last_error gives it)."""
        p = self.parameters
        return float(reference_edge + error + p.dtc_table[code] - p.divider_delay
                     - self._divider_table[code])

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
        self._controls[:, 0] = (int(ratio), int(code), int(band), int(trim), bool(cp_hold),
                                bool(cp_preset), bool(pfd_guard))
        run_cycles(self._state, self._istate, self._packed, p.band_frequency, p.kvco, p.dtc_table,
                   self._divider_table, self.reference_edges, self._reference_delayed,
                   self._controls, first, self._result)
        rise, fall, sign, error = self._result[0]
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
        """Edges that the PFD lost, because their flip-flop was already set or resetting."""
        return int(self._istate[I_SLIPS])
