# --------------------------------------------------------------------------------------------------
# tb/reset_cocotb.py: the reset bench's cocotb test, one start state
# --------------------------------------------------------------------------------------------------
# Hazard: only the state is deposited. A value put on a net in Icarus stays until the net's driver
# next changes, so a port or a combinational signal given random bits would hold them against its
# driver (an input port deposited 1 hid rst_n's 0 from the reset synchroniser).

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.handle import ArrayObject, Force, HierarchyArrayObject, HierarchyObject, Immediate
from cocotb.triggers import FallingEdge, RisingEdge, Timer

RESET_CYCLES = 5
RELEASE_CYCLES = 4
OUTPUTS = ("rdata", "en", "pfden", "pre", "sel", "boost", "gear", "band", "trim", "p", "rstb", "gate",
           "locked", "cal_fail")


def unknown_bits(name, value):
    """The names of the bits of an output's value (its binary string, MSB first) that are not 0 or 1
    (X, Z, U, W, -)."""
    text = str(value)
    return [f"{name}[{len(text) - 1 - i}]" for i, ch in enumerate(text) if ch not in "01"]


def width(obj):
    return len(str(obj.value))


def deposit_random(scope, state, rng, count, path):
    """Random bits into every state variable of every instance under scope (its module's names in
    state); a name the hierarchy does not hold is an error."""
    for name in state.get(scope._def_name, ()):
        obj = getattr(scope, name, None)
        if obj is None:
            raise RuntimeError(f"{path}.{name} (module {scope._def_name}) is not in the hierarchy")
        words = list(obj) if isinstance(obj, ArrayObject) else [obj]
        for word in words:
            word.set(Immediate(rng.getrandbits(width(word))))
            count[0] += 1
    for child in scope:
        if isinstance(child, HierarchyObject):
            deposit_random(child, state, rng, count, f"{path}.{child._name}")
        elif isinstance(child, HierarchyArrayObject):
            for sub in child:
                if isinstance(sub, HierarchyObject):
                    deposit_random(sub, state, rng, count, f"{path}.{sub._name}")


@cocotb.test()
async def reset_makes_every_output_known(dut):
    seed = os.environ["RESET_SEED"]
    div_mode = os.environ["RESET_DIV"]
    result = os.environ["RESET_RESULT"]
    force_x = os.environ.get("RESET_FORCE_X", "")
    rng = random.Random(0 if seed == "x" else int(seed) + 1)

    with open(os.environ["RESET_STATE"]) as fh:
        state = json.load(fh)
    deposited = [0]
    if seed != "x":
        deposit_random(dut, state, rng, deposited, dut._name)
    dut.rst_n.set(Immediate(0))
    dut.wr.set(Immediate(0))
    dut.addr.set(Immediate(rng.getrandbits(4)))
    dut.wdata.set(Immediate(rng.getrandbits(8)))
    dut.gcnt.set(Immediate(rng.getrandbits(10)))
    dut.lockwin.set(Immediate(rng.getrandbits(1)))
    if div_mode == "toggle":
        cocotb.start_soon(Clock(dut.div, 3200, unit="ps").start())
    else:
        dut.div.set(Immediate(rng.getrandbits(1)))
    cocotb.start_soon(Clock(dut.clk, 4000, unit="ps").start())
    if force_x:
        forced = getattr(dut, force_x)
        forced.set(Force("X" * width(forced)))

    unknown = set()

    def check():
        for name in OUTPUTS:
            unknown.update(unknown_bits(name, getattr(dut, name).value))

    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.clk)
        dut.lockwin.value = rng.getrandbits(1)
    await FallingEdge(dut.clk)
    check()
    dut.rst_n.value = 1
    for _ in range(RELEASE_CYCLES):
        await RisingEdge(dut.clk)
    await Timer(1, unit="ns")
    check()

    bits = sum(width(getattr(dut, name)) for name in OUTPUTS)
    with open(result, "w") as fh:
        json.dump({"seed": seed, "div": div_mode, "deposited": deposited[0], "output_bits": bits,
                   "unknown": len(unknown), "unknown_bits": sorted(unknown)}, fh)
