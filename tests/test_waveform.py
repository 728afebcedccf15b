# Input edge and load study tests

import re
from pathlib import Path

import numpy as np
import pytest

from ugrafit import edge as input_edge
from ugrafit import waveform
from ugrafit.flow.paths import PathError
from ugrafit.waveform import StudyError, compared_rows, dominant, pin_capacitances, recorded_edge, split, vector_levels

CASES = Path(__file__).resolve().parent / "cases" / "waveform"


def runs(table, slew, edge, pins):
    return {"table": table, "slew": slew, "edge": edge, "pins": pins}


# Split of a stage's gap

def test_gap_all_edge():
    # OpenSTA 20 ps, the stage 23 ps in the netlist, and only the recorded edge moves it
    gap, parts = split(20.0, 23.0, runs(20.0, 21.0, 23.0, 20.0))
    print(f"all edge: gap {gap}, parts {parts}")
    assert gap == pytest.approx(3.0)
    assert parts["edge"] == pytest.approx(3.0) and parts["slew"] == pytest.approx(1.0) and parts["shape"] == pytest.approx(2.0)
    assert parts["load"] == pytest.approx(0.0) and parts["rest"] == pytest.approx(0.0) and parts["model"] == pytest.approx(0.0)
    assert dominant(parts) == "edge"


def test_gap_all_load():
    gap, parts = split(20.0, 23.0, runs(20.0, 20.0, 20.0, 23.0))
    print(f"all load: gap {gap}, parts {parts}")
    assert parts["load"] == pytest.approx(3.0) and parts["edge"] == pytest.approx(0.0) and parts["rest"] == pytest.approx(0.0)
    assert dominant(parts) == "load"


@pytest.mark.parametrize("edge, pins, larger", [(21.0, 22.5, "load"), (22.5, 21.0, "edge")])
def test_larger_part_in_both_orders(edge, pins, larger):
    _, parts = split(20.0, 24.0, runs(20.0, 20.5, edge, pins))
    print(f"edge run {edge}, pins run {pins}: {parts}, larger {dominant(parts)}")
    assert dominant(parts) == larger
    assert parts["rest"] == pytest.approx(4.0 - (edge - 20.0) - (pins - 20.0))


def test_model_part_and_rest():
    # The lone ramp run sits 0.4 ps above OpenSTA's table and both changes leave 0.6 ps unexplained
    gap, parts = split(25.64, 28.60, runs(26.04, 26.54, 27.04, 26.94))
    print(f"gap {gap:.2f}: {parts}")
    assert parts["model"] == pytest.approx(0.4)
    assert parts["model"] + parts["edge"] + parts["load"] + parts["rest"] == pytest.approx(gap)


def test_missing_run_fails():
    with pytest.raises(StudyError, match="no run of the stage alone for pins"):
        split(20.0, 23.0, {"table": 20.0, "slew": 20.0, "edge": 21.0})


@pytest.mark.parametrize("value", [float("nan"), None, "21", True])
def test_garbled_delay_fails(value):
    with pytest.raises(StudyError, match="is not a number"):
        split(20.0, 23.0, runs(20.0, 20.0, value, 21.0))
    with pytest.raises(StudyError, match="is not a number"):
        split(value, 23.0, runs(20.0, 20.0, 20.0, 21.0))


# Recorded edges

def test_recorded_edge_starts_at_the_window():
    moments = np.linspace(0, 100e-12, 101)
    volts = np.clip((moments - 40e-12) / 20e-12, 0, 1) * 0.7
    points = recorded_edge(moments, volts, 30e-12, 80.5e-12)
    print(f"{len(points)} points, first {points[0]}, last {points[-1]}")
    assert points[0] == (0.0, 0.0)
    assert points[-1][0] == pytest.approx(50.5e-12) and points[-1][1] == pytest.approx(0.7)
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


def test_missing_recorded_waveform_fails():
    with pytest.raises(StudyError, match="missing or garbled"):
        recorded_edge(np.linspace(0, 1e-10, 11), [], 0, 5e-11)
    with pytest.raises(StudyError, match="missing or garbled"):
        recorded_edge(np.linspace(0, 1e-10, 11), np.zeros(10), 0, 5e-11)


