# ==============================================================================
# run_logs.py     figures printed in a run's log
# ==============================================================================

import re
from pathlib import Path


def printed(log_path):
    """The "name = number" lines of one run's log."""
    values = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
