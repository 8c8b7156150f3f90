"""Figures of the model bench, read from ngspice and Icarus logs."""

import math
import re

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """Return {name: float} for every name, from lines "name = number".

    A name that is missing, printed twice with different values, or not a
    finite number raises ValueError, because ngspice keeps the old value of a
    failed measure and a half-written log must never give a figure.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {word!r}")
        if name in found and found[name] != value:
            raise ValueError(f"{name} printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("missing: " + ", ".join(missing))
    return found


def develop_ns(c_rbl_ff, dv_sense_mv, i_read_ua):
    """Read-bitline development time, C x dV / I (fF x mV / uA is ps)."""
    if c_rbl_ff <= 0 or dv_sense_mv <= 0 or i_read_ua <= 0:
        raise ValueError("capacitance, swing and read current must be positive")
    return c_rbl_ff * dv_sense_mv / i_read_ua * 1e-3


def access_ns(t_wl_ns, t_develop_ns, t_sense_delay_ns, t_latch_ns):
    """Access from ren_row rising to sa_q at half supply."""
    return max(t_wl_ns + t_develop_ns, t_sense_delay_ns) + t_latch_ns


def access_error_pct(model_ns, transistor_ns):
    """Model access against the transistor access, in percent, absolute."""
    if transistor_ns <= 0:
        raise ValueError(f"transistor access must be positive, got {transistor_ns}")
    return abs(model_ns - transistor_ns) / transistor_ns * 100.0


def leakage_decade_c(current_low, temp_low_c, current_high, temp_high_c):
    """Temperature rise, in C, for ten times the leakage, from two runs."""
    if current_low <= 0 or current_high <= 0:
        raise ValueError("leakage currents must be positive")
    if temp_high_c <= temp_low_c or current_high <= current_low:
        raise ValueError("the hotter run must leak more")
    return (temp_high_c - temp_low_c) / math.log10(current_high / current_low)
