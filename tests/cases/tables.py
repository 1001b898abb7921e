import numpy as np


def write_table(path, signals):
    """Writes signals {name: values} as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(signals)
    rows = np.column_stack([signals[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(text + "\n")
