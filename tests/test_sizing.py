"""Retention sizing and crave size"""

import csv
import os
import subprocess
import sys

import pytest

from crave import cli, device, sizing

VDDS = "0.35:0.4:0.05"


def crave(*arguments, env=None):
    """Run the crave command and return its exit code and output"""
    done = subprocess.run([sys.executable, "-m", "crave.cli", *arguments], capture_output=True, text=True,
                          env=env, cwd=sizing.ROOT)
    return done.returncode, done.stdout + done.stderr


def test_size_pairs():
    assert sizing.size_pair("0.42/0.25") == (0.42, 0.25)
    assert sizing.size_pair(" 1.5 / 0.3 ") == (1.5, 0.3)
    for text in ["0/0.25", "-0.42/0.25", "0.42/0", "0.42", "wide/long", "", "nan/0.3"]:
        with pytest.raises(sizing.SizingError):
            sizing.size_pair(text)


def test_supply_ranges():
    assert sizing.supplies("0.3:0.6:0.05") == [0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6]
    assert sizing.supplies("0.35:0.35:0.05") == [0.35]
    for text in ["", "0.3:0.6", "0.6:0.3:0.05", "0.3:0.6:0", "0.3:0.6:-0.05", "a:b:c", "0:0.6:0.05",
                 "0.3:0.62:0.05"]:
        with pytest.raises(sizing.SizingError):
            sizing.supplies(text)


def test_corner_names():
    found = sizing.corner_list("tt,sf")
    assert [(corner.process, corner.temp) for corner in found] == [("tt", 27.0), ("sf", 27.0)]
    assert sizing.corner_list("fs", temp=85)[0].temp == 85.0
    cold = sizing.corner_list("ss_cold")[0]
    assert (cold.process, cold.temp) == ("ss", -40.0)
    for text, temp in [("slow", None), ("", None), ("ss_cold", 27), ("nokit", None)]:
        with pytest.raises(sizing.SizingError):
            sizing.corner_list(text, temp)


def test_worst_in_both_orders():
    low = sizing.Point("sf", 0.35, 60.0, 62.0, 55.0)
    high = sizing.Point("tt", 0.35, 120.0, 122.0, 118.0)
    missing = sizing.Point("fs", 0.35, 50.0, 52.0, None, reasons={"simulated": "garbled"})
    assert sizing.worst([low, high]) is low
    assert sizing.worst([high, low]) is low
    assert sizing.worst([missing, high, low]) is low and sizing.worst([low, missing]) is low
    with pytest.raises(sizing.SizingError):
        sizing.worst([])
    with pytest.raises(sizing.SizingError):
        sizing.worst([missing])


def test_misses_just_past_the_limit():
    inside = sizing.Point("tt", 0.35, 114.9, 85.1, 100.0)
    outside = sizing.Point("tt", 0.4, 115.1, 84.9, 100.0)
    found = {(model, point.vdd) for model, point, _ in sizing.misses([inside, outside])}
    assert found == {("paper", 0.4), ("dibl", 0.4)}
    rows = sizing.pending_rows([outside])
    assert rows[0].startswith("crave:agreement:paper/tt/0.40") and "+15.1 mV" in rows[0]


def test_point_without_hold_counts_zero(report):
    closed = sizing.Point("sf_cold", 0.3, 16.0, -0.01, -0.02)
    open_ = sizing.Point("sf_cold", 0.35, 30.0, 14.0, 15.0)
    assert closed.holds is False and open_.holds is True
    assert closed.miss("paper") == pytest.approx(16.0) and closed.miss("dibl") == 0.0
    rows = sizing.pending_rows([closed, open_])
    report("rows: " + " | ".join(rows))
    assert len(rows) == 1 and rows[0].startswith("crave:agreement:paper/sf_cold/0.30")
    assert "+16.0 mV from the simulated 0.0 mV" in rows[0]
    assert "no hold" in sizing.table([closed, open_]).splitlines()[1]


