"""The chatter bench's noise generator: deterministic, unit rms, and seed 7 still the first noise."""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("chatter_noise", ROOT / "benches" / "chatter_noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)


def test_seed_7_is_the_first_noise_scaled():
    # the first corners of the 2 mV rms waveform that the bench used before it took {seed} and {rms}
    first_volts = [0.0, -0.000627, 0.001253, -0.000554, -0.000772, -0.002278, -0.000522, 0.002724]
    unit = [v for _, v in noise.corners(7)[:len(first_volts)]]
    assert all(abs(2e-3 * u - v) <= 0.5e-6 for u, v in zip(unit, first_volts))


def test_every_seed_has_unit_rms_and_1_ns_corners():
    for seed in noise.SEEDS:
        points = noise.corners(seed)
        assert all(abs(b[0] - a[0] - 1.0) < 1e-12 for a, b in zip(points, points[1:]))
        assert points[-1][0] == noise.LENGTH_NS
        assert abs(noise.interpolated_rms([v for _, v in points]) - 1.0) < 0.03


def test_chain_gives_gain_to_the_chosen_seed_only(tmp_path):
    out = tmp_path / "noise.inc"
    subprocess.run([sys.executable, str(ROOT / "benches" / "chatter_noise.py"), str(out)], check=True, capture_output=True)
    text = out.read_text()
    assert text == (ROOT / "benches" / "chatter_noise.inc").read_text()
    chain = re.findall(r"(?m)^ENZ(\d+) (\S+) (\S+) NZ(\d+) 0 \{1e-3\*rms\*\(seed == (\d+)\)\}$", text)
    assert [int(c[0]) for c in chain] == list(noise.SEEDS)
    assert all(c[0] == c[3] == c[4] for c in chain)
    # RAIL to RAMP through one VCVS a seed, in series
    assert chain[0][1] == "RAIL" and chain[-1][2] == "RAMP"
    assert all(a[2] == b[1] for a, b in zip(chain, chain[1:]))
    assert float(re.search(r"\.param noise_ns=(\S+)", text)[1]) == noise.LENGTH_NS
