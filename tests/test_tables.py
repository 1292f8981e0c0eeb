# ----------------------------------------------------------------------------
# test_tables.py  generated results tables of the documents
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tables  # noqa: E402


def make_run(root, values=None, logs=None, table=True):
    spec = os.path.join(root, "spec")
    os.makedirs(spec)
    if values is not None:
        with open(os.path.join(spec, "values.csv"), "w") as handle:
            handle.write(values)
    for (bench, corner), text in (logs or {}).items():
        folder = os.path.join(spec, bench, corner)
        os.makedirs(folder)
        with open(os.path.join(folder, "command.log"), "w") as handle:
            handle.write(text)
    if table:
        with open(os.path.join(spec, "table.md"), "w") as handle:
            handle.write("| Row | Limit | Worst |\n|---|---|---|\n| a | at most 1 | 0.5 |\n")
    return root


VALUES = ("row,where,value,unit,netlist\n"
          "spur,tt,-65.9,dBc,schematic\n"
          "spur,ss,-70.1,dBc,schematic\n"
          "spur,ff,-60.2,dBc,schematic\n"
          "static,tt sample 1,-23.1,ps,schematic\n"
          "static,tt sample 2,12.5,ps,schematic\n")


def test_rows_by_corner(tmp_path):
    run = make_run(str(tmp_path), VALUES)
    text = "intro\n<!-- tables: rows spur static -->\nold\n<!-- tables: end -->\ntail"
    new = tables.rewrite(text, run, "run X")
    assert "| spur | dBc | -65.9 | -70.1 | -60.2 | schematic |" in new
    assert "| static | ps | -23.1 to 12.5 (2 runs) | not measured | not measured | schematic |" in new
    assert "old" not in new
    assert new.startswith("intro\n") and new.endswith("tail")
    assert "from run X" in new


def test_figures_keep_corner_order(tmp_path):
    logs = {("vco", "tt"): "kvco = 100  (run a)\n", ("vco", "ff"): "kvco = 120.5  (run b)\n"}
    run = make_run(str(tmp_path), VALUES, logs)
    new = tables.rewrite("<!-- tables: figures vco kvco -->\n<!-- tables: end -->", run, "run X")
    assert "| kvco | 100 | no run | 120.5 |" in new
    assert "From the sign-off run." in new


def test_figures_from_own_bench_run(tmp_path):
    run = make_run(os.path.join(str(tmp_path), "signoff", "hullclock"), VALUES)
    make_run(os.path.join(str(tmp_path), "blocks"), None,
             {("bias", "tt"): "out_ua = 20.03\n", ("bias", "ss"): "out_ua = 24.49\n"}, table=False)
    new = tables.rewrite("<!-- tables: figures bias out_ua -->\n<!-- tables: end -->", run, "r")
    assert "From make bench BLOCK=bias at each corner." in new
    assert "| out_ua | 20.03 | 24.49 | no run |" in new


def test_rewrite_is_stable(tmp_path):
    run = make_run(str(tmp_path), VALUES)
    once = tables.rewrite("<!-- tables: signoff -->\n<!-- tables: end -->", run, "run X")
    assert tables.rewrite(once, run, "run X") == once
    assert "| a | at most 1 | 0.5 |" in once


def test_missing_figure_fails(tmp_path):
    run = make_run(str(tmp_path), VALUES, {("vco", "tt"): "kvco = 100\n"})
    with pytest.raises(tables.TableError, match="no figure swing"):
        tables.rewrite("<!-- tables: figures vco swing -->\n<!-- tables: end -->", run, "r")


def test_bench_without_run_fails(tmp_path):
    run = make_run(str(tmp_path), VALUES)
    with pytest.raises(tables.TableError, match="no run"):
        tables.rewrite("<!-- tables: figures loop count -->\n<!-- tables: end -->", run, "r")


@pytest.mark.parametrize("values", [None, "row,where\nspur,tt\n",
                                    "row,where,value,unit,netlist\nspur,tt,abc,dBc,schematic\n",
                                    "row,where,value,unit,netlist\nspur,tt,1\n"])
def test_missing_or_garbled_values_fail(tmp_path, values):
    run = make_run(str(tmp_path), values)
    with pytest.raises(tables.TableError):
        tables.rewrite("<!-- tables: rows spur -->\n<!-- tables: end -->", run, "r")


@pytest.mark.parametrize("text", ["<!-- tables: rows spur -->\nno end",
                                  "<!-- tables: end -->",
                                  "<!-- tables: rows -->\n<!-- tables: end -->",
                                  "<!-- tables: rows a -->\n<!-- tables: rows b -->\n<!-- tables: end -->"])
def test_broken_markers_fail(tmp_path, text):
    run = make_run(str(tmp_path), VALUES)
    with pytest.raises(tables.TableError):
        tables.rewrite(text, run, "r")


def test_garbled_figure_fails(tmp_path):
    run = make_run(str(tmp_path), VALUES, {("vco", "tt"): "kvco = fast\n"})
    with pytest.raises(tables.TableError):
        tables.rewrite("<!-- tables: figures vco kvco -->\n<!-- tables: end -->", run, "r")


def test_command_line_fails_on_missing_run(tmp_path):
    document = os.path.join(str(tmp_path), "doc.md")
    with open(document, "w") as handle:
        handle.write("<!-- tables: signoff -->\n<!-- tables: end -->\n")
    assert tables.main([document, "--run-dir", str(tmp_path), "--label", "r"]) == 1


@pytest.mark.parametrize("first, second", [("-23.1", "12.5"), ("12.5", "-23.1")])
def test_range_in_both_orders(tmp_path, first, second):
    values = ("row,where,value,unit,netlist\n"
              f"static,ss sample 1,{first},ps,schematic\nstatic,ss sample 2,{second},ps,schematic\n")
    run = make_run(str(tmp_path), values)
    new = tables.rewrite("<!-- tables: rows static -->\n<!-- tables: end -->", run, "r")
    assert "| not measured | -23.1 to 12.5 (2 runs) | not measured |" in new


def test_cpu_sums_samples_by_corner(tmp_path):
    logs = {("pfd_cp", "tt"): "cpu_s = 120\n", ("pfd_cp", "tt-s1"): "cpu_s = 30\n",
            ("pfd_cp", "tt-s2"): "cpu_s = 30\n", ("pfd_cp", "ss"): "cpu_s = 90\n"}
    run = make_run(str(tmp_path), VALUES, logs)
    new = tables.rewrite("<!-- tables: cpu pfd_cp -->\n<!-- tables: end -->", run, "r")
    assert "| pfd_cp | 3.0 (3 runs) | 1.5 | no run |" in new


def test_cpu_missing_figure_fails(tmp_path):
    run = make_run(str(tmp_path), VALUES, {("vco", "tt"): "kvco = 100\n"})
    with pytest.raises(tables.TableError, match="no cpu_s"):
        tables.rewrite("<!-- tables: cpu vco -->\n<!-- tables: end -->", run, "r")


def test_cpu_unknown_folder_fails(tmp_path):
    run = make_run(str(tmp_path), VALUES, {("vco", "hot"): "cpu_s = 1\n"})
    with pytest.raises(tables.TableError, match="no corner"):
        tables.rewrite("<!-- tables: cpu vco -->\n<!-- tables: end -->", run, "r")
