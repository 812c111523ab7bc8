import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "dc_deck.py"

DECK = """* a co-simulated deck
.param vdd=1.8
.subckt top vdd vss a y
xblock vdd vss a y block
.ends top
.model to_logic adc_bridge in_low=0.7 in_high=1.1
.model to_wire dac_bridge out_low=0 out_high={vdd}
.model host d_cosim simulation="ivlng" sim_args=["host.vvp"]
ainputs [y] [d_y] to_logic
atick [d_tick] tick_source
ahost [d_tick d_y]
+ [d_a d_b] host
aoutputs [d_a d_b] [c_a c_b] to_wire
rload c_a a 1k
.control
tran 1u 1m
.endc
.end
"""


def derive(tmp_path, *options, control=".control\ndc vx 0 {top} 0.1\n.endc\n"):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "sweep.ctl").write_text(control)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.sp"), str(tmp_path / "sweep.ctl"),
                             str(tmp_path / "out.sp"), *options], capture_output=True, text=True)
    text = (tmp_path / "out.sp").read_text() if result.returncode == 0 else ""
    return result, text


def test_bridges_become_sources_and_the_control_is_replaced(tmp_path):
    result, text = derive(tmp_path, "top=0.5")
    assert result.returncode == 0, result.stderr
    lines = text.splitlines()
    assert "vaoutputs_c_a c_a 0 0" in lines and "vaoutputs_c_b c_b 0 0" in lines
    assert not any(line.lower().startswith("a") for line in lines)
    assert "dc vx 0 0.5 0.1" in lines and "tran 1u 1m" not in text
    assert lines[-1] == ".end" and text.count(".control") == 1
    assert lines.index("rload c_a a 1k") > lines.index("vaoutputs_c_b c_b 0 0")


def test_malformed_bridge_instance_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK.replace("aoutputs [d_a d_b] [c_a c_b] to_wire", "aoutputs d_a c_a to_wire"))
    (tmp_path / "sweep.ctl").write_text(".control\nop\n.endc\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.sp"), str(tmp_path / "sweep.ctl"),
                             str(tmp_path / "out.sp")], capture_output=True, text=True)
    assert result.returncode != 0 and "aoutputs" in result.stderr


def test_drop_removes_an_instance_and_an_unknown_one_fails(tmp_path):
    result, text = derive(tmp_path, "top=1", "drop:xlogic=1")
    assert result.returncode != 0 and "xlogic" in result.stderr
    (tmp_path / "run.sp").write_text(DECK.replace("rload c_a a 1k", "rload c_a a 1k\nxlogic d_a d_b logic"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.sp"), str(tmp_path / "sweep.ctl"),
                             str(tmp_path / "out.sp"), "top=1", "drop:xlogic=1"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "xlogic" not in (tmp_path / "out.sp").read_text() and "rload c_a a 1k" in (tmp_path / "out.sp").read_text()


def test_tie_and_off(tmp_path):
    result, text = derive(tmp_path, "top=1", "tie:c_b={vdd}", "off:xblock=vdd", "off:xblock=y")
    assert result.returncode == 0, result.stderr
    lines = text.splitlines()
    assert "vaoutputs_c_b c_b 0 {vdd}" in lines and "vaoutputs_c_a c_a 0 0" in lines
    assert "xblock vdd_xblock_off vss a y_xblock_off block" in lines
    assert "vxblock_vdd_off vdd_xblock_off 0 0" in lines and "vxblock_y_off y_xblock_off 0 0" in lines


def test_included_control_files_are_read_in(tmp_path):
    (tmp_path / "more.inc").write_text("set wr_vecnames\n")
    result, text = derive(tmp_path, control=".control\n.include more.inc\nop\n.endc\n")
    assert result.returncode == 0, result.stderr
    assert "set wr_vecnames" in text.splitlines()


def test_unknown_tie_fails(tmp_path):
    result, _ = derive(tmp_path, "top=1", "tie:c_z=1")
    assert result.returncode != 0 and "c_z" in result.stderr


def test_unknown_instance_or_node_fails(tmp_path):
    assert derive(tmp_path, "top=1", "off:xnone=vdd")[0].returncode != 0
    assert derive(tmp_path, "top=1", "off:xblock=vcc")[0].returncode != 0


def test_missing_placeholder_value_fails(tmp_path):
    result, _ = derive(tmp_path)
    assert result.returncode != 0 and "top" in result.stderr


def test_missing_deck_fails(tmp_path):
    (tmp_path / "sweep.ctl").write_text(".control\n.endc\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.sp"), str(tmp_path / "sweep.ctl"),
                             str(tmp_path / "out.sp")], capture_output=True, text=True)
    assert result.returncode != 0
