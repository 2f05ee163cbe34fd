"""d_cosim generator on a small known netlist."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from naicap import cosim
from naicap.cosim import CosimError

CASES = Path(__file__).parent / "cases" / "cosim"

# total capacitance of two pins and one inner net, in the flow's SPEF form
SMALL_SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "naicap_ctrl"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 PHI1
*2 GAIN[4]
*3 net2

*PORTS
PHI1 I
GAIN[4] O

*D_NET *1 0.0096
*CONN
*P *1 I
*END

*D_NET *2 0.0043
*CONN
*P *2 O
*END

*D_NET *3 0.0120
*CONN
*END
"""
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PORT_LINE = (".subckt naicap_ctrl RSTN SCLK SDI CSN PHI1 GAIN_4 GAIN_3 GAIN_2 GAIN_1 GAIN_0 "
             "OSIGN OFS_3 OFS_2 OFS_1 OFS_0 RST SDO VDD VSS params: vdd={vdd}")


def library():
    return (KIT / cosim.gates.CELL_SPICE).read_text()


def models():
    return [KIT / model for model in cosim.CELL_VERILOG]


def generate(tmp_path, netlist=None, spef=None):
    netlist = netlist or CASES / "small_ctrl.v"
    deck = cosim.generate(netlist, tmp_path, library(), models(), spef).read_text()
    return deck, (tmp_path / f"{cosim.WRAPPER}.v").read_text()


def vector(deck, instance):
    """Node lists in brackets on one XSPICE instance line."""
    line = next(line for line in deck.splitlines() if line.startswith(instance + " "))
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def test_port_order_and_vector_widths(tmp_path):
    deck, wrapper = generate(tmp_path)
    assert PORT_LINE in deck.splitlines()
    assert "input  wire [4:0] logic_in," in wrapper
    assert "output wire [12:0] logic_out" in wrapper
    assert [len(nodes) for nodes in vector(deck, "ain")] == [5, 5]
    assert [len(nodes) for nodes in vector(deck, "alogic")] == [5, 13]
    assert [len(nodes) for nodes in vector(deck, "aout")] == [11, 11]
    assert vector(deck, "aoutinv") == [["gain_1_d", "ofs_2_d"], ["gain_1_a", "ofs_2_a"]]
    assert vector(deck, "alogic")[0] == ["rstn_d", "sclk_d", "sdi_d", "csn_d", "phi1_d"]
    assert vector(deck, "alogic")[1][-3:] == ["rst_d", "sdo_d", "unknown_d"]
    assert 'sim_args=["$ROOT/' not in deck
    assert (tmp_path / "naicap_ctrl.vvp").is_file()


def test_wrapper_maps_each_bit_in_icarus(tmp_path):
    generate(tmp_path)
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "small_ctrl_tb", "-o", str(image),
                    str(CASES / "small_ctrl_tb.v"), str(tmp_path / f"{cosim.WRAPPER}.v"),
                    str(CASES / "small_ctrl.v"), *map(str, models())],
                   check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                            text=True).stdout
    print(output)
    assert "failures = 0" in output.splitlines()
    assert "FAIL" not in output


def test_pin_cells_follow_the_netlist(tmp_path):
    deck, _ = generate(tmp_path)
    lines = deck.splitlines()
    assert "xin_phi1 phi1_rx PHI1 VDD VSS sg13g2_buf_4" in lines
    assert "xin_rstn rstn_rx RSTN VDD VSS sg13g2_buf_1" in lines
    assert "xout_gain_3 GAIN_3 gain_3_a VDD VSS sg13g2_buf_2" in lines
    assert "xout_rst RST rst_a VDD VSS sg13g2_buf_1" in lines
    assert "xout_sdo SDO sdo_a VDD VSS sg13g2_buf_1" in lines

    # an inverter on the pin gets the stand-in cell
    assert f"xout_gain_0 GAIN_0 gain_0_a VDD VSS {cosim.DEFAULT_DRIVER}" in lines
    assert f"xin_csn csn_rx CSN VDD VSS {cosim.DEFAULT_RECEIVER}" in lines
    assert len(re.findall(r"^\.subckt sg13g2_buf_4 ", deck, re.M)) == 1


