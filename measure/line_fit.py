"""Parameters of the line's real-number model, and the line's taps against it."""

import re

import numpy as np

import group_delay
import model_fit
from wrdata import InputError

FIT_CODES = (0, 4, 7)
TAPS = (1, 2, 3, 4)

# Section 1 runs from the source EMF to tap 1, each later part from the tap before it to its
# own, and the last section drives no driver.
PARTS = ("first", "stage", "last")

# the matched line at code 4, 0 and 7, then one set whose codes the fit never saw
MATCHED_SETS = ((4, 4, 4, 4), (0, 0, 0, 0), (7, 7, 7, 7))
MIXED_SET = (2, 5, 1, 6)

# the model's own names for each part's section parameters, and the bench's
SECTION_KEYS = [
    ("G_E", "g_e"), ("L_PER_OHM", "l_per_ohm"), ("L_FIXED", "l_fixed"), ("C_PORT", "c_port"),
    ("TAU_FIXED", "tau_fixed"), ("GAIN_CODE0", "gain_code0"), ("GAIN_PER_CODE", "gain_per_code"),
    ("DELAY_PER_VOLT", "delay_per_volt"), ("GAIN_PER_VOLT", "gain_per_volt"),
]
BANK_KEYS = [("R_SHIFT", "r_shift"), ("G_ENABLE", "g_enable"), ("G_BRANCH", "g_branch")]


def set_name(codes):
    return "".join(str(code) for code in codes)


def operating_points(text):
    """Port, vbp and trim voltages of each part's section, as the stages deck prints them."""
    found = re.findall(r"^operating_point (\w+) port_v (\S+) vbp_v (\S+) trim_v (\S+)\s*$",
                       text, re.MULTILINE)
    points = {name: [model_fit.number(value, "operating point") for value in values]
              for name, *values in found}
    if sorted(points) != sorted(PARTS) or len(found) != len(PARTS):
        raise InputError(f"line stages: expected one operating point line each for {', '.join(PARTS)}")
    return points


# stage fit

def read_stages(path):
    """Each part's transfer from the tap before it, and its section alone, in PARTS order."""
    return model_fit.read_transfer(path, 2 * len(PARTS))


def fit_stages(stages, bank, g_port):
    """Section parameters of each part.

    stages[k] is read_stages' (freq, transfers) at code k, and g_port holds each part's port
    conductance."""
    fits = {}
    for index, part in enumerate(PARTS):
        sections = {code: (freq, h[2 * index], h[2 * index + 1]) for code, (freq, h) in stages.items()}
        fits[part], _ = model_fit.fit_section(sections, bank, g_port[part], FIT_CODES)
    return fits


def fit_stages_supply(low, high, nominal, steps):
    """Each part's supply slopes from its transfers at the two steps.

    low and high are (freq, transfers in PARTS order); nominal gives each part's (delay, gain)
    at the corner's own supply."""
    return {part: model_fit.fit_supply((low[0], low[1][index]), (high[0], high[1][index]),
                                       nominal[part], steps)
            for index, part in enumerate(PARTS)}


def nominal(stages):
    """Each part's delay and gain at code 4, 0.1 GHz."""
    freq, h = stages[4]
    figures = {}
    for index, part in enumerate(PARTS):
        transfer = h[2 * index]
        delay = model_fit.at(freq, group_delay.group_delay(freq, transfer), model_fit.LOW)
        figures[part] = (delay, model_fit.at(freq, np.abs(transfer), model_fit.LOW))
    return figures


# the line's taps

def read_taps(path):
    """Delay and gain at 0.1 GHz of the source to each tap."""
    freq, taps = model_fit.read_transfer(path, len(TAPS))
    figures = {}
    for tap, h in zip(TAPS, taps):
        delay = model_fit.at(freq, group_delay.group_delay(freq, h), model_fit.LOW)
        if delay <= 0:
            raise InputError(f"{path}: tap {tap} has no positive delay at {model_fit.LOW:.3g} Hz")
        figures[tap] = (delay, model_fit.at(freq, np.abs(h), model_fit.LOW))
    return figures


def parse_model(text, sets):
    """Each set's and tap's delay and gain from the line model's testbench."""
    rows = re.findall(r"^model codes (\d{4}) tap (\d) delay_ps (\S+) gain (\S+) ", text, re.MULTILINE)
    figures = {}
    for codes, tap, delay, gain in rows:
        figures.setdefault(codes, {})[int(tap)] = (model_fit.number(delay, "model") * 1e-12,
                                                    model_fit.number(gain, "model"))
    for codes in sets:
        if sorted(figures.get(set_name(codes), {})) != list(TAPS):
            raise InputError(f"line model: a tap is missing at codes {set_name(codes)}")
    return figures


def worst_tap_error(transistor, model, sets):
    """Worst |model - transistor| / transistor of the taps' delays in percent, its set and tap."""
    worst = (-1.0, None, None)
    for codes in sets:
        name = set_name(codes)
        if name not in transistor or name not in model:
            raise InputError(f"comparison: codes {name} are missing on one side")
        for tap in TAPS:
            error = 100 * abs(model[name][tap][0] / transistor[name][tap][0] - 1)
            if error > worst[0]:
                worst = (error, name, tap)
    return worst


# the model's parameters

def parameter_list(bank, fits, vdd):
    """The line model's parameter overrides, for a #( ... ) list.

    The line bench fits no wake-up, so the model runs awake from the first step."""
    values = [(name, bank[key]) for name, key in BANK_KEYS]
    for part in PARTS:
        missing = [key for _, key in SECTION_KEYS if key not in fits.get(part, {})]
        if missing:
            raise InputError(f"{part} parameters missing: {', '.join(missing)}")
        values += [(f"{part.upper()}_{name}", fits[part][key]) for name, key in SECTION_KEYS]
    values += [("VDD_FIT", vdd), ("WAKE_DEAD", 0.0), ("WAKE_DELAY_START", 0.0),
               ("WAKE_GAIN_START", 0.0)]
    return ",\n".join(f"  .{name}({value:.10e})" for name, value in values) + "\n"


def code_calls(sets):
    """The testbench's measure_codes calls, one a set."""
    return "".join(f"measure_codes({', '.join(str(code) for code in codes)});\n" for codes in sets)


def code_lists(sets):
    """ngspice list variables for the line deck: the set numbers and each section's codes."""
    lines = [("sets", [str(index + 1) for index in range(len(sets))])]
    lines += [(f"code{section + 1}", [str(codes[section]) for codes in sets]) for section in range(4)]
    return "".join(f"set {name} = ( {' '.join(values)} )\n" for name, values in lines)
