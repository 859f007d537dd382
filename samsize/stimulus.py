"""Input waveforms of the slice benches, with every edge derived from the cycle time and t_sae of the sizes file."""

from dataclasses import dataclass

OPERATIONS = ("write", "read", "idle")
ROWS = 8
COLUMNS = 4
EDGE_PS = 20
INPUTS = ["pre_n", *(f"wl{row}" for row in range(ROWS)), *(f"col{column}" for column in range(COLUMNS)),
          "we", "din", "sae"]


class StimulusError(ValueError):
    pass


@dataclass(frozen=True)
class Cycle:
    operation: str
    row: int = 0
    column: int = 0
    data: int = 0

    def __post_init__(self):
        if self.operation not in OPERATIONS:
            raise StimulusError(f"unknown operation {self.operation!r}")
        if not (0 <= self.row < ROWS and 0 <= self.column < COLUMNS and self.data in (0, 1)):
            raise StimulusError(f"cycle {self} is out of range")


@dataclass(frozen=True)
class Timing:
    """Edges inside one cycle, in ps from its start.

    PRE_N is low for the first quarter. WE and DIN are set as it rises, WL and COL rise 50 ps later, and SAE
    rises t_sae after the wordline's source edge. A read lowers WL and COL at SAE's source edge, so the amplifier
    decides on data lines cut off from the bitlines. A write keeps them until 85 % of the cycle, because the cell
    flips 150 to 220 ps after WL reaches half supply. WE falls at 90 % and SAE just before the next cycle, so COL
    is low between accesses and rises only with WL."""
    cycle: int
    precharge_end: int
    access: int
    sae: int
    wordline_end: int
    enable_end: int
    sae_end: int

    @classmethod
    def from_sizes(cls, sizes):
        try:
            cycle = int(round(sizes["timing"]["cycle_ps"]))
            t_sae = int(round(sizes["timing"]["t_sae_ps"]))
        except KeyError as error:
            missing = "[timing] section" if error.args[0] == "timing" else f"timing.{error.args[0]}"
            raise StimulusError(f"the sizes have no {missing}") from None
        except TypeError:
            raise StimulusError(f"timing {dict(sizes['timing'])} of the sizes is not a number of ps") from None
        if t_sae <= EDGE_PS:
            raise StimulusError(f"t_sae {t_sae} ps leaves a read's wordline no time to rise, which takes {EDGE_PS} ps")
        precharge_end = round(cycle * 0.25)
        access = precharge_end + 50
        timing = cls(cycle, precharge_end, access, access + t_sae, round(cycle * 0.85), round(cycle * 0.9),
                     cycle - 2 * EDGE_PS)
        if not (0 < precharge_end < access < timing.sae < timing.wordline_end < timing.enable_end < timing.sae_end
                < cycle):
            raise StimulusError(f"t_sae {t_sae} ps does not fit a cycle of {cycle} ps")
        return timing

    def access_end(self, operation):
        """Where WL and COL fall in a cycle of this operation."""
        return self.sae if operation == "read" else self.wordline_end


def levels(cycles, timing, signal, hold_column=False):
    """[(ps, 0 or 1)] of one slice input over the cycles, each level held until the next.

    With hold_column, a column select stays high until the next cycle's access edge, through that cycle's
    precharge and write set-up, which is how a decoder gated only by SAE would drive it. A read's column still
    falls at SAE's source edge and rises again as SAE falls."""
    result = [(0, 0)]
    for index, cycle in enumerate(cycles):
        base = index * timing.cycle
        active = cycle.operation != "idle"
        end = base + timing.access_end(cycle.operation)
        if signal == "pre_n":
            result += [(base, 0), (base + timing.precharge_end, 1)]
        elif signal.startswith("wl"):
            on = active and signal == f"wl{cycle.row}"
            result += [(base + timing.access, int(on)), (end, 0)]
        elif signal.startswith("col"):
            on = active and signal == f"col{cycle.column}"
            result.append((base + timing.access, int(on)))
            if not hold_column:
                result.append((end, 0))
            elif on and cycle.operation == "read":
                result += [(end, 0), (base + timing.sae_end, 1)]
        elif signal == "we":
            result += [(base + timing.precharge_end, int(cycle.operation == "write")), (base + timing.enable_end, 0)]
        elif signal == "din":
            if cycle.operation == "write":
                result.append((base + timing.precharge_end, cycle.data))
        elif signal == "sae":
            result += [(base + timing.sae, int(cycle.operation == "read")), (base + timing.sae_end, 0)]
        else:
            raise StimulusError(f"unknown slice input {signal!r}")
    return result


def points(steps):
    """PWL corners of a list of held levels, with EDGE_PS between one level and the next."""
    corners = []
    for time, level in steps:
        if corners and corners[-1][1] == level:
            continue
        if corners:
            if time <= corners[-1][0]:
                raise StimulusError(f"an edge at {time} ps comes before the last one has finished")
            corners.append((time, corners[-1][1]))
            corners.append((time + EDGE_PS, level))
        else:
            corners.append((time, level))
    return corners


def pwl(steps):
    """An ngspice PWL list in ps, at {vdd} for 1 and 0 V for 0."""
    return " ".join(f"{time}p {'{vdd}' if level else '0'}" for time, level in points(steps))


def waveforms(cycles, sizes, hold_column=False):
    """{input: PWL list} for every slice input, each driven through two inverting stages."""
    cycles = [cycle if isinstance(cycle, Cycle) else Cycle(*cycle) for cycle in cycles]
    if not cycles:
        raise StimulusError("no cycles")
    timing = Timing.from_sizes(sizes)
    return {signal: pwl(levels(cycles, timing, signal, hold_column)) for signal in INPUTS}


def cycle_times(sizes):
    return Timing.from_sizes(sizes)
