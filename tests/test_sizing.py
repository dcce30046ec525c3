"""Retention sizing and crave size"""

import csv
import os
import subprocess
import sys

import pytest

from crave import cli, sizing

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
    assert sizing.worst([low, high]) is low
    assert sizing.worst([high, low]) is low
    with pytest.raises(sizing.SizingError):
        sizing.worst([])


def test_misses_just_past_the_limit():
    inside = sizing.Point("tt", 0.35, 114.9, 85.1, 100.0)
    outside = sizing.Point("tt", 0.4, 115.1, 84.9, 100.0)
    found = {(model, point.vdd) for model, point, _ in sizing.misses([inside, outside])}
    assert found == {("paper", 0.4), ("dibl", 0.4)}
    rows = sizing.pending_rows([outside])
    assert rows[0].startswith("crave:agreement:paper/tt/0.40") and "+15.1 mV" in rows[0]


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
