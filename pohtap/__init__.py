"""pohtap: measurements of the multiphase DLL from ngspice runs.

runner   one ngspice transient in its own folder, checked, vectors read back
rawfile  ngspice raw files (binary and ascii, real data)
edges    interpolated level crossings
measure  the loop's figures (static phase error, deterministic jitter, power)
rotmeas  the rotator's INL and DNL from edge times
"""

from .edges import crossings
from .measure import (NotLocked, dj_pp_ps, lock_span, lock_window, loop_errors, power_mw,
                      static_phase_error_ps)
from .rawfile import RawFileError, read_raw
from .runner import RunError, build_deck, run

__all__ = ["crossings", "NotLocked", "dj_pp_ps", "lock_span", "lock_window", "loop_errors",
           "power_mw", "static_phase_error_ps", "RawFileError", "read_raw", "RunError",
           "build_deck", "run"]
