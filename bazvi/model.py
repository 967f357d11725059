"""Behavioural model of the converter

The model writes the converter as its blocks make it, each term taken from a block simulation at
the corner being modelled (benches/model.py runs them):

    V(X)   = VIN + e(VIN, T)                                   amplifier: offset and finite loop gain
    I_X    = (V(X) - VREF) / (R(GT, V(X), T) + R_S)            push-pull current into the gain string
             + I_Z(z, V(X), T)                                 and into the zero-scale DAC
    I_P - I_N = I_X,   I_N = h_N(I_X) for I_X >= 0             class-AB split: the idle half carries h
                       I_P = h_P(I_X) for I_X < 0
    IOUT   = N_P(I_P, V_O) I_P - N_N(I_N, V_O) I_N             the two mirror halves
    V_O    = V_L + R_L IOUT                                    into the ADC input

with R_S the reference's 100 ohm and the ADC input 5 kohm to 1.65 V. X follows VIN through the
type-2 loop, whose unity-gain frequency wu changes with the level where the halves cross over:

    X = T(s) VIN,   T = L / (1 + L),   L(s) = (wu(V) / s) (1 + wz / (s + wi)) / (1 + s tp)
    IOUT(t) = IOUT_static(X(t) + tau_X(X) dX/dt)

with IOUT_static the static transfer above, read at the level that the loop gives, wz the
integrating path's zero, wi its leak, tp the higher pole at X and tau_X the lead of IOUT against
X, the current that the capacitance at X draws through the mirror. Every term comes
from the amplifier block's closed-loop response at each input level (fit_loop). The loop runs as
its state equations, so that wu at the present level sets the slope:

    dq/dt = wz e - wi q,   dv/dt = wu(v) (e + q),   tp dX/dt = v - X,   e = VIN - X

An older form, kept for comparison, delays VIN by the phase delay of IOUT at 25 kHz at each level
(a lead is a negative tau):

    IOUT(t) = IOUT_static(VIN(t - tau(VIN(t))))

The output noise density at VIN = 1.5 V is

    S_IOUT = N^2 (S_VX / (R + R_S)^2 + S_R + S_Z) + S_M

from the amplifier's noise at X, the gain string's and the DAC's noise currents, and the mirror's
own output noise with its push-pull current held, as the loop holds it.
"""

import bisect
import math
from dataclasses import dataclass, field, replace

import numpy as np

from bazvi import measure
from bazvi.trim import GT_RANGE, VIN_HIGH, VIN_LOW, Z_RANGE

# Surroundings of the converter, as in the specification's benches
VREF = 1.5
R_SOURCE = 100.0
LOAD_OHM = 5e3
LOAD_VOLT = 1.65
FULL_SCALE = 100e-6
NOMINAL = (13, 0)
TRACKING_HZ = 25e3
NOISE_BAND = (10.0, 25e3)
OUTPUT_SOLVES = 4
# Loop fit: iterations, and the largest rms error of 1 - T that the fitted form may leave
LOOP_FIT_ITERATIONS = 200
LOOP_FIT_LIMIT = 0.25
# Highest frequency at which the lead of IOUT on X is read, Hz
LEAD_BAND = 100e3
# Loop state equations: steps per shortest time constant
LOOP_STEPS = 10
# Static transfer beyond the input range, for the loop's overshoot, V
SINE_MARGIN = 0.05


class ModelError(ValueError):
    """Block data that the model cannot use."""


def _table(values, shape, name, kind=float):
    """A finite array of the given shape and kind (float or complex), or ModelError."""
    try:
        array = np.array(values, dtype=kind)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if array.shape != shape:
        raise ModelError(f"{name} has shape {array.shape}, {shape} expected")
    if not np.isfinite(array).all():
        raise ModelError(f"{name} holds a non-finite value")
    return array


