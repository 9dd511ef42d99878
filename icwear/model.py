from dataclasses import dataclass, field

import numpy as np

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class TimingGroup:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str = "combinational"
    when: str | None = None
    sdf_cond: str | None = None
    slews: np.ndarray = field(default_factory=lambda: np.zeros(0))
    loads: np.ndarray = field(default_factory=lambda: np.zeros(0))
    tables: dict = field(default_factory=dict)


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None


@dataclass
class Cell:
    name: str
    area: float
    footprint: str | None
    pins: list
    timing: list
