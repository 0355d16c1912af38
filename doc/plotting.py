"""Saving the datasheet's plots."""


def save(figure, target, label):
    """Write figure to target with the run that made it as a footnote."""
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, f"from {label}", fontsize=7)
    figure.savefig(target, dpi=80)
    print(f"plot: wrote {target}")