def _grid(values, name, least=2):
    """A strictly increasing finite grid."""
    array = np.array(values, dtype=float) if values is not None else np.array([])
    if array.ndim != 1 or array.size < least:
        raise ModelError(f"{name} needs at least {least} points")
    if not np.isfinite(array).all() or np.any(np.diff(array) <= 0):
        raise ModelError(f"{name} must rise strictly: {array}")
    return array


def _in_temperature(temps, table, temp):
    """Lagrange interpolation of table rows over the temperatures (exact at each)."""
    temps = np.asarray(temps, dtype=float)
    result = np.zeros_like(table[0])
    for index, reference in enumerate(temps):
        others = np.delete(temps, index)
        weight = np.prod((temp - others) / (reference - others)) if others.size else 1.0
        result = result + weight * table[index]
    return result


def _linear(x, points, values):
    """Piecewise-linear through the points, extended linearly beyond both ends."""
    if x <= points[0]:
        return values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    if x >= points[-1]:
        return values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return float(np.interp(x, points, values))


@dataclass(frozen=True)
class GainString:
    """R(GT) between X and REF for all 32 codes, with X at 1.0 and 2.0 V, at each temperature."""

    temps: np.ndarray
    r_low: np.ndarray
    r_high: np.ndarray
    x_levels: tuple = (VIN_LOW, VIN_HIGH)

    def __post_init__(self):
        temps = _grid(self.temps, "gain temperatures", least=1)
        object.__setattr__(self, "temps", temps)
        codes = len(GT_RANGE)
        for name in ("r_low", "r_high"):
            table = _table(getattr(self, name), (temps.size, codes), f"gain {name}")
            if np.any(table <= 0):
                raise ModelError(f"gain {name} holds a resistance at or below zero")
            object.__setattr__(self, name, table)

    def resistance(self, gt, vx, temp):
        """R(GT) at V(X) and T, linear in V(X) between the two levels read."""
        if gt not in GT_RANGE:
            raise ModelError(f"gain code {gt} outside 0 to 31")
        low = _in_temperature(self.temps, self.r_low[:, gt], temp)
        high = _in_temperature(self.temps, self.r_high[:, gt], temp)
        return float(low + (vx - self.x_levels[0]) * (high - low) / (self.x_levels[1] - self.x_levels[0]))


@dataclass(frozen=True)
class ZeroDac:
    """Current that the DAC sinks from X for every code z, with X at each level, at each temperature."""

    temps: np.ndarray
    x_levels: np.ndarray
    sink: np.ndarray  # (temps, 31 codes from -15, x levels)

    def __post_init__(self):
        temps = _grid(self.temps, "DAC temperatures", least=1)
        levels = _grid(self.x_levels, "DAC X levels", least=2)
        object.__setattr__(self, "temps", temps)
        object.__setattr__(self, "x_levels", levels)
        object.__setattr__(self, "sink", _table(self.sink, (temps.size, len(Z_RANGE), levels.size), "DAC sink"))

    def current(self, zt, vx, temp):
        """I_Z(z, V(X), T), Lagrange in V(X) through the levels read."""
        if zt not in Z_RANGE:
            raise ModelError(f"zero code {zt} outside -15 to +15")
        row = _in_temperature(self.temps, self.sink[:, zt - Z_RANGE.start, :], temp)
        return float(_in_temperature(self.x_levels, row[:, None], vx)[0])

    def step(self, temp, vx=VREF):
        """Mean DAC step at X, (I_Z(+15) - I_Z(-15)) / 30."""
        return (self.current(Z_RANGE[-1], vx, temp) - self.current(Z_RANGE[0], vx, temp)) / (len(Z_RANGE) - 1)


