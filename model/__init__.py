"""Edge-by-edge model of the clock multiplier"""

from model.core import Edge, Outputs, Ring, tdc_code, tdc_slot
from model.parameters import ParameterError, Parameters, from_dict, load, save

__all__ = [
    "Edge", "Outputs", "Ring", "tdc_code", "tdc_slot",
    "ParameterError", "Parameters", "from_dict", "load", "save",
]
