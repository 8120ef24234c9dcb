import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
MN0 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
"""

PORTS = "clk, en, bottom_plate, bias_on, run, ready, mode, VDD, VSS"


def block(body, ports=PORTS):
    return f"module bh_seq ({ports});\n{body}\nendmodule\n"


# each port on a cell, a clock dummy load with its output left out, and a fill cell
BODY = """\
 sg13g2_buf_1 u1 (.A(clk), .X(bias_on), .VDD(VDD), .VSS(VSS));
 sg13g2_buf_1 u2 (.A(en), .X(run), .VDD(VDD), .VSS(VSS));
 sg13g2_inv_1 u3 (.A(bottom_plate), .Y(mode), .VDD(VDD), .VSS(VSS));
 sg13g2_inv_1 u4 (.A(bias_on), .Y(ready), .VDD(VDD), .VSS(VSS));
 sg13g2_inv_1 clkload0 (.VDD(VDD), .A(clk), .VSS(VSS));
 sg13g2_fill_1 FILLER_0 (.VDD(VDD), .VSS(VSS));
"""


def run(tmp_path, verilog):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "block.v").write_text(verilog)
    out = tmp_path / "bh_seq.spice"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "seq_spice.py"), str(tmp_path / "block.v"),
                             str(tmp_path / "kit.spice"), str(out)], capture_output=True, text=True)
    return result, out


def test_port_order_of_the_subcircuit(tmp_path):
    result, out = run(tmp_path, block(BODY))
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert ".subckt bh_seq vdd vss clk en bottom_plate bias_on run ready mode" in lines


def test_dummy_load_output_gets_a_node_of_its_own(tmp_path):
    result, out = run(tmp_path, block(BODY))
    assert result.returncode == 0, result.stderr
    assert "xclkload0 nc_clkload0_y clk vdd vss sg13g2_inv_1" in out.read_text().splitlines()


def test_missing_input_pin_fails(tmp_path):
    body = BODY.replace(" sg13g2_inv_1 clkload0 (.VDD(VDD), .A(clk), .VSS(VSS));",
                        " sg13g2_inv_1 clkload0 (.VDD(VDD), .Y(n1), .VSS(VSS));")
    result, _ = run(tmp_path, block(body))
    assert result.returncode != 0
    assert "clkload0 has pins" in result.stderr


def test_block_without_mode_fails(tmp_path):
    body = BODY.replace(".Y(mode)", ".Y(n2)")
    result, _ = run(tmp_path, block(body, PORTS.replace(", mode", "")))
    assert result.returncode != 0
    assert "expected" in result.stderr