@dataclass(frozen=True)
class Amplifier:
    """V(X) - VIN over the input range at each temperature, from the closed amplifier loop."""

    temps: np.ndarray
    vin: np.ndarray
    error: np.ndarray  # (temps, vin)

    def __post_init__(self):
        temps = _grid(self.temps, "amplifier temperatures", least=1)
        vin = _grid(self.vin, "amplifier input grid", least=3)
        object.__setattr__(self, "temps", temps)
        object.__setattr__(self, "vin", vin)
        object.__setattr__(self, "error", _table(self.error, (temps.size, vin.size), "amplifier error"))

    def x(self, vin, temp):
        """V(X) = VIN + e(VIN, T)."""
        row = _in_temperature(self.temps, self.error, temp)
        return vin + _linear(vin, self.vin, row)


@dataclass(frozen=True)
class ClassAB:
    """Current of the idle half against the push-pull current I_X, per unit, from the amplifier loop."""

    i_x: np.ndarray
    i_p: np.ndarray
    i_n: np.ndarray

    def __post_init__(self):
        i_x = _grid(self.i_x, "class-AB push-pull current", least=3)
        object.__setattr__(self, "i_x", i_x)
        for name in ("i_p", "i_n"):
            table = _table(getattr(self, name), i_x.shape, f"class-AB {name}")
            if np.any(table < 0):
                raise ModelError(f"class-AB {name} holds a negative current")
            object.__setattr__(self, name, table)

    def halves(self, i_x):
        """(I_P, I_N) with I_P - I_N = I_X exactly; the idle half follows the table."""
        if i_x >= 0:
            i_n = float(np.interp(i_x, self.i_x, self.i_n))
            return i_x + i_n, i_n
        i_p = float(np.interp(i_x, self.i_x, self.i_p))
        return i_p, i_p - i_x


@dataclass(frozen=True)
class Mirror:
    """Output-to-push-pull ratio of each half against unit current and output voltage."""

    current: np.ndarray
    vout: np.ndarray
    ratio_p: np.ndarray  # (current, vout)
    ratio_n: np.ndarray

    def __post_init__(self):
        current = _grid(self.current, "mirror currents", least=2)
        vout = _grid(self.vout, "mirror output levels", least=2)
        object.__setattr__(self, "current", current)
        object.__setattr__(self, "vout", vout)
        for name in ("ratio_p", "ratio_n"):
            table = _table(getattr(self, name), (current.size, vout.size), f"mirror {name}")
            if np.any(table <= 0):
                raise ModelError(f"mirror {name} holds a ratio at or below zero")
            object.__setattr__(self, name, table)

    def ratio(self, half, current, vout):
        """N of the half ("p" or "n") at a unit current and IOUT level; clamped in current, linear in vout."""
        table = {"p": self.ratio_p, "n": self.ratio_n}[half]
        column = [float(np.interp(current, self.current, table[:, index])) for index in range(self.vout.size)]
        return _linear(vout, self.vout, column)

    def nominal(self):
        """Mean ratio of the two halves at the highest current read and mid output level."""
        level = float(np.mean(self.vout))
        return (self.ratio("p", self.current[-1], level) + self.ratio("n", self.current[-1], level)) / 2


@dataclass(frozen=True)
class Loop:
    """The loop's lag from VIN to IOUT at each input level: the phase delay at 25 kHz, in seconds."""

    vin: np.ndarray
    lag: np.ndarray  # seconds

    def __post_init__(self):
        vin = _grid(self.vin, "loop input grid", least=3)
        lag = _table(self.lag, vin.shape, "loop lag")
        # Refuse a phase that a delay cannot stand for
        if np.any(np.abs(lag) >= 1 / TRACKING_HZ / 4):
            raise ModelError("the loop's phase at 25 kHz is a quarter period or more: no delay stands for it")
        object.__setattr__(self, "vin", vin)
        object.__setattr__(self, "lag", lag)

    def tau(self, vin):
        return float(np.interp(vin, self.vin, self.lag))


