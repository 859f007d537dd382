"""Times after SAE at which the inner nets of a sense-amplifier candidate first cross half supply in the sense-delay
bench.

Usage: PYTHONPATH=. python3 runs/amplifier_nodes.py CANDIDATE [CORNER] [plain|loaded|allowance]

The bench is rendered as the study renders it, and measures of the candidate's nets are added to its control
block. Both reads are given: DL high (DOUT rises) and DLB high (DOUT falls).
"""

import re
import sys

from samsize import project, sim
from samsize.model import amplifier

READS = {2: "DL high", 3: "DLB high"}
HIGH_PS = 1000


def main(argv):
    name = argv[0]
    corner = argv[1] if len(argv) > 1 else "ss_hot"
    mode = argv[2] if len(argv) > 2 else "loaded"
    if mode not in ("plain", "loaded", "allowance"):
        raise SystemExit(f"{mode}: the wiring is plain, loaded or allowance")
    found, table = amplifier.load(amplifier.candidate_path(name), name)
    sized = amplifier.design(found, table)
    folder = project.path("build", "amplifier_nodes", name, corner, mode)
    deck = amplifier.delay_deck(found, sized, folder / "deck", mode == "loaded", mode == "allowance")
    path = sim.prepare(deck, folder / "run", corner)

    nets = [net for net in found.roles if net not in ("DL", "DLB")]
    measures = []
    for read in READS:
        measures.append(f"meas tran sae_{read} when v(sae)=half rise={read}")
        for net in nets:
            node = "dout" if net == "DOUT" else f"xsa.{net.lower()}"
            for sense in ("rise", "fall"):
                measures.append(f"meas tran {net.lower()}_{sense}_{read} when v({node})=half {sense}=1 td=sae_{read}")
    text = path.read_text()
    anchor = "let half = supply / 2\n"
    if anchor not in text:
        raise SystemExit(f"{path}: no '{anchor.strip()}' line to add the measures after")
    path.write_text(text.replace(anchor, anchor + "\n".join(measures) + "\n", 1))

    _, log = sim.launch(path)
    found_times = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    print(f"{name} at {corner}, {mode}: ps from SAE to the first crossing of half supply")
    print("| net | " + " | ".join(READS.values()) + " |")
    print("|---|" + "---|" * len(READS))
    for net in nets:
        cells = []
        for read in READS:
            start = found_times[f"sae_{read}"]
            crossings = [(found_times[key] - start) * 1e12 for key in (f"{net.lower()}_rise_{read}",
                                                                     f"{net.lower()}_fall_{read}")
                         if key in found_times]
            # a net that does not move while SAE is high (1 ns) has no decision crossing
            crossings = [value for value in crossings if value < HIGH_PS]
            cells.append(f"{min(crossings):.1f}" if crossings else "none")
        print(f"| {net} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:])