def test_garbled_recorded_waveform_fails():
    moments = np.linspace(0, 1e-10, 11)
    volts = np.zeros(11)
    volts[4] = np.nan
    with pytest.raises(StudyError, match="garbled"):
        recorded_edge(moments, volts, 0, 5e-11)
    with pytest.raises(StudyError, match="does not cover"):
        recorded_edge(moments, np.zeros(11), 5e-11, 2e-10)


# Inputs read by the study

def test_pin_capacitances():
    found = pin_capacitances(CASES / "one_cell.lib")
    print(found)
    assert found == {"A": 0.4321, "B": 0.39}


def test_pin_without_capacitance_fails():
    with pytest.raises(StudyError, match="input pin B has no capacitance"):
        pin_capacitances(CASES / "no_capacitance.lib")
    with pytest.raises(StudyError, match="does not exist"):
        pin_capacitances(CASES / "nowhere.lib")


def test_vector_levels():
    assert vector_levels("a[0]=1 b[0]=0", ["a[0]", "b[0]", "cin"]) == (("a[0]", 1), ("b[0]", 0))
    for text in ("a[0]=2", "x=1", "a[0]", ""):
        with pytest.raises(StudyError):
            vector_levels(text, ["a[0]", "b[0]"])


def test_path_report_without_compared_vector_fails():
    with pytest.raises(StudyError, match="holds no compared vector"):
        compared_rows(CASES / "no_compared.csv")
    with pytest.raises(StudyError, match="has no column through"):
        compared_rows(CASES / "no_through.csv")
    with pytest.raises(StudyError, match="run the design flow first"):
        compared_rows(CASES / "nowhere.csv")


def test_unparsed_netlist_fails(tmp_path):
    build = tmp_path / "build"
    (build / "design" / "R").mkdir(parents=True)
    (build / "design" / "R" / "adder4.v").write_text("module adder4 (a, y);\n  input a;\n  output y;\n  NOTACELL u1 (.A(a) .Y(y))\n")
    with pytest.raises(PathError, match="adder4.v line 4: statement has no closing"):
        waveform.stages_in_circuit(build, "R", "tt", tmp_path / "study", None, print)


# Median edge

def edge_of(function, end=200e-12, count=2001):
    moments = np.linspace(0, end, count)
    return list(zip(moments, function(moments)))


def rc_edge(tau, start=20e-12, rising=True):
    def volts(moments):
        rise = np.where(moments > start, 1 - np.exp(-(moments - start) / tau), 0.0) * 0.7
        return rise if rising else 0.7 - rise
    return edge_of(volts, end=start + 12 * tau)


def test_ramp_edge_keeps_its_shape():
    times = waveform.edge_times(edge_of(lambda moments: np.clip((moments - 50e-12) / 50e-12, 0, 1) * 0.7))
    print("ramp:", [round(value, 4) for value in times])
    for share, time in zip(waveform.SHARES, times):
        assert time == pytest.approx((share - 0.1) / 0.8, abs=1e-3)


def test_rc_edge_by_hand():
    # 1 - exp(-t / tau) crosses 10% at 0.1054 tau, 50% at 0.6931 tau and 90% at 2.3026 tau
    times = waveform.edge_times(rc_edge(10e-12))
    middle = times[waveform.SHARES.index(0.5)]
    print(f"RC edge at half its swing: {middle:.4f} of its 10 to 90% time from 10%")
    assert middle == pytest.approx((0.6931 - 0.1054) / (2.3026 - 0.1054), abs=2e-3)


def test_falling_edge_is_mirrored():
    rising = waveform.edge_times(rc_edge(10e-12))
    falling = waveform.edge_times(rc_edge(10e-12, rising=False))
    assert falling == pytest.approx(rising, abs=1e-6)


