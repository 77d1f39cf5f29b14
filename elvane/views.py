import re
from pathlib import Path


CORNERS = {
    "tt": ("typ_1p20V_25C", 1.20, 25),
    "ss": ("slow_1p08V_125C", 1.08, 125),
    "ff": ("fast_1p32V_m40C", 1.32, -40),
}


def lef_size(path):
    text = Path(path).read_text()
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not match:
        raise ValueError(f"{path} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def verilog_expression(function):
    return function.replace("!", "~")