def _clamped(x, points, values):
    """Piecewise-linear through the points, held at the end values."""
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    index = bisect.bisect_right(points, x)
    share = (x - points[index - 1]) / (points[index] - points[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def _rate(value, name):
    """A finite rate or time at or above zero, as a float."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"loop {name} is not a number") from None
    if not math.isfinite(number) or number < 0:
        raise ModelError(f"loop {name} must be finite and not negative, got {number}")
    return number


@dataclass(frozen=True)
class LoopTransfer:
    """The closed loop from VIN to X with the integrating path's zero, and the lead of IOUT on X.

        L(s) = (wu(V) / s) (1 + wz / (s + wi)) / (1 + s tp),   T = L / (1 + L)

    wu (rad/s) and the lead tau_X (s) are read at each input level; wz, wi (rad/s) and tp (s) hold
    at every level. wi = 0 is an ideal integrator and tp = 0 no higher pole.
    """

    vin: np.ndarray
    wu: np.ndarray
    wz: float
    wi: float = 0.0
    tp: float = 0.0
    lead: np.ndarray = None
    fit_error: float = 0.0

    def __post_init__(self):
        vin = _grid(self.vin, "loop input grid", least=3)
        wu = _table(self.wu, vin.shape, "loop wu")
        # Refuse a unity-gain frequency at or below zero, which would turn the feedback round
        if np.any(wu <= 0):
            raise ModelError("loop wu holds a frequency at or below zero")
        lead = np.zeros_like(vin) if self.lead is None else _table(self.lead, vin.shape, "loop lead")
        # Refuse a zero in the right half-plane, which a negative wz would put there
        wz = _rate(self.wz, "wz")
        object.__setattr__(self, "vin", vin)
        object.__setattr__(self, "wu", wu)
        object.__setattr__(self, "wz", wz)
        object.__setattr__(self, "wi", _rate(self.wi, "wi"))
        object.__setattr__(self, "tp", _rate(self.tp, "tp"))
        object.__setattr__(self, "lead", lead)
        object.__setattr__(self, "fit_error", _rate(self.fit_error, "fit error"))

    def unity(self, vin):
        """wu(V) in rad/s, linear between the levels read."""
        return float(np.interp(vin, self.vin, self.wu))

    def open_loop(self, frequency, vin):
        """L(j 2 pi f) = (wu / s) (1 + wz / (s + wi)) / (1 + s tp) at one input level."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.unity(vin) / s * (1 + self.wz / (s + self.wi)) / (1 + s * self.tp)

    def closed(self, frequency, vin):
        """T(j 2 pi f) = L / (1 + L), from VIN to X."""
        loop = self.open_loop(frequency, vin)
        return loop / (1 + loop)

    def follow(self, time, vin):
        """X(t) + tau_X dX/dt for an input waveform, by the loop's state equations from rest at VIN(0).

        dq/dt = wz e - wi q,   dv/dt = wu(v) (e + q),   tp dX/dt = v - X,   e = VIN - X

        RK4 on a uniform grid, each sample cut into steps of at most the shortest time constant over
        LOOP_STEPS; VIN between samples is linear.
        """
        time = np.asarray(time, dtype=float)
        vin = np.asarray(vin, dtype=float)
        if time.ndim != 1 or time.shape != vin.shape or time.size < 2:
            raise ModelError("the loop needs time and input of one shape, two samples or more")
        spacing = np.diff(time)
        if not np.all(np.isfinite(vin)) or np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * spacing[0]:
            raise ModelError("the loop needs a finite input on a uniform rising time grid")
        fastest = max(float(np.max(self.wu)), self.wz, self.wi, 1 / self.tp if self.tp > 0 else 0.0)
        steps = max(1, math.ceil(spacing[0] * fastest * LOOP_STEPS))
        step = spacing[0] / steps
        points, rates = self.vin.tolist(), self.wu.tolist()
        wz, wi, tp = self.wz, self.wi, self.tp

        # Derivatives of (q, v, X); with no higher pole X is v
        def slope(u, q, v, x):
            error = u - (x if tp > 0 else v)
            gate = _clamped(v, points, rates) * (error + q)
            return wz * error - wi * q, gate, ((v - x) / tp if tp > 0 else gate)

        q, v, x = 0.0, float(vin[0]), float(vin[0])
        out = np.empty_like(time)
        rise = np.empty_like(time)
        out[0], rise[0] = x, slope(vin[0], q, v, x)[2]
        for index in range(time.size - 1):
            start, change = vin[index], (vin[index + 1] - vin[index]) / steps
            for part in range(steps):
                u0 = start + part * change
                k1 = slope(u0, q, v, x)
                k2 = slope(u0 + change / 2, q + step / 2 * k1[0], v + step / 2 * k1[1], x + step / 2 * k1[2])
                k3 = slope(u0 + change / 2, q + step / 2 * k2[0], v + step / 2 * k2[1], x + step / 2 * k2[2])
                k4 = slope(u0 + change, q + step * k3[0], v + step * k3[1], x + step * k3[2])
                q += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
                v += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
                x += step / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2])
            if tp == 0:
                x = v
            out[index + 1], rise[index + 1] = x, slope(vin[index + 1], q, v, x)[2]
        if not np.all(np.isfinite(out)):
            raise ModelError("the loop's state equations ran away")
        lead = np.array([_clamped(level, points, self.lead.tolist()) for level in out])
        return out + lead * rise


