import csv
from pathlib import Path

MARKERS = {"ratioed": "o", "plain": "^", "limited": "s", "buffered": "D"}
COLOURS = {"ratioed": "tab:red", "plain": "tab:gray", "limited": "tab:blue", "buffered": "tab:green"}
CORNERS = (("tt", "tt, 1.80 V, 25 C"), ("ss", "ss, 1.60 V, 100 C"))


def draw(results, out, identity, chosen):
    """Energy per operation against worst delay, one panel per corner, from the study's results.csv."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(results, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("energy_op_fj")]
    if not rows:
        raise ValueError(f"{results} holds no sizing with an energy figure")

    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2), sharey=True)
    for axis, (corner, label) in zip(axes, CORNERS):
        shown = set()
        for row in rows:
            if row["corner"] != corner:
                continue
            kind = row["form"] or row["family"]
            counts = row["counts"] == "yes"
            legend = f"{kind}{'' if counts else ', does not count'}"
            axis.scatter(float(row["worst_delay_ps"]) / 1000, float(row["energy_op_fj"]), marker=MARKERS[kind],
                         s=36, edgecolors=COLOURS[kind], facecolors=COLOURS[kind] if counts else "none",
                         label=None if legend in shown else legend)
            shown.add(legend)
            if row["sizing"] == chosen:
                point = (float(row["worst_delay_ps"]) / 1000, float(row["energy_op_fj"]))
                axis.scatter(*point, marker="o", s=140, facecolors="none", edgecolors="black", linewidths=1.2,
                             label=None if "chosen" in shown else "chosen")
                shown.add("chosen")
                axis.annotate(chosen, point, textcoords="offset points", xytext=(8, -14), fontsize=8)
        axis.set_title(label, fontsize=10)
        axis.set_xlabel("worst delay into a fanout of two, ns")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("energy per operation at 100 MHz,\none input change in four cycles, fJ")
    axes[0].set_ylim(bottom=0)
    axes[1].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"STI decoders, run {identity}", fontsize=10)
    figure.tight_layout()
    out = Path(out)
    temporary = out.with_name(out.stem + ".tmp.png")
    figure.savefig(temporary, dpi=110)
    plt.close(figure)
    temporary.replace(out)