def test_median_edge_in_both_orders():
    edges = [rc_edge(5e-12), edge_of(lambda moments: np.clip((moments - 50e-12) / 50e-12, 0, 1) * 0.7), rc_edge(8e-12)]
    first = waveform.median_edge(edges)
    second = waveform.median_edge(edges[::-1])
    print("median edge:", [(round(t, 3), s) for t, s in zip(*first)])
    assert first == second
    times, shares = first
    assert times[0] == 0 and shares[0] == 0 and shares[-1] == 1
    assert times[shares.index(0.9)] - times[shares.index(0.1)] == pytest.approx(1.0)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_garbled_edge_fails():
    with pytest.raises(StudyError, match="no swing"):
        waveform.edge_times(edge_of(lambda moments: np.zeros_like(moments)))
    with pytest.raises(StudyError, match="no recorded edge"):
        waveform.median_edge([])
    with pytest.raises(StudyError, match="fewer than three points"):
        waveform.edge_times([(0.0, 0.0), (1e-12, 0.7)])


# Recording behind the committed edge

def record_of(points, number):
    return {"flavour": "R", "corner": "tt", "vector": f"a[0]=1 b[0]={number % 2}", "instance": f"_{number}_",
            "input_edge": "rise", "edge": points}


def test_committed_edge_is_the_median_of_its_recording():
    recording = waveform.recording_path(input_edge.EDGE_FILE)
    table = waveform.read_recording(recording)
    times, shares = waveform.median_of_times(table)
    committed = input_edge.load_edge()
    print(f"{len(table)} recorded edges; median at 50%: {times[shares.index(0.5)]:.5f}, committed {committed.time_at(0.5):.5f}")
    assert list(committed.shares) == pytest.approx(shares, abs=1e-4)
    assert list(committed.times) == pytest.approx(times, abs=1e-5)


def test_committed_edge_names_its_command_commit_and_library():
    comment = " ".join(line for line in input_edge.EDGE_FILE.read_text().splitlines() if line.startswith("#"))
    recording = " ".join(line for line in waveform.recording_path(input_edge.EDGE_FILE).read_text().splitlines()
                         if line.startswith("#"))
    print(comment)
    for text in (comment, recording):
        assert "python3 -m ugrafit study waveform --edge" in text
        assert re.search(r"on the code of commit [0-9a-f]{7,}", text) and "uncommitted" not in text
        assert re.search(r"library and path check of the build made at commit [0-9a-f]{7,}|library of the build made at "
                         r"commit [0-9a-f]{7,}", text)


def test_recording_reads_back_as_written(tmp_path):
    edges = [rc_edge(5e-12), rc_edge(8e-12), edge_of(lambda moments: np.clip((moments - 50e-12) / 50e-12, 0, 1) * 0.7)]
    path = tmp_path / "edge_recording.csv"
    waveform.write_recording(path, [record_of(points, number) for number, points in enumerate(edges)], ["made by a test"])
    table = waveform.read_recording(path)
    print(f"{len(table)} rows, first {table[0]}")
    assert len(table) == 3
    assert table[0] == pytest.approx(waveform.edge_times(edges[0]), abs=1e-5)
    direct = waveform.median_edge(edges)
    recorded = waveform.median_of_times(table)
    assert recorded[0] == pytest.approx(direct[0], abs=1e-4) and recorded[1] == direct[1]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1], "holds no edge"),
    (lambda lines: [lines[0].replace("0.98", "0.99")] + lines[1:], "has no header"),
    (lambda lines: lines[:1] + [lines[1] + ",1.2"], "fields, not"),
    (lambda lines: lines[:1] + [lines[1].replace(lines[1].split(",")[7], "x")], "is not a number"),
    (lambda lines: lines[:1] + [",".join(lines[1].split(",")[:5] + lines[1].split(",")[5:][::-1])], "do not rise"),
    (lambda lines: lines[:1] + [",".join(lines[1].split(",")[:5] + [f"{float(cell) * 1.1:.5f}" for cell in lines[1].split(",")[5:]])],
     "not normalised"),
])
def test_garbled_recording_fails(tmp_path, change, message):
    path = tmp_path / "edge_recording.csv"
    waveform.write_recording(path, [record_of(rc_edge(5e-12), 0)], ["made by a test"])
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(StudyError, match=message):
        waveform.read_recording(path)


def test_missing_recording_fails(tmp_path):
    with pytest.raises(StudyError, match="does not exist"):
        waveform.read_recording(tmp_path / "edge_recording.csv")
    with pytest.raises(StudyError, match="no recorded edge"):
        waveform.median_of_times([])
