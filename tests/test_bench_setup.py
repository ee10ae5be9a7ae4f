"""What signoff gives a command bench"""

import math

import pytest

from sustainbitcells import bench


@pytest.fixture
def environment(tmp_path):
    for name in ("header.spice", "cell.spice"):
        (tmp_path / name).write_text("* for the setup tests\n")
    return {"SIGNOFF_CORNER": "ss", "SIGNOFF_SEED": "7", "SIGNOFF_VDD": "0.6", "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cell.spice")}


def test_reads_the_run(environment, tmp_path):
    given = bench.setup(environment)
    assert (given.corner, given.seed, given.vdd, given.folder) == ("ss", "7", 0.6, tmp_path)
    assert given.netlist == tmp_path / "cell.spice" and given.sample == "sample 7"


def test_a_run_without_seed_is_nominal(environment):
    del environment["SIGNOFF_SEED"]
    assert bench.setup(environment).sample == "nominal"


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_a_missing_variable_fails(environment, name):
    del environment[name]
    with pytest.raises(bench.BenchError, match=f"{name} is not set"):
        bench.setup(environment)


def test_a_garbled_supply_fails(environment):
    environment["SIGNOFF_VDD"] = "0.6V"
    with pytest.raises(bench.BenchError, match="SIGNOFF_VDD is not a number"):
        bench.setup(environment)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_a_missing_file_fails(environment, tmp_path, name):
    environment[name] = str(tmp_path / "gone.spice")
    with pytest.raises(bench.BenchError, match="gone.spice is missing"):
        bench.setup(environment)


def test_figures_print_as_signoff_reads_them(capsys):
    bench.print_figures({"iread_col_log": -6.39973, "bl_wiring_ff": 9.15708})
    assert capsys.readouterr().out == "iread_col_log = -6.39973\nbl_wiring_ff = 9.15708\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_no_figure_prints_when_one_is_not_finite(capsys, value):
    with pytest.raises(bench.BenchError, match="rbl_cap_ff is"):
        bench.print_figures({"bl_cap_ff": 12.75, "rbl_cap_ff": value})
    assert capsys.readouterr().out == ""