def cell_models(fail=None):
    """Return fitted-looking models of every cell device at 27 C, with one device's fit failed"""
    shapes = {"pfet": (9e-14, 1.73, 5e-16, 1.36), "nfet": (4.6e-14, 1.43, 1e-15, 1.29)}
    found = {}
    for name, (kind, width, length) in sizing.read_devices(sizing.NETLIST).items():
        i0, n, saturation, emission = shapes[kind]
        found[name] = {"paper": device.Model(kind, width, length, i0, n, 0.0, 27.0),
                       "dibl": device.Model(kind, width, length, i0, n, 0.0, 27.0),
                       "junction": device.Junction(kind, width, length, saturation, emission, 1e-15, 27.0)}
    if fail:
        found[fail] = device.DeviceError(f"{fail}: 1 points of the gate sweep at VDD 0.3 V lie above 50 mV, "
                                         f"at least 10 needed")
    return found


def test_failed_fit_is_listed_and_the_rest_goes_on(built, tmp_path, monkeypatch, report):
    corners = sizing.corner_list("tt,sf_cold")

    # Fail MPL at sf_cold and 0.3 V only, and stand in a fixed hold bench figure
    def fit_models(devices, corner, vdds, folder, kit="sky130"):
        return {vdd: cell_models("MPL" if (corner.name, vdd) == ("sf_cold", 0.3) else None) for vdd in vdds}

    monkeypatch.setattr(sizing, "fit_models", fit_models)
    monkeypatch.setattr(sizing, "simulate", lambda corner, vdd, *rest: (100.0 * vdd, tmp_path, None))
    said = []
    study = sizing.run(corners, [0.3, 0.4], out=tmp_path, workers=1, say=said.append)

    # Expect one point without equation figures, named by device, corner and supply
    failed = [point for point in study.points if point.paper is None or point.dibl is None]
    assert [(point.corner, point.vdd) for point in failed] == [("sf_cold", 0.3)]
    assert all(point.paper is not None and point.dibl is not None for point in study.points if point not in failed)
    assert failed[0].simulated == pytest.approx(30.0)
    rows = sizing.pending_rows(study.points)
    listed = [row for row in rows if "no comparison" in row]
    report("listed: " + " | ".join(listed))
    assert [row.split()[0] for row in listed] == ["crave:agreement:paper/sf_cold/0.30",
                                                 "crave:agreement:dibl/sf_cold/0.30"]
    assert all("MPL" in row and "VDD 0.3 V" in row for row in listed)
    assert any("no paper figure at sf_cold, 0.300 V: MPL" in line for line in said)

    # Show the dash and the reason in the table, the CSV and the report
    text = sizing.table(study.points)
    assert "no paper comparison at sf_cold, 0.300 V: MPL" in text
    assert any(line.startswith("sf_cold    0.300        -        -") for line in text.splitlines())
    sizing.write_csv(study.points, tmp_path / "table.csv")
    with open(tmp_path / "table.csv") as handle:
        rows_csv = {(row["corner"], row["vdd_v"]): row for row in csv.DictReader(handle)}
    assert rows_csv["sf_cold", "0.300"]["paper_mv"] == "" and "MPL" in rows_csv["sf_cold", "0.300"]["note"]
    assert rows_csv["tt", "0.300"]["paper_mv"] != ""
    report_text = sizing.write_report(study, tmp_path / "report.rst", "crave size", "test", 0.3).read_text()
    assert "crave:agreement:paper/sf_cold/0.30" in report_text and "sf_cold" in report_text


def test_failed_simulation_is_listed(built, tmp_path, monkeypatch):
    corners = sizing.corner_list("tt")
    monkeypatch.setattr(sizing, "fit_models", lambda devices, corner, vdds, *rest: {vdd: cell_models() for vdd in vdds})
    monkeypatch.setattr(sizing, "simulate", lambda corner, vdd, *rest: (None, tmp_path, "hold bench: not monotonic"))
    study = sizing.run(corners, [0.4], out=tmp_path, workers=1, say=lambda text: None)
    rows = sizing.pending_rows(study.points)
    assert len(rows) == 2 and all("hold bench: not monotonic" in row for row in rows)


