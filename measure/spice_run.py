"""ngspice runs for command benches, with the sign-off tool's own settings."""

import re
import subprocess

from wrdata import InputError

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def spice(path, run):
    """Run the deck at path in the folder run, and return its log, or fail on any error line."""
    log = run / f"{path.stem}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=run, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or "simulation(s) aborted" in line or "timestep too small" in line]
    if status or failed:
        raise InputError(f"{log}: ngspice failed ({status}): {failed[:3]}")
    return text


def with_settings(name, body, variables):
    """The deck body with `set` lines for variables at the top of its one .control block."""
    if not variables:
        return body
    if body.count(".control\n") != 1:
        raise InputError(f"{name}.sp: expected one .control block")
    settings = "".join(f"set {key} = {value:.10g}\n" for key, value in variables)
    return body.replace(".control\n", ".control\n" + settings)