def fit_loop(frequency, vin, x_response, i_response):
    """LoopTransfer from the closed loop read at each input level and frequency.

    x_response is V(X) / VIN and i_response IOUT / VIN, complex, one row per level. The fit takes
    wu at each level and wz, wi, tp in common, by least squares on the relative error of
    S = 1 - T, so that the tracking error, which S carries, weighs alike at every frequency:

        min sum |S_model - S| ^ 2 / |S| ^ 2

    tau_X at each level is the least-squares slope of the phase of IOUT / X against w.
    """
    frequency = _grid(frequency, "loop frequencies", least=3)
    vin = _grid(vin, "loop input grid", least=3)
    if frequency[0] <= 0:
        raise ModelError("loop frequencies must be above zero")
    shape = (vin.size, frequency.size)
    responses = []
    for name, response in (("V(X) / VIN", x_response), ("IOUT / VIN", i_response)):
        responses.append(_table(response, shape, f"loop {name}", complex))
    closed, current = responses
    error = 1 - closed
    if np.any(np.abs(error) == 0) or np.any(np.abs(current) == 0):
        raise ModelError("the loop response leaves no error to fit")
    s = 2j * np.pi * frequency

    # Start each wu at 3 w where |L| falls through 3, and wz from -w^2 L = wu (wz + j w) where 3 < |L| < 100
    loop = closed / error
    wu0 = np.array([np.interp(-np.log(3.0), -np.log(np.abs(row)), 3 * np.abs(s)) for row in loop])
    ratio = -(np.abs(s) ** 2) * loop
    middle = (np.abs(loop) > 3) & (np.abs(loop) < 100) & (ratio.imag != 0)
    middle = middle if middle.any() else ratio.imag != 0
    omegas = np.broadcast_to(np.abs(s), ratio.shape)
    wz0 = float(np.median(np.abs(ratio.real[middle] / ratio.imag[middle] * omegas[middle]))) if middle.any() else 0.0
    if not (np.all(np.isfinite(wu0)) and np.all(wu0 > 0) and math.isfinite(wz0) and wz0 > 0):
        raise ModelError("the loop response does not read as a loop")
    start = np.log(np.concatenate([wu0, [wz0, wz0 / 30, 1 / (10 * np.max(wu0))]]))

    # Model S on log parameters, so that every rate stays positive
    def residual(parameters):
        wu = np.exp(parameters[:vin.size])[:, None]
        wz, wi, tp = np.exp(parameters[vin.size:])
        model = 1 / (1 + wu / s * (1 + wz / (s + wi)) / (1 + s * tp))
        relative = (model - error) / np.abs(error)
        return np.concatenate([relative.real.ravel(), relative.imag.ravel()])

    parameters, cost = _least_squares(residual, start)
    rms = math.sqrt(cost / (2 * error.size))
    if not math.isfinite(rms) or rms > LOOP_FIT_LIMIT:
        raise ModelError(f"the loop form leaves an rms error of {rms:.3g} of 1 - T, above {LOOP_FIT_LIMIT}")
    # Take the lead below LEAD_BAND, where the phase of IOUT / X still rises as w
    inside = frequency <= LEAD_BAND
    if not inside.any():
        raise ModelError(f"no loop frequency at or below {LEAD_BAND:g} Hz to read the lead of IOUT on X")
    omega = np.abs(s)[inside]
    ratio = current[:, inside] / closed[:, inside]
    # Refuse an IOUT that falls as X rises, whose phase would read as half a period of lead
    if np.any(ratio.real <= 0):
        raise ModelError("IOUT / X is not positive below the lead band: the current's sign is turned round")
    phase = np.angle(ratio)
    lead = (phase @ omega) / (omega @ omega)
    wz, wi, tp = np.exp(parameters[vin.size:])
    return LoopTransfer(vin, np.exp(parameters[:vin.size]), float(wz), float(wi), float(tp), lead, rms)


