"""Shared by the layout tests: a block's layout script loaded by its path (without writing a GDS),
and the instances of a subcircuit read from a schematic netlist."""

import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def layout_script(name):
    """The module layout/<name>.py, loaded by path as the tests load it (it is no package)."""
    spec = importlib.util.spec_from_file_location(name + "_layout", os.path.join(ROOT, "layout", name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instances(name):
    """{instance: (terminals, model, {parameter: value})} of the X lines of .subckt name in
    netlist/<name>.spice: comments and each line's "$" remark dropped, the model without the kit's
    "sky130_fd_pr__" prefix, the parameters as numbers."""
    out, inside = {}, False
    with open(os.path.join(ROOT, "netlist", name + ".spice")) as f:
        for line in f:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == name
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0].upper().startswith("X"):
                plain = [w for w in words[1:] if "=" not in w]
                params = {k: float(v) for k, v in (w.split("=") for w in words if "=" in w)}
                out[words[0]] = (tuple(plain[:-1]), plain[-1].replace("sky130_fd_pr__", ""), params)
    return out
