"""Averaged model of the pump."""

import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np

STAGES = 3


@dataclass(frozen=True)
class Parameters:
    # pump clock at reference_volts and its change with the input, and each stage's flying capacitor and the stray
    # that does not follow its plate
    clock_hz: float
    clock_hz_per_volt: float
    fly_farads: float
    top_farads: float
    output_farads: float

    # summed switches and plate drivers at reference_volts, the share of a period that a switch conducts, and
    # the share that the output switch S4 conducts
    switch_ohms: float
    driver_ohms: float
    switch_duty: float
    output_duty: float
    reference_volts: float
    threshold_volts: float

    # input current beside the pumped charge, and the comparator divider on VOUT
    overhead_farads: float
    static_amps: float
    divider_siemens: float

    def __post_init__(self):
        for name, value in asdict(self).items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"parameter {name} is not a finite number: {value!r}")
            if value < 0 and name not in ("threshold_volts", "clock_hz_per_volt"):
                raise ValueError(f"parameter {name} is negative: {value!r}")
        for name in ("clock_hz", "fly_farads", "output_farads", "switch_duty", "output_duty", "reference_volts"):
            if getattr(self, name) == 0:
                raise ValueError(f"parameter {name} is zero")
        for name in ("switch_duty", "output_duty"):
            if getattr(self, name) > 1:
                raise ValueError(f"{name} is {getattr(self, name)}, more than the whole period")
        if self.threshold_volts >= self.reference_volts:
            raise ValueError(f"threshold_volts is {self.threshold_volts}, not below reference_volts")


def from_mapping(mapping):
    """Parameters from a mapping that holds every field and nothing else."""
    names = {field.name for field in fields(Parameters)}
    if missing := names - set(mapping):
        raise ValueError(f"missing parameters: {', '.join(sorted(missing))}")
    if extra := set(mapping) - names:
        raise ValueError(f"unknown parameters: {', '.join(sorted(extra))}")
    return Parameters(**mapping)


def load(path):
    with open(path) as stream:
        mapping = json.load(stream)
    if not isinstance(mapping, dict):
        raise ValueError(f"{path} holds no parameter record")
    return from_mapping(mapping)


def save(parameters, path):
    with open(path, "w") as stream:
        json.dump(asdict(parameters), stream, indent=2)
        stream.write("\n")


def alpha(parameters):
    """Share of the ideal (N+1) VIN left after each top plate's stray shares its charge with C."""
    stage = parameters.fly_farads / (parameters.fly_farads + parameters.top_farads)
    return (1 + STAGES * stage) / (STAGES + 1)


def clock(parameters, vin):
    """Pump clock, straight through its values at reference_volts and the lower input of the block runs."""
    frequency = parameters.clock_hz + parameters.clock_hz_per_volt * (np.asarray(vin, float) - parameters.reference_volts)
    if np.any(frequency <= 0):
        raise ValueError("an input outside the clock's straight line")
    return frequency


def slow_ohms(parameters, vin):
    return STAGES / (clock(parameters, vin) * parameters.fly_farads)


def fast_ohms(parameters, vin):
    """Every switch and plate driver carries the output charge once a period, inside the switch window.

    Their resistances were read at reference_volts. VIN sets both the gate kick and the drivers' gate drive, so
    they scale as 1 / (VIN - threshold_volts).
    """
    vin = np.asarray(vin, float)
    if np.any(vin <= parameters.threshold_volts):
        raise ValueError(f"an input at or below the switches' threshold of {parameters.threshold_volts:.3f} V")
    scale = (parameters.reference_volts - parameters.threshold_volts) / (vin - parameters.threshold_volts)
    return (parameters.switch_ohms + parameters.driver_ohms) * scale / parameters.switch_duty


def output_ohms(parameters, vin):
    return np.hypot(slow_ohms(parameters, vin), fast_ohms(parameters, vin))


def vout(parameters, vin, iload):
    """Mean output with the divider's draw from VOUT added to the load."""
    resistance = output_ohms(parameters, vin)
    ideal = alpha(parameters) * (STAGES + 1) * np.asarray(vin, float)
    return (ideal - np.asarray(iload, float) * resistance) / (1 + parameters.divider_siemens * resistance)


def pumped_current(parameters, vin, iload):
    return np.asarray(iload, float) + parameters.divider_siemens * vout(parameters, vin, iload)


def input_current(parameters, vin, iload):
    overhead = parameters.overhead_farads * np.asarray(vin, float) * clock(parameters, vin)
    return (STAGES + 1) * pumped_current(parameters, vin, iload) + overhead + parameters.static_amps


def efficiency(parameters, vin, iload):
    return vout(parameters, vin, iload) * np.asarray(iload, float) / (vin * input_current(parameters, vin, iload))


def ripple(parameters, vin, iload):
    """Peak to peak, from the output capacitor carrying the load alone while S4 is off."""
    off_seconds = (1 - parameters.output_duty) / clock(parameters, vin)
    return pumped_current(parameters, vin, iload) * off_seconds / parameters.output_farads