def _least_squares(residual, start, iterations=LOOP_FIT_ITERATIONS):
    """Levenberg-Marquardt on a residual vector with a forward-difference Jacobian, as (parameters, cost)."""
    parameters = np.array(start, dtype=float)
    values = residual(parameters)
    cost = float(values @ values)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((values.size, parameters.size))
        for index in range(parameters.size):
            moved = parameters.copy()
            moved[index] += 1e-7
            jacobian[:, index] = (residual(moved) - values) / 1e-7
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ values
        # Raise the damping until a step lowers the cost
        while True:
            trial = parameters + np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial_values = residual(trial)
            trial_cost = float(trial_values @ trial_values)
            if np.isfinite(trial_cost) and trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return parameters, cost
        done = cost - trial_cost < 1e-12 * cost
        parameters, values, cost, damping = trial, trial_values, trial_cost, max(damping / 3, 1e-12)
        if done:
            break
    return parameters, cost


@dataclass(frozen=True)
class Noise:
    """Noise densities on one frequency grid: at X (V^2/Hz) and into X or out of IOUT (A^2/Hz)."""

    frequency: np.ndarray
    s_vx: np.ndarray       # amplifier loop, voltage at X, VIN source through 10 kohm
    s_string: np.ndarray   # gain string at GT = 0, current with X held
    s_dac: np.ndarray      # DAC at z = +15, current with X held
    s_mirror: np.ndarray   # both mirror halves at idle, current at IOUT with the push-pull current held
    string_code: int = 0
    dac_code: int = Z_RANGE[-1]

    def __post_init__(self):
        frequency = _grid(self.frequency, "noise frequencies", least=3)
        object.__setattr__(self, "frequency", frequency)
        for name in ("s_vx", "s_string", "s_dac", "s_mirror"):
            table = _table(getattr(self, name), frequency.shape, f"noise {name}")
            if np.any(table < 0):
                raise ModelError(f"noise {name} holds a negative density")
            object.__setattr__(self, name, table)