def test_rewrite_changes_one_pair(built, tmp_path):
    target = sizing.rewrite(sizing.NETLIST, {"read": (0.84, 0.6)}, tmp_path / "cell.spice")
    devices = sizing.read_devices(target)
    assert devices["MRG"] == ("nfet", 0.84, 0.6) and devices["MRA"] == ("nfet", 0.84, 0.6)
    assert devices["MNL"] == sizing.read_devices(sizing.NETLIST)["MNL"]
    (tmp_path / "broken.spice").write_text(sizing.NETLIST.read_text().replace("XMRA", "XMRX"))
    with pytest.raises(sizing.SizingError):
        sizing.rewrite(tmp_path / "broken.spice", {"read": (1.0, 0.5)}, tmp_path / "out.spice")
    with pytest.raises(sizing.SizingError):
        sizing.read_devices(tmp_path / "missing.spice")


@pytest.mark.parametrize("arguments, says", [
    (["--corners", "slow"], "unknown corner 'slow'"),
    (["--supplies", "0.6:0.3:0.05"], "supply range"),
    (["--supplies", ""], "supply range"),
    (["--access", "0/0.3"], "must be two positive numbers"),
    (["--pull-up=-0.42/0.25"], "must be two positive numbers"),
    (["--kit", "nokit"], "unknown kit 'nokit'"),
])
def test_bad_input_fails(arguments, says, report):
    code, output = crave("size", *arguments)
    report(f"crave size {' '.join(arguments)}: exit {code}, {output.strip().splitlines()[-1]}")
    assert code != 0 and says in output


def test_missing_ngspice_fails(built, tmp_path, report):
    env = dict(os.environ, PATH=os.path.dirname(sys.executable))
    code, output = crave("size", "--corners", "tt", "--supplies", "0.4:0.4:0.05", "--vdd", "0.4",
                         "--out", str(tmp_path), env=env)
    report(f"crave size without ngspice: exit {code}, {output.strip().splitlines()[-1]}")
    assert code != 0 and "ngspice not found" in output


def test_short_table_at_tt(built, tmp_path, capsys, report):
    code = cli.main(["size", "--corners", "tt", "--supplies", VDDS, "--vdd", "0.35", "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + printed)
    assert code == 0

    # Check the table against the figures printed
    with open(tmp_path / "retention_sizing.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["vdd_v"] for row in rows] == ["0.350", "0.400"]
    for row in rows:
        assert float(row["simulated_mv"]) > 0
        assert float(row["paper_miss_mv"]) == pytest.approx(float(row["paper_mv"]) - float(row["simulated_mv"]), abs=0.02)
    assert float(rows[1]["simulated_mv"]) > float(rows[0]["simulated_mv"])
    for name in ("snm_vs_vdd.png", "butterfly_tt.png", "agreement.txt"):
        assert (tmp_path / name).is_file()
    report("tt table: " + ", ".join(f"{row['vdd_v']} V sim {row['simulated_mv']} paper {row['paper_mv']} "
                                    f"DIBL {row['dibl_mv']}" for row in rows))


def test_long_pull_up_at_sf_cold(built, tmp_path, capsys, report):
    code = cli.main(["size", "--corners", "sf_cold", "--supplies", "0.25:0.4:0.15", "--vdd", "0.4",
                     "--pull-up", "0.42/0.35", "--out", str(tmp_path)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print("\n" + printed)
    assert code == 0
    with open(tmp_path / "retention_sizing.csv") as handle:
        rows = {row["vdd_v"]: row for row in csv.DictReader(handle)}

    # Expect the cell to hold no state at 0.25 V, and reported as such
    assert rows["0.250"]["holds"] == "no" and float(rows["0.250"]["simulated_mv"]) <= 0
    assert "the hold bench holds no state at sf_cold, 0.250 V" in printed
    assert rows["0.250"]["paper_mv"] != "" and rows["0.250"]["dibl_mv"] != ""

    # Expect both models within the agreement of the hold bench at 0.4 V
    row = rows["0.400"]
    report(f"sf_cold, pull-up 0.42/0.35, 0.4 V: simulated {row['simulated_mv']} mV, paper {row['paper_mv']} mV, "
           f"DIBL {row['dibl_mv']} mV")
    assert row["holds"] == "yes"
    for model in ("paper", "dibl"):
        assert abs(float(row[f"{model}_miss_mv"])) <= sizing.AGREEMENT_MV
