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


def test_block_starts_each_driven_bit_at_its_reset_level():
    text = cosim.block({"preset": 5}, {"rst_n": "rst", "ref_clk": "ref"}, {"fine": ("BUFx2_ASAP7_75t_L", ["f0", "f1", "f2"])}, WRAPPER,
                       initial={"fine": 0b101})
    high = text.split("alogic_fine_1\n")[1].split("logic_out_high")[0].replace("\n+ ", " ")
    low = text.split("alogic_fine_0\n")[1].split("logic_out")[0].replace("\n+ ", " ")
    assert "[o_0 o_2] [a_f0 a_f2]" in high and "[o_1] [a_f1]" in low
    assert "out_undef=0 " in text and "out_undef={vdd}" in text