@dataclass(frozen=True)
class Model:
    """The converter at one corner; temp is the corner's temperature, where the one-temperature parts were read."""

    temp: float
    gain: GainString
    dac: ZeroDac
    amplifier: Amplifier
    class_ab: ClassAB
    mirror: Mirror
    loop: Loop = None
    noise: Noise = None
    transfer: LoopTransfer = None
    notes: dict = field(default_factory=dict)

    def _temp(self, temp):
        return self.temp if temp is None else temp

    # Static transfer

    def push_current(self, vin, gt, zt, temp=None):
        """I_X at the input, in amperes."""
        temp = self._temp(temp)
        vx = self.amplifier.x(vin, temp)
        string = (vx - VREF) / (self.gain.resistance(gt, vx, temp) + R_SOURCE)
        return string + self.dac.current(zt, vx, temp)

    def output(self, i_x):
        """IOUT for a push-pull current, solving the output level through the ADC load."""
        i_p, i_n = self.class_ab.halves(i_x)
        iout = self.mirror.nominal() * i_x
        for _ in range(OUTPUT_SOLVES):
            vout = LOAD_VOLT + LOAD_OHM * iout
            iout = self.mirror.ratio("p", i_p, vout) * i_p - self.mirror.ratio("n", i_n, vout) * i_n
        return iout

    def iout(self, vin, gt, zt, temp=None):
        """IOUT in amperes at a static input."""
        return self.output(self.push_current(vin, gt, zt, temp))

    # Figures

    def gain_errors(self, gt, zt, temp=None):
        """Gain error of each half over 0 to 100 uA of output, as (upper, lower) fractions.

        The upper half runs from VIN = 1.5 to 2.0 V, the lower from 1.0 to 1.5 V; each is the
        output change against 100 uA, less one.
        """
        low, middle, high = (self.iout(vin, gt, zt, temp) for vin in (VIN_LOW, VREF, VIN_HIGH))
        return (high - middle) / FULL_SCALE - 1, (middle - low) / FULL_SCALE - 1

    def full_scale_error(self, gt, zt, temp=None):
        low, high = (self.iout(vin, gt, zt, temp) for vin in (VIN_LOW, VIN_HIGH))
        return measure.full_scale_error(low, high, FULL_SCALE)

    def middle(self, gt, zt, temp=None):
        return self.iout(VREF, gt, zt, temp)

    def sweep(self, gt, zt, temp=None, points=41):
        vin = np.linspace(VIN_LOW, VIN_HIGH, points)
        return vin, np.array([self.iout(level, gt, zt, temp) for level in vin])

    def inl(self, gt, zt, temp=None, points=41):
        return measure.inl(*self.sweep(gt, zt, temp, points))

    def drift(self, gt, zt, temps=(0, 70), reference=27):
        """Largest change of the mid-scale output from the reference temperature."""
        base = self.middle(gt, zt, reference)
        return measure.largest_change(base, {temp: self.middle(gt, zt, temp) for temp in temps})

    # Noise

    def noise_density(self):
        """Output noise current density, A^2/Hz, at the noise codes, VIN = 1.5 V and the corner's temperature."""
        if self.noise is None:
            raise ModelError("the model has no noise densities")
        n = self.mirror.nominal()
        resistance = self.gain.resistance(self.noise.string_code, VREF, self.temp) + R_SOURCE
        into_x = self.noise.s_vx / resistance ** 2 + self.noise.s_string + self.noise.s_dac
        return n ** 2 * into_x + self.noise.s_mirror

    def noise_rms(self, band=NOISE_BAND):
        """Output noise current in amperes rms over the band."""
        density = self.noise_density()
        frequency = self.noise.frequency
        if band[0] < frequency[0] * (1 - 1e-9) or band[1] > frequency[-1] * (1 + 1e-9):
            raise ModelError(f"the noise densities cover {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
        inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
        power = np.sum((density[inside][1:] + density[inside][:-1]) / 2 * np.diff(frequency[inside]))
        return math.sqrt(power)

    # Tracking

    def sine(self, gt, zt, frequency=TRACKING_HZ, periods=3, points=4096):
        """A full-scale sine through the loop, as (time, vin, iout).

        With a loop transfer, IOUT(t) = IOUT_static(X(t) + tau_X dX/dt) with X = T(s) VIN; without one,
        the older delay form IOUT(t) = IOUT_static(VIN(t - tau(VIN(t)))).
        """
        if self.transfer is None and self.loop is None:
            raise ModelError("the model has no loop transfer and no loop lag")
        centre, amplitude = (VIN_LOW + VIN_HIGH) / 2, (VIN_HIGH - VIN_LOW) / 2
        time = np.arange(periods * points + 1) / frequency / points
        vin = centre + amplitude * np.sin(2 * np.pi * frequency * time)
        if self.transfer is not None:
            seen = self.transfer.follow(time, vin)
        else:
            delay = np.interp(vin, self.loop.vin, self.loop.lag)
            seen = centre + amplitude * np.sin(2 * np.pi * frequency * (time - delay))
        # Tabulate the static transfer once, then read it at the level that the loop gives
        levels = np.linspace(VIN_LOW - SINE_MARGIN, VIN_HIGH + SINE_MARGIN, 401)
        if seen.min() < levels[0] or seen.max() > levels[-1]:
            raise ModelError(f"the loop carries X to {seen.min():.4g} to {seen.max():.4g} V, beyond the table")
        table = np.array([self.iout(level, gt, zt) for level in levels])
        return time, vin, np.interp(seen, levels, table)

    def tracking(self, gt, zt, frequency=TRACKING_HZ, gain=200e-6):
        """Residue after fitting gain, offset and delay, and THD, as the transfer bench reads them."""
        time, vin, iout = self.sine(gt, zt, frequency)
        residue, *_ = measure.tracking_residue(time, vin, iout, 1 / frequency, VREF, gain / 2)
        thd, _, _ = measure.harmonic_distortion(time, iout, 1 / frequency)
        return residue, thd


PARTS = {"gain": GainString, "dac": ZeroDac, "amplifier": Amplifier, "class_ab": ClassAB, "mirror": Mirror,
         "loop": Loop, "noise": Noise, "transfer": LoopTransfer}


def to_dict(fitted):
    """The model as plain lists, for a JSON file."""
    data = {"temp": fitted.temp}
    for name in PARTS:
        part = getattr(fitted, name)
        if part is not None:
            data[name] = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
                          for key, value in vars(part).items()}
    return data


