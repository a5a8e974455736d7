import numpy as np


def write_wrdata(path, time, columns):
    """A record as ngspice's wrdata writes it: a time column before every signal."""
    data = np.empty((time.size, 2 * len(columns)))
    for k, column in enumerate(columns):
        data[:, 2 * k] = time
        data[:, 2 * k + 1] = column
    np.savetxt(path, data, fmt="%.12e")


def write_stimulus(folder, **values):
    (folder / "stimulus.txt").write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))
