"""The device record shared by the leaves and the design (apart, so neither imports the other)."""
from dataclasses import dataclass, field


@dataclass
class Device:
    name: str          # instance name without the SPICE letter, e.g. RS3, MTN0_1_2
    model: str         # rppd | sg13_lv_nmos | sg13_lv_pmos
    terms: tuple       # nets in model terminal order (rppd: a b bn; mos: d g s b)
    w: float           # um
    l: float           # um
    leaf: str          # which leaf made it
    where: dict = field(default_factory=dict)   # placement hints for the tiler
    m: int = 1         # parallel fingers (rppd: a segment of m equal resistors in parallel)


Dev = Device
