# ==============================================================================
# printed.py  figures and simulator errors of a run log
# ==============================================================================
import math
import re

# simulator errors, the most telling first
ERRORS = [re.compile(pattern) for pattern in (
    r"Timestep too small[^\n]*", r"singular matrix[^\n]*", r"Too many iterations[^\n]*",
    r"simulation\(s\) aborted", r"Error: [^\n]*")]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*$")


def read_log(text):
    """Figures printed as "name = number", and the first simulator error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1], []).append(match[2])
    for pattern in ERRORS:
        error = pattern.search(text)
        if error:
            return figures, error[0].strip()
    return figures, None


def number(text):
    """A printed value as a float, or None when it is empty or garbled."""
    try:
        value = float(text)
    except ValueError:
        return None
    return None if math.isnan(value) else value
