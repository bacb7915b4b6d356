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


def table_ratio(table, name):
    v1 = measure.column(table, f"{name}_v1_re") + 1j * measure.column(table, f"{name}_v1_im")
    i2 = measure.column(table, f"{name}_i2_re") + 1j * measure.column(table, f"{name}_i2_im")
    return measure.return_ratio(v1, i2)


def test_return_ratio_of_a_known_loop(tmp_path):
    ngspice(CASES / "two_pole_loop.sp", tmp_path)
    table = measure.read_table(tmp_path / "loop.txt")
    frequency, ratio = measure.column(table, "frequency"), table_ratio(table, "ideal")
    margin, crossing = measure.phase_margin(frequency, ratio)
    gain = 1000 * 1e6 / (1e6 + 1e3)
    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / 1e6) / math.hypot(1, middle / 1.2e9)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e6) + math.atan(low / 1.2e9))
    assert crossing == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)

    # two poles never reach -180 degrees, so the gain margin is unbounded and has no phase crossover
    figures = measure.loop_figures(table, ["ideal"])
    assert figures["gm_ideal_db"] == math.inf
    assert "phase_crossover_ideal_mhz" not in figures
    assert figures["pm_ideal_deg"] == pytest.approx(expected, abs=0.5)


LOADING = 1e6 / (1e6 + 1e3)


def poles(s, *frequencies):
    return np.prod([1 + s / (2 * math.pi * frequency) for frequency in frequencies], axis=0)


def bump_ratio(frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * math.pi * 200e6
    tank = 1 / (1 / 2e3 + w0 / (100 * s) + s / (w0 * 100))
    return 1000 * LOADING * 6 * (200 + tank) / (1200 + tank) / poles(s, 100e3, 1e9, 3e9)


def dip_ratio(frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * math.pi * 100e6
    notch = 200 + s * 1e3 / w0 + w0 * 1e3 / s
    return 1000 * LOADING * notch / (1e3 + notch) / poles(s, 300e3, 2e9, 1e9)


def exact_crossings(ratio, level):
    """Frequencies where level(ratio) changes sign, each found by bisection, and the unwrapped phase there."""
    grid = np.logspace(4, math.log10(20e9), 200001)
    values = ratio(grid)
    phase = np.degrees(np.unwrap(np.angle(values)))
    sign = level(values, phase) >= 0
    found = []
    for k in np.nonzero(sign[1:] != sign[:-1])[0]:
        low, high = grid[k], grid[k + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            value = ratio(np.array([middle]))
            turned = phase[k] + np.degrees(np.angle(value[0] * np.exp(-1j * np.radians(phase[k]))))
            if (level(value, np.array([turned]))[0] >= 0) == sign[k]:
                low = middle
            else:
                high = middle
        value = ratio(np.array([low]))[0]
        found.append((low, phase[k] + math.degrees(np.angle(value * np.exp(-1j * math.radians(phase[k])))),
                      abs(value)))
    return found


@pytest.mark.parametrize("name, ratio, worst", [("bump", bump_ratio, 2), ("dip", dip_ratio, 0)])
def test_margins_of_loops_with_three_crossings(tmp_path, name, ratio, worst):
    ngspice(CASES / "two_crossing_loops.sp", tmp_path)
    table = measure.read_table(tmp_path / "loop.txt")
    frequency, measured = measure.column(table, "frequency"), table_ratio(table, name)

    unity = exact_crossings(ratio, lambda values, phase: np.log(np.abs(values)))
    assert len(unity) == 3
    found = measure.unity_crossings(frequency, measured)
    assert [crossing for crossing, _ in found] == pytest.approx([crossing for crossing, _, _ in unity], rel=2e-3)
    assert [margin for _, margin in found] == pytest.approx([180 + phase for _, phase, _ in unity], abs=0.2)
    margins = [180 + phase for _, phase, _ in unity]
    assert min(margins) == margins[worst] and sorted(margins)[1] - margins[worst] > 20

    phase_crossings = exact_crossings(ratio, lambda values, phase: phase + 180)
    assert len(phase_crossings) == 1
    figures = measure.loop_figures(table, [name])
    assert figures[f"pm_{name}_deg"] == pytest.approx(margins[worst], abs=0.2)
    assert figures[f"crossover_{name}_mhz"] == pytest.approx(unity[worst][0] / 1e6, rel=2e-3)
    assert figures[f"unity_crossings_{name}"] == 3
    assert figures[f"gm_{name}_db"] == pytest.approx(-20 * math.log10(phase_crossings[0][2]), abs=0.05)
    assert figures[f"phase_crossover_{name}_mhz"] == pytest.approx(phase_crossings[0][0] / 1e6, rel=2e-3)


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


def test_power_copy_follows_the_channel():
    """The power deck's probed copy holds the channel's block lines, with the copy's pad, output and probed
    supplies in place of the channel's ports."""
    channel = (ROOT / "cells" / "channel.spice").read_text().lower()
    lines = [line.split() for line in channel.splitlines() if line.startswith("x")]
    ports = dict(zip(["in", "out", "vss", "vssin", "vsso"], ["pad_split", "out_split", "0", "0", "0"]))
    expected = []
    for words in lines:
        supply = f"vdd_{words[0][1:]}"
        nets = [supply if net in ("vdd", "vddo") else ports.get(net, net) for net in words[1:]]
        expected.append(" ".join([words[0]] + nets))
    deck = (ROOT / "benches" / "power.sp").read_text().lower()
    copy = [" ".join(line.split()) for line in deck.splitlines()
            if line.startswith("x") and not line.startswith(("xchannel", "xsensor"))]
    assert copy == expected
