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


def test_swapped_bits_read_16384():
    # channel A only: 8192 codes with TAP bits 0 and 1 unequal (8 TAP x 4 HYST x 2 FLAG x 2 SPEED
    # x 64 of TAP2, EN2 and FLAG2), two sel bits wrong in each
    assert logic.check_failures(case("logic_check_swapped.txt")) == 8192 * 2


def test_subtracted_shift_reads_23040():
    # both channels, each in its own tap_channel: its flag 1 and HYST 1 to 3 are 96 of its 256
    # codes, each with 64 of the other channel's; 84 x 64 select TAP - HYST (two sel bits wrong),
    # and 12 x 64 with TAP below HYST select nothing (the wanted sel bit wrong)
    assert logic.check_failures(case("logic_check_subtracts.txt")) == 2 * (84 * 64 * 2 + 12 * 64 * 1)


def test_channel_b_from_tap_reads_30720():
    # channel B decoded from TAP: TAP + HYST*FLAG2 against TAP2 + HYST*FLAG2, wrong wherever
    # TAP and TAP2 differ, 240 of their 256 pairs, at each of the 64 codes of HYST, FLAG, SPEED,
    # EN2 and FLAG2: 15360 codes, two sel2 bits wrong in each (both indices within 0 to 18);
    # channel A, fast2 and on2 right
    assert logic.check_failures(case("logic_check_tap2_from_tap.txt")) == 240 * 64 * 2


def test_reset_reads_25_unknown():
    # the netlist without XFASTB: fastb undriven at each of the 25 codes; fast2 = AND(EN2, SPEED)
    # and its inverter take nothing from fastb
    assert logic.reset_unknown(case("logic_reset_fastb_unknown.txt")) == 25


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
    text = case("logic_check_clean.txt").replace("checks = 720896", "checks = 360448")
    with pytest.raises(logic.BenchError, match="360448"):
        logic.check_failures(text)


def test_more_failures_than_checks_fails():
    text = case("logic_check_clean.txt").replace("failures = 0", "failures = 720897")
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
    # failures: RTL 0, mapped 16384, netlist 0; unknown: mapped 25, netlist 0
    fake_runs(monkeypatch, {"rtl": "logic_check_clean.txt", "mapped": "logic_check_swapped.txt",
                            "netlist": "logic_check_clean.txt", "mapped_reset": "logic_reset_fastb_unknown.txt",
                            "netlist_reset": "logic_reset_clean.txt"})
    assert logic.bench(str(tmp_path)) == (16384, 25)
    # the other way round
    fake_runs(monkeypatch, {"rtl": "logic_check_clean.txt", "mapped": "logic_check_clean.txt",
                            "netlist": "logic_check_swapped.txt", "mapped_reset": "logic_reset_clean.txt",
                            "netlist_reset": "logic_reset_fastb_unknown.txt"})
    assert logic.bench(str(tmp_path)) == (16384, 25)
    # RTL and both netlists at fault
    fake_runs(monkeypatch, {"rtl": "logic_check_swapped.txt", "mapped": "logic_check_swapped.txt",
                            "netlist": "logic_check_swapped.txt", "mapped_reset": "logic_reset_fastb_unknown.txt",
                            "netlist_reset": "logic_reset_fastb_unknown.txt"})
    assert logic.bench(str(tmp_path)) == (3 * 16384, 2 * 25)
    # channel A's fault in the RTL and mapping, channel B's in the netlist
    fake_runs(monkeypatch, {"rtl": "logic_check_swapped.txt", "mapped": "logic_check_swapped.txt",
                            "netlist": "logic_check_tap2_from_tap.txt", "mapped_reset": "logic_reset_clean.txt",
                            "netlist_reset": "logic_reset_clean.txt"})
    assert logic.bench(str(tmp_path)) == (2 * 16384 + 30720, 0)


def test_garbled_run_prints_no_figure(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, {"rtl": "logic_check_clean.txt", "mapped": "logic_check_garbled.txt",
                            "netlist": "logic_check_clean.txt", "mapped_reset": "logic_reset_clean.txt",
                            "netlist_reset": "logic_reset_clean.txt"})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as e:
        logic.main()
    assert e.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["RTL", "CHANNEL_RTL"])
def test_missing_rtl_fails(monkeypatch, tmp_path, name):
    # tap_decode and the tap_channel it instantiates: either one missing stops the bench
    monkeypatch.setattr(logic.shutil, "which", lambda tool: tool)
    monkeypatch.setattr(logic, name, str(tmp_path / "missing.sv"))
    with pytest.raises(logic.BenchError, match="missing .*missing.sv"):
        logic.bench(str(tmp_path))


def test_missing_tool_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, str(REPO / "benches" / "logic.py")], cwd=REPO, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "not found" in r.stderr
    assert r.stdout == ""


# SPICE TO VERILOG
PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}
PORTS = ["TAP0", "HYST1", "FLAG", "SPEED", "TAP2", "TAP2_3", "EN2", "FLAG2", "SEL0", "SEL2", "SEL18",
         "SEL2_18", "SEL2_0", "FASTB", "FAST2B", "ON2B", "VDDA", "VSS"]


def test_netlist_to_verilog():
    text = logic.spice_to_verilog(case("logic_netlist.sp"), PINS, PORTS)
    assert "    sg13g2_inv_1 \\XFASTB (.Y(fastb), .A(speed));" in text
    assert "    sg13g2_inv_1 \\XN1 (.Y(\\N1 ), .A(tap[0]));" in text
    assert "    sg13g2_inv_1 \\XSEL0 (.Y(sel[0]), .A(\\N1 ));" in text
    assert "    sg13g2_nand2_1 \\XSEL18 (.Y(sel[18]), .A(hyst[1]), .B(flag));" in text
    # channel A's bit 2 against channel B's buses
    assert "    sg13g2_inv_1 \\XN2 (.Y(\\N2 ), .A(tap2[3]));" in text
    assert "    sg13g2_nand2_1 \\XSEL2 (.Y(sel[2]), .A(tap[2]), .B(\\N2 ));" in text
    assert "    sg13g2_nand2_1 \\XSEL2_18 (.Y(sel2[18]), .A(hyst[1]), .B(flag2));" in text
    assert "    sg13g2_inv_1 \\XSEL2_0 (.Y(sel2[0]), .A(\\N2 ));" in text
    assert "    sg13g2_nand2_1 \\XFAST2B (.Y(fast2b), .A(speed), .B(en2));" in text
    assert "    sg13g2_inv_1 \\XON2B (.Y(on2b), .A(en2));" in text
    assert text.count("sg13g2_inv_1 ") == 6
    assert text.count("sg13g2_nand2_1 ") == 4
    assert "    wire \\N1 ;" in text
    assert "    wire \\N2 ;" in text
    # the RTL's ports, whatever subset the netlist names
    assert ("module tap_decode (tap, hyst, flag, speed, tap2, en2, flag2, sel, sel2,\n"
            "                   fast, fastb, fast2, fast2b, on2, on2b);") in text
    assert "    input [3:0] tap, tap2;" in text
    assert "    output [18:0] sel, sel2;" in text
    assert "    output fast, fastb, fast2, fast2b, on2, on2b;" in text


def test_every_port_is_an_rtl_bit():
    # the mapper's ports, each to its own bit of the RTL, none left as an inner net
    ports = [p for p in logic.mapper().PORTS if p not in ("VDDA", "VSS")]
    nets = [logic.verilog_net(p) for p in ports]
    assert not [n for n in nets if n.startswith("\\")]
    assert len(set(nets)) == len(ports) == 14 + 44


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