def test_wire_loads_from_spef(tmp_path):
    spef = tmp_path / "small_ctrl.spef"
    spef.write_text(SMALL_SPEF)
    deck, _ = generate(tmp_path / "out", spef=spef)
    lines = deck.splitlines()
    assert "cw_phi1 PHI1 VSS 9.6e-15" in lines
    assert "cw_gain_4 GAIN_4 VSS 4.3e-15" in lines
    assert not any(line.startswith("cw_rst ") for line in lines)


def test_image_is_named_from_the_root(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "ROOT", tmp_path)
    deck, _ = generate(tmp_path / "build/flow")
    assert 'sim_args=["$ROOT/build/flow/naicap_ctrl.vvp"]' in deck


def write(tmp_path, text):
    path = tmp_path / "garbled.v"
    path.write_text(text)
    return path


def small():
    return (CASES / "small_ctrl.v").read_text()


def test_outputs_in_reset(tmp_path):
    levels = cosim.reset_state("naicap_ctrl", CASES / "small_ctrl.v", models(), tmp_path)
    assert [port for port, level in levels.items() if level] == ["GAIN[1]", "OFS[2]"]
    assert levels["SDO"] == 0


def test_output_unknown_in_reset_fails(tmp_path):
    text = small().replace(".RESET_B(net1),", ".RESET_B(1'b1),")
    with pytest.raises(CosimError, match="unknown with RSTN low: OFS.0., RST"):
        generate(tmp_path / "out", write(tmp_path, text))


def test_missing_output_port_fails(tmp_path):
    text = small().replace(" output [3:0] OFS;\n", " output [2:0] OFS;\n")
    with pytest.raises(CosimError, match="outputs"):
        generate(tmp_path / "out", write(tmp_path, text))


def test_swapped_direction_fails(tmp_path):
    text = small().replace(" input SDI;\n", " output SDI;\n")
    with pytest.raises(CosimError, match="inputs"):
        generate(tmp_path / "out", write(tmp_path, text))


def test_cut_netlist_fails(tmp_path):
    text = small()[: small().index("sg13g2_buf_1 output7")]
    with pytest.raises(CosimError):
        generate(tmp_path / "out", write(tmp_path, text))


def test_garbled_instance_fails(tmp_path):
    text = small().replace("sg13g2_buf_1 output9 (.A(SCLK),", "sg13g2_buf_1 output9 .A(SCLK),")
    with pytest.raises(CosimError):
        generate(tmp_path / "out", write(tmp_path, text))


def test_cell_unknown_to_icarus_fails(tmp_path):
    text = small().replace("sg13g2_buf_1 output9 (", "sg13g2_buf_9 output9 (")
    with pytest.raises(CosimError, match="iverilog"):
        generate(tmp_path / "out", write(tmp_path, text))


def test_missing_netlist_fails(tmp_path, capsys):
    assert cosim.main(["--netlist", str(tmp_path / "none.v"), "--out", str(tmp_path)]) == 1
    assert "cosim:" in capsys.readouterr().err
    assert not (tmp_path / "naicap_ctrl.spice").exists()


def test_garbled_spef_fails(tmp_path):
    spef = tmp_path / "garbled.spef"
    spef.write_text(SMALL_SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(CosimError, match="C_UNIT"):
        generate(tmp_path / "out", spef=spef)


def test_netlist_without_sdo_fails(tmp_path):
    text = small().replace("    OFS,\n    SDO);\n", "    OFS);\n").replace(" output SDO;\n", "")
    text = text.replace(" sg13g2_buf_1 output11 (.A(net3),\n    .X(SDO));\n", "")
    with pytest.raises(CosimError, match="outputs .* differ"):
        generate(tmp_path / "out", write(tmp_path, text))
