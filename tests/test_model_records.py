"""Model record script checks"""

import importlib.util
import math
import shutil
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
spec = importlib.util.spec_from_file_location("model_records", SCRIPTS / "model_records.py")
model_records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_records)

POINT = Path(__file__).resolve().parent / "cases/model_records/tt_temp_27.0"


def copied(tmp_path, old, new):
    """The hand-written point with one line of its log changed."""
    folder = tmp_path / POINT.name
    shutil.copytree(POINT, folder)
    log = folder / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    return folder


def test_point_is_read():
    point = model_records.read_point("tt", POINT)
    print(f"point: {point.process}, {point.vdd} V, {point.temp} C, code {point.code}")
    assert (point.process, point.vdd, point.temp, point.code) == ("tt", 1.2, 27.0, 128)
    assert point.figures["resolution_ps"] == 10
    assert point.figures["offset_ps"] == 200
    assert set(point.figures) == set(model_records.FIGURES)


@pytest.mark.parametrize("old, new, message", [
    ("sigma_r_ps = 11.5\n", "", "sigma_r_ps"),
    ("offset_ps = 200", "offset_ps = nan", "offset_ps"),
    ("pass_jitter_fs = 1000", "pass_jitter_fs = 1.0e3fs", "pass_jitter_fs"),
    ("at code 128", "at code", "trim code"),
])
def test_bad_point_is_refused(tmp_path, old, new, message):
    with pytest.raises(model_records.RecordError, match=message) as error:
        model_records.read_point("tt", copied(tmp_path, old, new))
    print(f"refused: {error.value}")


def test_point_without_header_is_refused(tmp_path):
    folder = tmp_path / POINT.name
    shutil.copytree(POINT, folder)
    (folder / "header.spice").unlink()
    with pytest.raises(model_records.RecordError, match="no finished run"):
        model_records.read_point("tt", folder)


def test_curve_is_the_straight_staircase():
    point = model_records.read_point("tt", POINT)
    rows = model_records.curve(point)
    print(f"curve: {len(rows)} intervals, code {rows[-1][1]} at {rows[-1][0]} ps")
    assert [row[0] for row in rows] == list(range(0, 2201))

    # check the codes below and past the offset
    assert all(code == 0 for ps, code, _ in rows if ps < 210)
    assert all(noise == 0 for ps, _, noise in rows if ps <= 200)
    for ps, code, _ in rows:
        assert code == max(0, (ps - 200) // 10)

    # check the noise against the root of the passes
    assert model_records.at_ns(rows, 1.0)[2] == pytest.approx(0.1 * math.sqrt(80), rel=1e-9)
    model_records.check_noise(point, rows)


def test_noise_that_disagrees_with_the_bench_is_refused(tmp_path):
    point = model_records.read_point("tt", copied(tmp_path, "code_noise_lsb = 1.34", "code_noise_lsb = 1.2"))
    with pytest.raises(model_records.RecordError, match="code noise"):
        model_records.check_noise(point, model_records.curve(point))


def test_failed_runs_are_found():
    output = "\n".join([
        "model tt temp=-40.0: resolution_ps=12.9, ring_resolution_ps=13.3",
        "model tt temp=0.0: the command of bench model exited with 1: error: no ring; see command.log",
        "row model_agreement, met on the schematic: 2.48 % (at most 10) at tt temp=-40.0",
    ])
    found = model_records.faults(output)
    print(f"faults: {found}")
    assert found == ["model tt temp=0.0: the command of bench model exited with 1: error: no ring; see command.log"]
    assert model_records.faults(output.splitlines()[0]) == []


def test_missing_temperature_is_refused():
    point = model_records.read_point("tt", POINT)
    points = {float(temp): point for temp in model_records.TEMPERATURES}
    sweeps = {corner: model_records.Sweep(corner, [], Path(), dict(points), 0.0) for corner in model_records.CORNERS}
    own = {corner: 27.0 for corner in model_records.CORNERS}
    model_records.check_sweeps(sweeps, own)

    # drop one temperature of one corner
    del sweeps["ff_hot"].points[55.0]
    with pytest.raises(model_records.RecordError, match="ff_hot"):
        model_records.check_sweeps(sweeps, own)
