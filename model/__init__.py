"""bodytied-biasgen's Python model: each output current against supply, temperature, output
voltage, corner and range (model/equations.py), with its parameters fitted per corner from block
runs (model/blocks.py, model/fit.py), its mismatch spread and yield (model/spread.py).

    python3 -m model current --corner tt --vdd 0.8 --temp 27 --vout 0.5 --range lo
"""

from .equations import ModelError, output_current  # noqa: F401
