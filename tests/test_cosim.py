import re

import pytest

from sim import cosim, spice

WRAPPER = """
module lovat_cosim #(parameter int NI = 6, parameter int NO = 4) ();
  localparam int DIN_RST_N = 0;
  localparam int DIN_REF_CLK = 1;
  localparam int DIN_PRESET = 2;
  localparam int DOUT_FINE = 0;
  localparam int DOUT_LOCK = 3;
endmodule
"""


def test_fields_take_widths_from_the_next_offset():
    assert cosim.fields("DIN", WRAPPER) == {"rst_n": (0, 1), "ref_clk": (1, 1), "preset": (2, 4)}
    assert cosim.fields("DOUT", WRAPPER) == {"fine": (0, 3), "lock": (3, 1)}


def test_block_places_register_bits_least_first():
    text = cosim.block({"preset": 5}, {"rst_n": "rst", "ref_clk": "ref"}, {"fine": ("BUFx2_ASAP7_75t_L", ["f0", "f1", "f2"])}, WRAPPER)
    logic = text.split("alogic\n")[1]
    assert "[d_rst d_ref d_one d_zero d_one d_zero]" in logic.replace("\n+ ", " ")
    assert "xdrive_f2 vss vdd a_f2 f2 BUFx2_ASAP7_75t_L" in text


def test_block_refuses_wrong_widths_missing_fields_and_unknown_names():
    with pytest.raises(spice.SimError):
        cosim.block({"preset": 16}, {"rst_n": "rst", "ref_clk": "ref"}, {}, WRAPPER)
    with pytest.raises(spice.SimError):
        cosim.block({}, {"rst_n": "rst", "ref_clk": "ref"}, {}, WRAPPER)
    with pytest.raises(spice.SimError):
        cosim.block({"preset": 1, "other": 1}, {"rst_n": "rst", "ref_clk": "ref"}, {}, WRAPPER)
    with pytest.raises(spice.SimError):
        cosim.block({"preset": 1}, {"rst_n": "rst", "ref_clk": "ref"}, {"fine": ("BUFx2_ASAP7_75t_L", ["f0"])}, WRAPPER)
    with pytest.raises(spice.SimError):
        cosim.fields("DIN", "module nothing; endmodule")


GEARED = WRAPPER.replace("NI = 6", "NI = 19").replace("  localparam int DOUT_FINE", """  localparam int DIN_GEAR_KP = 6;
  localparam int DIN_GEAR_KI = 8;
  localparam int DIN_GEAR_CYCLES = 11;
  localparam int DOUT_FINE""")


def _din(text):
    return text.split("alogic\n")[1].replace("\n+ ", " ").split("[")[1].split("]")[0].split()


def test_block_fills_the_gear_fields_with_their_reset_values():
    bits = lambda value, width: ["d_one" if (value >> k) & 1 else "d_zero" for k in range(width)]
    wanted = bits(1, 2) + bits(3, 3) + bits(64, 8)
    assert _din(cosim.block({"preset": 0}, {"rst_n": "rst", "ref_clk": "ref"}, {}, GEARED))[6:] == wanted
    # a deck that sets one keeps its own value, and a wrapper without the gear takes none
    assert _din(cosim.block({"preset": 0, "gear_kp": 2}, {"rst_n": "rst", "ref_clk": "ref"}, {}, GEARED))[6:8] == bits(2, 2)
    assert len(_din(cosim.block({"preset": 0}, {"rst_n": "rst", "ref_clk": "ref"}, {}, WRAPPER))) == 6


def test_gear_defaults_are_the_register_reset_values():
    text = (spice.ROOT / "rtl" / "lovat_regs.sv").read_text()
    loop = int(re.search(r"LOOP_RESET\s*=\s*32'h([0-9a-f_]+);", text).group(1).replace("_", ""), 16)
    assert cosim.DEFAULTS == {"gear_kp": (loop >> 10) & 3, "gear_ki": (loop >> 12) & 7, "gear_cycles": loop >> 24}


def test_block_starts_each_driven_bit_at_its_reset_level():
    text = cosim.block({"preset": 5}, {"rst_n": "rst", "ref_clk": "ref"}, {"fine": ("BUFx2_ASAP7_75t_L", ["f0", "f1", "f2"])}, WRAPPER,
                       initial={"fine": 0b101})
    high = text.split("alogic_fine_1\n")[1].split("logic_out_high")[0].replace("\n+ ", " ")
    low = text.split("alogic_fine_0\n")[1].split("logic_out")[0].replace("\n+ ", " ")
    assert "[o_0 o_2] [a_f0 a_f2]" in high and "[o_1] [a_f1]" in low
    assert "out_undef=0 " in text and "out_undef={vdd}" in text


def test_logic_drives_its_reset_levels_before_the_first_clock(tmp_path):
    """With the reset held low from time 0 and the first reference edge at 2 ns, every driven line at 1 ns must stand
    at the logic's reset level. Before the library was built with --x-initial-edge, the bypass stayed low until the
    first reference edge, because the logic's flops never saw the reset."""
    from bench import loop

    if not cosim.LIBRARY.exists():
        pytest.fail(f"{cosim.LIBRARY} is missing; make cosim builds it")
    point = spice.corner("tt")
    folder = spice.prepare(tmp_path, point)
    tuned = {"band": 1, "tap": 70, "word": 46}
    levels = loop.reset_outputs(tuned)
    lines = {"bypass": ["bypass"], "ldo_en": ["ldo_en"], "restart": ["restart"], "band": ["band0", "band1"],
             "fine_t": [f"fine_t{k}" for k in range(7)], "fine_b": [f"fine_b{k}" for k in range(4)]}
    (folder / "logic.spice").write_text(cosim.block(
        loop.registers(tuned, 3, 2), {"rst_n": "rst_n", "ref_clk": "ref", "div_clk": "div_clk", "tdc_q": [f"q{k}" for k in range(40)]},
        {field: ("BUFx2_ASAP7_75t_L", nodes) for field, nodes in lines.items()}, initial={field: 0 for field in lines}))
    nodes = [node for group in lines.values() for node in group]
    deck = ["logic reset levels", ".include header.spice", ".include cells.spice", "vsup vdd 0 {vdd}", "vgnd vss 0 0",
            "vref_src ref_src 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)", "xref_drv vss vdd ref_src ref BUFx2_ASAP7_75t_L",
            "vrst rst_n 0 0", "vdiv div_clk 0 0"] + [f"vq{k} q{k} 0 0" for k in range(40)] + [
            ".include logic.spice", ".tran 2p 1.5n 0 10p", ".control", "run"] + [
            f"meas tran at_{node} find v({node}) at=1n" for node in nodes] + ["echo lovat_run_complete", "quit", ".endc", ".end"]
    (folder / "reset.sp").write_text("\n".join(deck) + "\n")
    found = spice.values(spice.run(folder / "reset.sp", folder, minutes=2))
    for field, group in lines.items():
        for k, node in enumerate(group):
            want = point.vdd if (levels[field] >> k) & 1 else 0.0
            assert abs(found[f"at_{node}"] - want) < 0.05 * point.vdd, (node, found[f"at_{node}"], want)
