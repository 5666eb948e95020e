from model.behaviour import osdi_control, ring_initial, ring_subcircuit, step_response
from model.fit import fit_blocks

__all__ = ["fit_blocks", "osdi_control", "ring_initial", "ring_subcircuit", "step_response"]
