import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "galpeak.limits.toml"
RESISTANCE_VIEW = ROOT / "signoff" / "galpeak_rc.toml"
CHANNEL_PART = ROOT / "signoff" / "parts" / "channel.toml"

# keys of a row that set what is judged; about and reason are words only
JUDGED = ("figure", "min", "max", "unit", "stretch", "corners", "samples", "statistic")


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def rows(config):
    return {row["name"]: row for row in config.get("spec", [])}


def differences(copied, locked, benches):
    """Rows of the copying configuration that differ from the locked limits, and locked rows on its benches that
    it leaves out. Mismatch rows stay out of a view that runs no samples."""
    found = []
    for name, row in copied.items():
        if name not in locked:
            continue
        for key in JUDGED:
            if row.get(key) != locked[name].get(key):
                found.append(f"{name}.{key}: {row.get(key)!r} against {locked[name].get(key)!r}")
    for name, row in locked.items():
        bench = row["figure"].split(".")[0]
        if bench in benches and "samples" not in row and name not in copied:
            found.append(f"{name}: locked on bench {bench} and missing")
    return found


def test_resistance_view_copies_the_locked_rows_exactly():
    copied = rows(load(RESISTANCE_VIEW))
    locked = rows(load(LOCKED))
    benches = {bench["name"] for bench in load(CHANNEL_PART)["bench"]}
    assert len(copied) >= 14
    assert differences(copied, locked, benches) == []


def test_resistance_view_corners_are_the_locked_corners():
    assert load(RESISTANCE_VIEW)["corner"] == load(LOCKED)["corner"]


def test_a_changed_limit_is_found():
    locked = {"enc": {"name": "enc", "figure": "noise.enc_e", "max": 2400, "unit": "e- rms"}}
    copied = {"enc": dict(locked["enc"], max=2500)}
    assert differences(copied, locked, {"noise"}) == ["enc.max: 2500 against 2400"]
    assert differences(locked, copied, {"noise"}) == ["enc.max: 2400 against 2500"]


def test_a_dropped_row_and_a_dropped_key_are_found():
    locked = {
        "power": {"name": "power", "figure": "power.power_mw", "max": 5, "corners": ["tt"]},
        "gain_mismatch": {"name": "gain_mismatch", "figure": "pulse.gain", "min": 2.55, "samples": 20},
    }
    assert differences({}, locked, {"power", "pulse"}) == ["power: locked on bench power and missing"]
    copied = {"power": {"name": "power", "figure": "power.power_mw", "max": 5}}
    assert differences(copied, locked, {"power"}) == ["power.corners: None against ['tt']"]


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load(tmp_path / "galpeak.limits.toml")


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[spec]]\nname = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        load(path)
