"""The kit's Verilog models that a simulation of the controller's RTL compiles in.

rtl/sar5_ctrl.sv instantiates one kit cell, the integrated clock gate
sky130_fd_sc_hd__dlclkp_1. Icarus takes the kit's own model of it, from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog (primitives.v with the cell library
sky130_fd_sc_hd.v), functional and with no delay (UNIT_DELAY empty), as the RTL's flops have
none. mk/logic.mk passes the same files and defines (CTRL_CELLS).

    iverilog_args()  -> ["-DFUNCTIONAL", "-DUNIT_DELAY=", ".../primitives.v", ".../sky130_fd_sc_hd.v"]

Raises KitError when PDK_ROOT is unset or a file is not there: a simulation without the
kit's model does not run.
"""
import os

HD_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FILES = ("primitives.v", "sky130_fd_sc_hd.v")
DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=")


class KitError(RuntimeError):
    pass


def iverilog_args():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the kit's model of the clock gate is needed")
    paths = [os.path.join(root, HD_VERILOG, name) for name in FILES]
    for path in paths:
        if not os.path.isfile(path):
            raise KitError(f"no kit Verilog model {path}")
    return list(DEFINES) + paths
