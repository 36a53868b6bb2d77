"""Parameters of the real-number model from the model bench's block simulations."""

import math
import re

import numpy as np

import group_delay
import wake
import wrdata
from wrdata import InputError

CODES = range(8)
LOW = 0.1e9
HIGH = 1.0e9
SUPPLY_STEP = 0.03
SUPPLY_RANGE = (1.71, 1.89)
NS = 1e-9


# R_P bank

def bank_formula(code, r_shift, g_enable, g_branch):
    return r_shift + 1 / (g_enable + (7 - np.asarray(code)) * g_branch)


def fit_bank(codes, r_p):
    """r_shift, g_enable and g_branch of R_P(code) = r_shift + 1/(g_enable + (7 - code) g_branch)."""
    codes = np.asarray(codes, dtype=float)
    r_p = np.asarray(r_p, dtype=float)
    if sorted(codes) != list(CODES):
        raise InputError(f"bank: codes {codes.tolist()}, expected 0 to 7")
    if np.any(r_p <= 0):
        raise InputError("bank: R_P is not positive at every code")
    if np.any(np.diff(r_p[np.argsort(codes)]) <= 0):
        raise InputError("bank: R_P does not rise with the code")

    # For a given r_shift the conductance 1/(R_P - r_shift) is linear in the code, so only
    # r_shift is searched, between zero and the smallest R_P.
    design = np.column_stack((np.ones_like(codes), 7 - codes))

    def solve(r_shift):
        conductance = 1 / (r_p - r_shift)
        (g_enable, g_branch), *_ = np.linalg.lstsq(design, conductance, rcond=None)
        model = bank_formula(codes, r_shift, g_enable, g_branch)
        return np.abs(model / r_p - 1).max(), g_enable, g_branch

    low, high = 0.0, r_p.min() * (1 - 1e-6)
    for _ in range(6):
        grid = np.linspace(low, high, 201)
        errors = [solve(r)[0] for r in grid]
        best = int(np.argmin(errors))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    r_shift = grid[best]
    error, g_enable, g_branch = solve(r_shift)
    if g_enable <= 0 or g_branch <= 0:
        raise InputError("bank: the fitted conductances are not positive")
    return {"r_shift": r_shift, "g_enable": g_enable, "g_branch": g_branch, "bank_error": error}


def number(text, where):
    if not wrdata.NUMBER.fullmatch(text):
        raise InputError(f"{where}: '{text}' is not a number")
    return float(text)


def parse_bank(log):
    """Codes and R_P from the bank deck's 'bank code K r_p R' lines."""
    rows = re.findall(r"^bank code (\S+) r_p (\S+)\s*$", log, re.MULTILINE)
    if len(rows) != 8:
        raise InputError(f"bank: {len(rows)} R_P lines in the log, expected 8")
    codes = [number(code, "bank") for code, _ in rows]
    return codes, [number(value, "bank") for _, value in rows]


def parse_port(log):
    """DC conductance into the port, from the port current at three port voltages."""
    rows = re.findall(r"^port v (\S+) i (\S+)\s*$", log, re.MULTILINE)
    if len(rows) != 3:
        raise InputError(f"port: {len(rows)} lines in the log, expected 3")
    volts, current = np.array([[number(v, "port"), number(i, "port")] for v, i in rows]).T
    if np.ptp(volts) <= 0:
        raise InputError("port: the port voltage did not move")
    slope = np.polyfit(volts, current, 1)[0]
    if slope <= 0:
        raise InputError(f"port: conductance {slope:.4g} S is not positive")
    return slope


# section and macro transfer

def read_transfer(path, columns):
    data = wrdata.read(path, "frequency", 1 + 2 * columns)
    freq = data[:, 0]
    transfers = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]
    for h in transfers:
        group_delay.check(path, freq, h)
    return freq, transfers


def at(freq, values, where):
    return float(np.interp(where, freq, values))


def allpass_delay(omega, a1, a2):
    """Group delay of (1 - s a1 + s^2 a2)/(1 + s a1 + s^2 a2) at omega."""
    x = a2 * omega ** 2
    return 2 * a1 * (1 + x) / ((1 - x) ** 2 + (a1 * omega) ** 2)


