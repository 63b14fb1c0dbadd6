import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))


@pytest.fixture
def write_wave(tmp_path):
    """Writes columns as an ngspice wrdata file with a single time scale and vector names."""

    def write(name, columns):
        path = tmp_path / name
        names = list(columns)
        data = np.column_stack([columns[n] for n in names])
        with open(path, "w") as handle:
            handle.write(" ".join(names) + "\n")
            for row in data:
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        return path

    return write
