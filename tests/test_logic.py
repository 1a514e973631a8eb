import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
_spec = importlib.util.spec_from_file_location("logic_bench", REPO / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


# KNOWN ANSWERS
def test_clean_run_reads_zero():
    assert logic.check_failures(case("logic_check_clean.txt")) == 0


def test_swapped_bits_read_512():
    # 128 codes with TAP bits 0 and 1 unequal (8 TAP x 4 HYST x 2 FLAG x 2 SPEED), two sel and
    # two selb bits wrong in each
    assert logic.check_failures(case("logic_check_swapped.txt")) == 512


def test_subtracted_shift_reads_360():
    # FLAG 1 and HYST 1 to 3: 96 codes; 84 select TAP - HYST (four bits wrong), and 12 with TAP
    # below HYST select nothing (the wanted sel and selb bits wrong)
    assert logic.check_failures(case("logic_check_subtracts.txt")) == 84 * 4 + 12 * 2


def test_reset_reads_12_unknown():
    # fastb unknown at each of the 12 codes
    assert logic.reset_unknown(case("logic_reset_fastb_unknown.txt")) == 12


# REFUSALS
def test_missing_summary_fails():
    with pytest.raises(logic.BenchError, match="0 summary lines"):
        logic.check_failures(case("logic_check_cut.txt"))


def test_garbled_summary_fails():
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.check_failures(case("logic_check_garbled.txt"))


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.check_failures("")
    with pytest.raises(logic.BenchError):
        logic.reset_unknown("")


def test_two_summaries_fail():
    text = case("logic_check_clean.txt")
    with pytest.raises(logic.BenchError, match="2 summary lines"):
        logic.check_failures(text + text)


def test_short_run_fails():
    # half the codes checked
    text = case("logic_check_clean.txt").replace("checks = 10240", "checks = 5120")
    with pytest.raises(logic.BenchError, match="5120"):
        logic.check_failures(text)


def test_more_failures_than_checks_fails():
    text = case("logic_check_clean.txt").replace("failures = 0", "failures = 10241")
    with pytest.raises(logic.BenchError, match="exceeds"):
        logic.check_failures(text)


def test_reset_summary_not_taken_for_check():
    with pytest.raises(logic.BenchError):
        logic.check_failures(case("logic_reset_fastb_unknown.txt"))
    with pytest.raises(logic.BenchError):
        logic.reset_unknown(case("logic_check_clean.txt"))


def fake_runs(monkeypatch, runs):
    monkeypatch.setattr(logic, "gate_netlist", lambda path: None)
    monkeypatch.setattr(logic, "signed_netlist", lambda path: "netlist.sp")
    monkeypatch.setattr(logic, "simulate", lambda name, sources, work: case(runs[name]))


def test_sum_of_runs(monkeypatch, tmp_path):
    # failures: RTL 0, mapped 512, netlist 0; unknown: mapped 12, netlist 0
    fake_runs(monkeypatch, {"rtl": "logic_check_clean.txt", "mapped": "logic_check_swapped.txt",
                            "netlist": "logic_check_clean.txt", "mapped_reset": "logic_reset_fastb_unknown.txt",
                            "netlist_reset": "logic_reset_clean.txt"})
    assert logic.bench(str(tmp_path)) == (512, 12)
    # the other way round
    fake_runs(monkeypatch, {"rtl": "logic_check_clean.txt", "mapped": "logic_check_clean.txt",
                            "netlist": "logic_check_swapped.txt", "mapped_reset": "logic_reset_clean.txt",
                            "netlist_reset": "logic_reset_fastb_unknown.txt"})
    assert logic.bench(str(tmp_path)) == (512, 12)
    # RTL and both netlists at fault
    fake_runs(monkeypatch, {"rtl": "logic_check_swapped.txt", "mapped": "logic_check_swapped.txt",
                            "netlist": "logic_check_swapped.txt", "mapped_reset": "logic_reset_fastb_unknown.txt",
                            "netlist_reset": "logic_reset_fastb_unknown.txt"})
    assert logic.bench(str(tmp_path)) == (1536, 24)


def test_garbled_run_prints_no_figure(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, {"rtl": "logic_check_clean.txt", "mapped": "logic_check_garbled.txt",
                            "netlist": "logic_check_clean.txt", "mapped_reset": "logic_reset_clean.txt",
                            "netlist_reset": "logic_reset_clean.txt"})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as e:
        logic.main()
    assert e.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out


def test_missing_tool_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, str(REPO / "benches" / "logic.py")], cwd=REPO, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "not found" in r.stderr
    assert r.stdout == ""


# SPICE TO VERILOG
PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}
PORTS = ["TAP0", "HYST1", "FLAG", "SPEED", "SEL0", "SEL18", "FASTB", "VDDA", "VSS"]


def test_netlist_to_verilog():
    text = logic.spice_to_verilog(case("logic_netlist.sp"), PINS, PORTS)
    assert "    sg13g2_inv_1 \\XFASTB (.Y(fastb), .A(speed));" in text
    assert "    sg13g2_inv_1 \\XN1 (.Y(\\N1 ), .A(tap[0]));" in text
    assert "    sg13g2_inv_1 \\XSEL0 (.Y(sel[0]), .A(\\N1 ));" in text
    assert "    sg13g2_nand2_1 \\XSEL18 (.Y(sel[18]), .A(hyst[1]), .B(flag));" in text
    assert text.count("sg13g2_inv_1 ") == 3
    assert "    wire \\N1 ;" in text
    # the RTL's ports, whatever subset the netlist names
    assert "module tap_decode (tap, hyst, flag, speed, sel, selb, fast, fastb);" in text
    assert "    output [18:0] sel, selb;" in text


@pytest.mark.parametrize("old, new, error", [
    ("TAP0 HYST1 FLAG", "TAP0 FLAG HYST1", "ports"),
    ("C1 N1 VSS 1f", "R1 N1 VSS 1", "not a kit cell"),
    ("XSEL0 SEL0 N1 VDDA VSS", "XSEL0 SEL0 N1 VSS VSS", "VDD on VSS"),
    ("XSEL0 SEL0 N1 VDDA VSS", "XSEL0 SEL0 VDDA VDDA VSS", "tied to VDDA"),
    ("XSEL0 SEL0 N1 VDDA VSS sg13g2_inv_1", "XSEL0 SEL0 N1 VDDA VSS sg13g2_inv_2", "not a kit cell"),
    ("XSEL0 SEL0 N1 VDDA VSS", "XSEL0 SEL0 VDDA VSS", "not a kit cell"),
    (".ends tap_decode", "", "no complete"),
    (".subckt tap_decode", ".subckt tap_decoder", "no complete"),
])
def test_bad_netlist_fails(old, new, error):
    text = case("logic_netlist.sp")
    assert old in text
    with pytest.raises(logic.BenchError, match=error):
        logic.spice_to_verilog(text.replace(old, new), PINS, PORTS)


def test_two_netlists_fail():
    text = case("logic_netlist.sp")
    with pytest.raises(logic.BenchError, match="two"):
        logic.spice_to_verilog(text + text, PINS, PORTS)


# REAL RUN
@pytest.mark.smoke
def test_bench_end_to_end(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_NETLIST", None)
    r = subprocess.run([sys.executable, str(REPO / "benches" / "logic.py")], cwd=REPO, env=env,
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stderr
    assert r.stdout == "failures = 0\nunknown = 0\n"
    assert (tmp_path / "tap_decode_mapped.v").is_file()
    assert (tmp_path / "netlist_source.txt").read_text().strip().endswith("cells/tap_decode.sp")
