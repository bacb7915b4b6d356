import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("reltol", ""):
        pytest.fail(f"ngspice failed on {deck.name}:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


@pytest.mark.parametrize("temperature", [-30, 27, 85])
def test_sensor_shot_noise_is_2qi(tmp_path, temperature):
    deck = (CASES / "sensor_noise.sp").read_text()
    deck = deck.replace("SENSOR", str(ROOT / "benches" / "sensor.spice")).replace("TEMPERATURE", str(temperature))
    (tmp_path / "deck.sp").write_text(deck)
    ngspice(tmp_path / "deck.sp", tmp_path)
    density = float(measure.column(measure.read_table(tmp_path / "density.txt"), "density")[0])
    assert density == pytest.approx(math.sqrt(2 * 1.602176634e-19 * 1e-9), rel=1e-3)


def test_return_ratio_of_a_known_loop(tmp_path):
    ngspice(CASES / "two_pole_loop.sp", tmp_path)
    figures = measure.loop_figures(measure.read_table(tmp_path / "loop.txt"), ["ideal"])
    gain = 1000 * 1e6 / (1e6 + 1e3)
    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / 1e6) / math.hypot(1, middle / 1.2e9)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e6) + math.atan(low / 1.2e9))
    assert figures["crossover_ideal_mhz"] == pytest.approx(low / 1e6, rel=0.01)
    assert figures["pm_ideal_deg"] == pytest.approx(expected, abs=0.5)


def test_zin_probe_reads_a_known_impedance(tmp_path):
    # 100 ohm in series with the capacitance that is 100 ohm at 50 MHz: |Z| = 141.4 ohm there, 223.6 ohm at 25 MHz
    deck = (ROOT / "benches" / "zin.sp").read_text()
    deck = re.sub(r"^\.include cells/.*$", "", deck, flags=re.M)
    deck = deck.replace(".include benches/sensor.spice", f".include {ROOT / 'benches' / 'sensor.spice'}")
    capacitance = 1 / (2 * math.pi * 50e6 * 100)
    deck, count = re.subn(r"^Xchannel .*$", f"Rknown pin mid 100\nCknown mid 0 {capacitance:.6e}", deck, flags=re.M)
    assert count == 1
    deck = deck.replace("{vdd}", "1.2")
    (tmp_path / "zin.sp").write_text(deck)
    ngspice(tmp_path / "zin.sp", tmp_path)
    assert measure.bench_zin(tmp_path)["zin_ohm"] == pytest.approx(100 * math.sqrt(2), rel=0.01)


def test_headroom_replica_matches_the_device(tmp_path):
    kit = pathlib.Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / ".spiceinit").exists():
        pytest.fail(f"the ihp-sg13g2 kit is not under {kit}")
    init = (kit / ".spiceinit").read_text().replace("$PDK_ROOT/$PDK", str(kit.parents[1]))
    (tmp_path / ".spiceinit").write_text(init)
    deck = (CASES / "headroom_replica.sp").read_text().replace("MODELS", str(kit / "models"))
    (tmp_path / "deck.sp").write_text(deck)
    ngspice(tmp_path / "deck.sp", tmp_path)
    table = measure.read_table(tmp_path / "replica.txt")
    margin = table["vds_stack_amp"] - table["vdsat_stack_amp"]
    assert np.max(np.abs(margin - table["device_margin"])) < 1e-3
    # the ramp starts saturated and ends in triode, so the method must see the sign change
    assert margin[0] > 0.1 and margin[-1] < 0


def test_headroom_deck_is_up_to_date():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "make_headroom.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
