"""The logic's d_cosim instance for a loop deck: bridges, register constants and the kit drivers of its outputs."""

import re
from pathlib import Path

from .spice import ROOT, SimError

WRAPPER = ROOT / "rtl" / "lovat_cosim.sv"
LIBRARY = ROOT / "build" / "cosim" / "lovat_cosim.so"

# LOOP fields that a deck may leave out, at the register block's reset values: the acquisition gear
DEFAULTS = {"gear_kp": 1, "gear_ki": 3, "gear_cycles": 64}


def fields(prefix, text=None):
    """{field: (first bit, width)} of din or dout, read from the wrapper's localparams."""
    text = text if text is not None else WRAPPER.read_text()
    size = re.search(rf"parameter\s+int\s+{'NI' if prefix == 'DIN' else 'NO'}\s*=\s*(\d+)", text)
    found = sorted((int(bit), name.lower()) for name, bit in re.findall(rf"localparam\s+int\s+{prefix}_(\w+)\s*=\s*(\d+)", text))
    if not size or not found:
        raise SimError(f"{WRAPPER.name} has no {prefix} map")
    ends = [bit for bit, _ in found[1:]] + [int(size.group(1))]
    return {name: (bit, end - bit) for (bit, name), end in zip(found, ends)}


def _bits(value, width):
    if not 0 <= value < 1 << width:
        raise SimError(f"{value} does not fit in {width} bits")
    return [(value >> k) & 1 for k in range(width)]


def block(registers, analog_inputs, drivers, text=None, initial=None):
    """SPICE lines for the logic.

    registers: {field: value} for every din field that is not an analog input; those in DEFAULTS may be left out.
    analog_inputs: {field: node or [nodes]} for rst_n, ref_clk, div_clk and tdc_q.
    drivers: {field: (kit cell, [analog nodes])}; each bit passes a dac_bridge into its own kit cell.
    initial: {field: value} of driven fields at the operating point, where the logic has not run yet and every
    bridge would give its undefined level; a bit set here starts high, every other bit low."""
    din, dout = fields("DIN", text), fields("DOUT", text)
    registers = {**{name: value for name, value in DEFAULTS.items() if name in din}, **registers}
    names = [""] * sum(width for _, width in din.values())
    bridged = []
    for field, (first, width) in din.items():
        if field in analog_inputs:
            nodes = analog_inputs[field] if isinstance(analog_inputs[field], list) else [analog_inputs[field]]
            if len(nodes) != width:
                raise SimError(f"din field {field} takes {width} nodes, not {len(nodes)}")
            for k, node in enumerate(nodes):
                names[first + k] = f"d_{node}"
                bridged.append(node)
        elif field in registers:
            for k, bit in enumerate(_bits(registers[field], width)):
                names[first + k] = "d_one" if bit else "d_zero"
        else:
            raise SimError(f"din field {field} has neither a node nor a register value")
    unknown = set(registers) - set(din)
    if unknown or set(drivers) - set(dout):
        raise SimError(f"no such field: {', '.join(sorted(unknown | (set(drivers) - set(dout))))}")

    outputs = [f"o_{k}" for k in range(sum(width for _, width in dout.values()))]
    lines = ["* logic", "vlogic_one logic_one 0 {vdd}", "vlogic_zero logic_zero 0 0",
             ".model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)",
             ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p input_load=1f)",
             ".model logic_out_high dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=10p t_fall=10p input_load=1f)",
             f'.model lovat_cosim d_cosim simulation="{LIBRARY}" delay=10p queue_size=256',
             "alogic_consts [logic_one logic_zero] [d_one d_zero] logic_in"]
    lines += _wrap("alogic_in", [bridged, [f"d_{node}" for node in bridged]], "logic_in")
    lines += _wrap("alogic", [names, outputs], "null lovat_cosim")
    for field, (cell, nodes) in drivers.items():
        first, width = dout[field]
        if len(nodes) != width:
            raise SimError(f"dout field {field} drives {width} nodes, not {len(nodes)}")
        start = (initial or {}).get(field, 0)
        for level, model in ((0, "logic_out"), (1, "logic_out_high")):
            bits = [k for k in range(width) if (start >> k) & 1 == level]
            if bits:
                lines += _wrap(f"alogic_{field}_{level}", [[outputs[first + k] for k in bits], [f"a_{nodes[k]}" for k in bits]], model)
        lines += [f"xdrive_{node} vss vdd a_{node} {node} {cell}" for node in nodes]
    return "\n".join(lines) + "\n"


def _wrap(name, vectors, tail):
    """One XSPICE instance with long vectors, eight nodes a line."""
    lines = [name]
    for vector in vectors:
        chunks = [vector[k:k + 8] for k in range(0, len(vector), 8)] or [[]]
        for index, chunk in enumerate(chunks):
            lines.append("+ " + ("[" if index == 0 else "") + " ".join(chunk) + ("]" if index == len(chunks) - 1 else ""))
    lines.append(f"+ {tail}")
    return lines