def solve_a2(omega, a1, target):
    """a2 that gives the group delay target at omega, below the section's resonance."""
    low, high = 0.0, 0.9 / omega ** 2
    if not allpass_delay(omega, a1, low) <= target <= allpass_delay(omega, a1, high):
        raise InputError(f"section: group delay {target * 1e12:.4g} ps at {omega / 2 / math.pi:.3g} Hz "
                         "is outside what a Pade section with this a1 can give")
    for _ in range(100):
        middle = (low + high) / 2
        if allpass_delay(omega, a1, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_section(sections, bank, g_port, codes=CODES):
    """g_e, L against R_P, C_port, the fixed part and the gain from the codes' transfers.

    sections[k] is (freq, h_out, h_section) for every k in codes, which must hold 0, 4 and 7.
    The delay parameters come from codes 0, 4 and 7 alone, so any other codes test the bank's
    formula and the linear L(R_P)."""
    if not {0, 4, 7} <= set(codes):
        raise InputError(f"section: codes {list(codes)} leave out 0, 4 or 7")
    if sorted(sections) != sorted(codes):
        raise InputError(f"section: codes {sorted(sections)}, expected {sorted(codes)}")
    if g_port <= 0:
        raise InputError(f"port conductance {g_port:.4g} S is not positive")

    measured = {}
    for code, (freq, h_out, h_section) in sections.items():
        delay_out = group_delay.group_delay(freq, h_out)
        delay_section = group_delay.group_delay(freq, h_section)
        measured[code] = {
            "out": at(freq, delay_out, LOW),
            "section": at(freq, delay_section, LOW),
            "section_high": at(freq, delay_section, HIGH),
            "gain": at(freq, np.abs(h_out), LOW),
            "section_gain": at(freq, np.abs(h_section), LOW),
        }
        if measured[code]["out"] <= 0 or measured[code]["section"] <= 0:
            raise InputError(f"section: code {code} has no positive delay at {LOW:.3g} Hz")

    # g_e from the section's gain, since at low frequency the inductor is 1/g_port
    gain = measured[4]["section_gain"]
    if not 0 < gain < 1:
        raise InputError(f"section: gain {gain:.4g} at code 4 is not between 0 and 1")
    g_e = g_port * (1 - gain) / (1 + gain)

    # fixed part at code 4, then L(R_P) through codes 0 and 7 of the whole macro
    tau_fixed = measured[4]["out"] - measured[4]["section"]
    r_p = {code: bank_formula(code, bank["r_shift"], bank["g_enable"], bank["g_branch"])
           for code in CODES}
    inductance = {code: (measured[code]["out"] - tau_fixed) / (2 * g_e) for code in (0, 7)}
    l_per_ohm = (inductance[7] - inductance[0]) / (r_p[7] - r_p[0])
    l_fixed = inductance[0] - l_per_ohm * r_p[0]
    if l_per_ohm <= 0:
        raise InputError("section: L does not rise with R_P")

    # C_port from the section's group delay at 1 GHz, code 4
    l_code4 = l_per_ohm * r_p[4] + l_fixed
    a2 = solve_a2(2 * math.pi * HIGH, l_code4 * g_e, measured[4]["section_high"])

    codes = sorted(codes)
    gain_per_code, gain_code0 = np.polyfit(codes, [measured[c]["gain"] for c in codes], 1)
    return {
        "g_e": g_e,
        "l_per_ohm": l_per_ohm,
        "l_fixed": l_fixed,
        "c_port": a2 / l_code4,
        "tau_fixed": tau_fixed,
        "gain_code0": gain_code0,
        "gain_per_code": gain_per_code,
    }, {code: measured[code]["out"] for code in codes}


def supply_steps(vdd):
    """Supply steps about vdd, SUPPLY_STEP each way but never outside SUPPLY_RANGE.

    The loads sit close to VDSsat at the low-supply corners, so a step under the range would
    put a knee into a slope that the range never sees."""
    low = max(vdd - SUPPLY_STEP, SUPPLY_RANGE[0]) - vdd
    high = min(vdd + SUPPLY_STEP, SUPPLY_RANGE[1]) - vdd
    if high - low < SUPPLY_STEP:
        raise InputError(f"supply {vdd:.4g} V leaves no room for steps inside {SUPPLY_RANGE}")
    return low, high


def fit_supply(low, high, nominal, steps):
    """Relative change of delay and gain per volt from transfers at the two supply steps."""
    figures = []
    for freq, h in (low, high):
        figures.append((at(freq, group_delay.group_delay(freq, h), LOW), at(freq, np.abs(h), LOW)))
    (delay_low, gain_low), (delay_high, gain_high) = figures
    delay, gain = nominal
    span = steps[1] - steps[0]
    return {
        "delay_per_volt": (delay_high - delay_low) / (span * delay),
        "gain_per_volt": (gain_high - gain_low) / (span * gain),
    }


def fit_powerdown(freq, h):
    isolation = at(freq, np.abs(h), LOW)
    if not 0 < isolation < 1:
        raise InputError(f"power-down: gain {isolation:.4g} is not between 0 and 1")
    return {"isolation": isolation}


def fit_wake(path, freq):
    """Dead time, starting errors and time constant of the settling after en rises.

    Each source cycle gives the phase delay of the output's fundamental, so the slow drift of
    the output's offset while the servo's difference loop settles is not read as delay. The
    output is live from the first cycle after en from which every delay stays within 100% of the
    final one; before that it is the power-down feed-through and the start-up step. The delay
    error then falls as e0 exp(-t / tau), fitted on the cycles, each timed at its middle, until
    the error first drops under half the 5% band or changes sign."""
    record = wake.Record(path, freq)
    enable = record.ready
    en_times = wake.rising(record.time, enable - enable.max() / 2)
    if len(en_times) != 1:
        raise InputError(f"{path}: en rises {len(en_times)} times, expected once")
    en_time = en_times[0]

    record.check_drift()
    final_delay = record.final_delay()
    if final_delay <= 0:
        raise InputError(f"{path}: final delay is not positive")
    error = record.delay / final_delay - 1

    wild = np.nonzero((record.starts <= en_time) | ~record.live | (np.abs(error) >= 1))[0]
    first = wild[-1] + 1 if len(wild) else 0
    if first >= len(error) - 2:
        raise InputError(f"{path}: the delay is not within 100% of final for three cycles")
    times = record.starts[first:] + record.period / 2 - en_time
    errors = error[first:]
    sign = np.sign(errors[0])
    stop = np.nonzero((np.abs(errors) < wake.SETTLED / 2) | (np.sign(errors) != sign))[0]
    count = stop[0] if len(stop) else len(errors)
    if count < 2:
        raise InputError(f"{path}: fewer than two cycles to time the settling")
    slope, intercept = np.polyfit(times[:count] - times[0], np.log(np.abs(errors[:count])), 1)
    if slope >= 0:
        raise InputError(f"{path}: the delay error does not fall after en")
    return {
        "wake_dead": times[0],
        "wake_delay_start": sign * math.exp(intercept),
        "wake_gain_start": 1 - record.amplitude[first] / record.final_amplitude,
        "wake_tau": -1 / slope,
    }


# model parameters

PARAMETERS = [
    ("R_SHIFT", "r_shift"), ("G_ENABLE", "g_enable"), ("G_BRANCH", "g_branch"),
    ("G_E", "g_e"), ("L_PER_OHM", "l_per_ohm"), ("L_FIXED", "l_fixed"), ("C_PORT", "c_port"),
    ("TAU_FIXED", "tau_fixed"), ("GAIN_CODE0", "gain_code0"), ("GAIN_PER_CODE", "gain_per_code"),
    ("VDD_FIT", "vdd"), ("DELAY_PER_VOLT", "delay_per_volt"), ("GAIN_PER_VOLT", "gain_per_volt"),
    ("ISOLATION", "isolation"), ("WAKE_DEAD", "wake_dead"), ("WAKE_DELAY_START", "wake_delay_start"),
    ("WAKE_GAIN_START", "wake_gain_start"), ("WAKE_TAU", "wake_tau"),
]


def parameter_list(params):
    """The model's parameter overrides, for a #( ... ) list."""
    missing = [key for _, key in PARAMETERS if key not in params]
    if missing:
        raise InputError(f"model parameters missing: {', '.join(missing)}")
    return ",\n".join(f"  .{name}({params[key]:.10e})" for name, key in PARAMETERS) + "\n"


def worst_error(transistor, model):
    """Worst relative difference in percent over the codes, and its code."""
    if sorted(transistor) != list(CODES) or sorted(model) != list(CODES):
        raise InputError("comparison: both sides need codes 0 to 7")
    errors = {code: 100 * abs(model[code] / transistor[code] - 1) for code in CODES}
    code = max(errors, key=errors.get)
    return errors[code], code