def from_dict(data):
    """The model from to_dict's form; refuses a missing or garbled part."""
    if not isinstance(data, dict) or "temp" not in data:
        raise ModelError("model data has no temperature")
    parts = {}
    for name, kind in PARTS.items():
        if name not in data:
            if name in ("loop", "noise", "transfer"):
                continue
            raise ModelError(f"model data has no {name}")
        fields = data[name]
        if not isinstance(fields, dict):
            raise ModelError(f"model data's {name} is not a table")
        try:
            parts[name] = kind(**{key: (tuple(value) if key == "x_levels" and name == "gain" else value)
                                  for key, value in fields.items()})
        except TypeError as error:
            raise ModelError(f"model data's {name}: {error}") from None
    try:
        temp = float(data["temp"])
    except (TypeError, ValueError):
        raise ModelError("model data's temperature is not a number") from None
    return Model(temp, **parts)


def agreement(model_errors, transistor_errors):
    """Largest |model - transistors| of the two halves' gain errors, as a fraction."""
    if len(model_errors) != 2 or len(transistor_errors) != 2:
        raise ModelError("gain errors come as (upper half, lower half)")
    values = [*model_errors, *transistor_errors]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ModelError(f"non-finite gain error among {values}")
    return max(abs(model - transistor) for model, transistor in zip(model_errors, transistor_errors))


def transistor_gain_errors(low, middle, high):
    """Gain errors (upper, lower) from IOUT read at VIN = 1.0, 1.5 and 2.0 V."""
    return (high - middle) / FULL_SCALE - 1, (middle - low) / FULL_SCALE - 1


def perturbed(model, **changes):
    """A copy of the model with some of its parts replaced (for mismatch draws)."""
    return replace(model, **changes)
