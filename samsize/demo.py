"""The embedded default job: the bitcell's butterfly at one corner."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

from samsize import measure, netlist, sim


def draw(axis, q_to_qb, qb_to_q, mode, corner):
    """Both curves and the largest square of each lobe; the smaller square, which sets the SNM, is drawn solid.
    Returns the Butterfly that the squares come from."""
    lobes = measure.butterfly(q_to_qb, qb_to_q)
    axis.plot(*q_to_qb, label="Q forced")
    axis.plot(qb_to_q[1], qb_to_q[0], label="QB forced")
    smaller = lobes.square_q if lobes.low_q <= lobes.low_qb else lobes.square_qb
    for square in (lobes.square_q, lobes.square_qb):
        (left, bottom), (right, top) = square
        solid = square is smaller
        axis.add_patch(Rectangle((left, bottom), right - left, top - bottom, fill=solid, alpha=0.35 if solid else 1,
                                 edgecolor="black", facecolor="tab:red", linestyle="-" if solid else "--"))
    axis.set_title(f"{mode} SNM {lobes.snm * 1000:.1f} mV at {corner}")
    axis.set_xlabel("Q (V)")
    axis.set_aspect("equal")
    axis.grid(True, alpha=0.3)
    return lobes


def run(sizes_path, build, corner="tt"):
    """Render, simulate the snm bench nominally and plot both butterflies with their squares. Returns the PNG's
    path and the read and hold SNM in mV."""
    build = Path(build)
    sim.as_corner(corner)
    deck = netlist.decks(sizes_path, build)["snm"]
    folder = build / "demo" / f"snm_{corner}"
    sim.run(deck, folder, corner)

    # constrained layout places the titles after the equal aspect has shrunk each axis
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.8), sharey=True, layout="constrained")
    margins = {}
    for axis, mode in zip(axes, ("read", "hold")):
        q_to_qb = measure.read_curve(folder / f"snm_{mode}_q.txt")
        qb_to_q = measure.read_curve(folder / f"snm_{mode}_qb.txt")
        margins[mode] = draw(axis, q_to_qb, qb_to_q, mode, corner).snm * 1000
    axes[0].set_ylabel("QB (V)")
    axes[0].legend(loc="upper right")
    path = build / "demo" / f"butterfly_{corner}.png"
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path, margins
