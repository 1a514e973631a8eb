import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def pytest_configure(config):
    config.addinivalue_line("markers", "smoke: runs ngspice, Icarus or Yosys on the kit; fails if a tool or the kit is missing")
