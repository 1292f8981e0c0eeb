# ----------------------------------------------------------------------------
# __init__.py  phase-domain model of the hullclock loop
# ----------------------------------------------------------------------------
from .inputs import ModelError, Loop, load, read_json
from .loop import closed_loop, bandwidth, peaking, open_loop
from .step import sampled_step, continuous_step

__all__ = [
    "ModelError", "Loop", "load", "read_json",
    "closed_loop", "bandwidth", "peaking", "open_loop",
    "sampled_step", "continuous_step",
]
