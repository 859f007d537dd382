"""Every device of the slice, with the bounds that the layout generators can draw."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    section: str
    name: str
    kind: str           # nmos or pmos
    width_um: tuple     # (least, greatest)
    length_um: tuple
    pieces: int = 1     # a width drawn in n pieces is searched on an n x 10 nm grid

    @property
    def keys(self):
        return f"{self.name}_w", f"{self.name}_l"


# the bitcell's pass gate stops at 0.50 um, where the 2x2 tile is still clean (design review O4)
DEVICES = [
    Device("bitcell", "pull_down", "nmos", (0.30, 0.80), (0.13, 0.20)),
    Device("bitcell", "pass_gate", "nmos", (0.15, 0.50), (0.13, 0.20)),
    Device("bitcell", "pull_up", "pmos", (0.15, 0.30), (0.13, 0.20)),
    Device("precharge", "pull_up", "pmos", (0.30, 4.00), (0.13, 0.13)),
    Device("precharge", "equaliser", "pmos", (0.15, 2.00), (0.13, 0.13)),
    Device("column_mux", "nmos", "nmos", (0.30, 4.00), (0.13, 0.13)),
    Device("column_mux", "pmos", "pmos", (0.30, 4.00), (0.13, 0.13)),
    Device("column_mux", "inverter_nmos", "nmos", (0.15, 1.00), (0.13, 0.13)),
    Device("column_mux", "inverter_pmos", "pmos", (0.15, 2.00), (0.13, 0.13)),
    Device("write_driver", "data", "nmos", (0.30, 8.00), (0.13, 0.13)),
    Device("write_driver", "enable", "nmos", (0.30, 8.00), (0.13, 0.13)),
    Device("write_driver", "inverter_nmos", "nmos", (0.15, 1.00), (0.13, 0.13)),
    Device("write_driver", "inverter_pmos", "pmos", (0.15, 2.00), (0.13, 0.13)),
    Device("sense_amp", "input", "nmos", (1.00, 12.00), (0.13, 0.50), pieces=2),
    Device("sense_amp", "tail", "nmos", (0.30, 8.00), (0.13, 0.50)),
    Device("sense_amp", "reset", "pmos", (0.15, 2.00), (0.13, 0.13)),
    Device("sense_amp", "intermediate", "nmos", (0.30, 4.00), (0.13, 0.50)),
    Device("sense_amp", "latch_nmos", "nmos", (0.30, 8.00), (0.13, 0.50)),
    Device("sense_amp", "latch_pmos", "pmos", (0.30, 8.00), (0.13, 0.50)),
    Device("sense_amp", "latch_tail", "pmos", (0.30, 8.00), (0.13, 0.13)),
    Device("sense_amp", "enable_nmos", "nmos", (0.15, 2.00), (0.13, 0.13)),
    Device("sense_amp", "enable_pmos", "pmos", (0.15, 4.00), (0.13, 0.13)),
    Device("sense_amp", "buffer_nmos", "nmos", (0.15, 2.00), (0.13, 0.13)),
    Device("sense_amp", "buffer_pmos", "pmos", (0.15, 4.00), (0.13, 0.13)),
    Device("sense_amp", "nand_nmos", "nmos", (0.15, 2.00), (0.13, 0.13)),
    Device("sense_amp", "nand_pmos", "pmos", (0.15, 2.00), (0.13, 0.13)),
    Device("sense_amp", "inverter_nmos", "nmos", (0.15, 2.00), (0.13, 0.13)),
    Device("sense_amp", "inverter_pmos", "pmos", (0.15, 4.00), (0.13, 0.13)),
]

# sized timing and load parameters: (least, greatest)
TIMING = {
    "t_sae_ps": (50, 600),
    "cycle_ps": (500, 5000),
}


def device(section, name):
    for entry in DEVICES:
        if entry.section == section and entry.name == name:
            return entry
    raise KeyError(f"{section}.{name}")
