# ----------------------------------------------------------------------------
# test_ratings.py  terminal-pair peaks and the logic's trim preset
# ----------------------------------------------------------------------------
import os
import subprocess
import textwrap

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIB = os.path.join(ROOT, "scripts", "lib")


def tcl(script, folder):
    prologue = (f"set env(PDK_ROOT) /nonexistent\n"
                f"source {os.path.join(LIB, 'bench.tcl')}\n"
                f"source {os.path.join(LIB, 'ratings.tcl')}\n"
                f"source {os.path.join(LIB, 'presets.tcl')}\n")
    path = os.path.join(folder, "case.tcl")
    with open(path, "w") as handle:
        handle.write(prologue + textwrap.dedent(script))
    return subprocess.run(["tclsh", path], capture_output=True, text=True)


def circuits(folder):
    os.makedirs(os.path.join(folder, "circuits"), exist_ok=True)
    with open(os.path.join(folder, "circuits", "top.sp"), "w") as handle:
        handle.write(".subckt top a b vdd vss\n"
                     "xm1  a  b  vss  vss  sg13_hv_nmos  w=1u  l=0.45u\n"
                     "xleaf  b  mid  vdd  vss  leaf\n"
                     "xr   a  vss  vss  rppd  w=0.5u  l=2u\n"
                     ".ends top\n")
    with open(os.path.join(folder, "circuits", "leaf.sp"), "w") as handle:
        handle.write(".subckt leaf in out vdd vss\n"
                     "xp  out  in  vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u\n"
                     "+ ng=1\n"
                     "xn  out  in  vss  vss  sg13_lv_nmos  w=1u  l=0.13u\n"
                     ".ends leaf\n")
    return os.path.join(folder, "circuits")


def test_tree_names_every_level(tmp_path):
    folder = circuits(str(tmp_path))
    result = tcl(f"""
        set pairs [ratings::tree {folder} top {{n1 n2 vdd 0}} xtop]
        puts [llength [ratings::only $pairs hv]]
        puts [llength [ratings::only $pairs lv]]
        puts [lsort -unique [lmap p $pairs {{lindex $p 1}}]]
        puts [ratings::nets $pairs]
    """, str(tmp_path))
    assert result.returncode == 0, result.stderr
    hv, lv, names, nets = result.stdout.splitlines()
    # hv device: d-g, d-s, g-s (s and b are both ground)
    assert hv == "3"
    # pmos: d-g, d-s, g-s (s = b = vdd); nmos: d-s and g-s (d-g already seen)
    assert lv == "5"
    assert names.split() == ["xtop.xleaf.xn", "xtop.xleaf.xp", "xtop.xm1"]
    assert "xtop.mid" in nets.split() and "0" not in nets.split()


def test_worst_in_both_orders(tmp_path):
    pairs = "{lv xa n1 n2} {lv xb n3 n4} {hv xc n5 0}"
    for first, second in ((1.2, 1.6), (1.6, 1.2)):
        result = tcl(f"""
            set log "lv0 = {first}\\nlv1 = {second}\\nlv2 = 2.9\\n"
            set worst [ratings::worst $log {{{pairs}}} lv]
            puts [join [dict get $worst lv]]
            puts [join [dict get $worst hv]]
        """, str(tmp_path))
        assert result.returncode == 0, result.stderr
        lv, hv = result.stdout.splitlines()
        assert lv.split()[0] == "1.6"
        assert lv.split()[1] == ("xb" if second > first else "xa")
        assert hv.split()[0] == "2.9"


def test_worst_fails_on_a_missing_peak(tmp_path):
    result = tcl("""
        ratings::worst "lv0 = 1.1\\n" {{lv xa n1 n2} {lv xb n3 n4}} lv
    """, str(tmp_path))
    assert result.returncode != 0
    assert "lv1 not found" in result.stderr


def test_measures_read_ground_as_zero(tmp_path):
    result = tcl("""
        puts [ratings::measures {{lv xa n1 0}} lv 1e-9 2e-9]
    """, str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "abs(v(n1)-0)" in result.stdout
    assert "meas tran lv0 max lvpair0 from=1e-9 to=2e-9" in result.stdout


def logic(folder, line):
    os.makedirs(os.path.join(folder, "rtl"), exist_ok=True)
    with open(os.path.join(folder, "rtl", "hullclock_ctrl.sv"), "w") as handle:
        handle.write(f"module hullclock_ctrl;\n    {line}\nendmodule\n")


@pytest.mark.parametrize("line, table", [
    ("localparam logic [23:0] TRIM_TABLE_RESET = {8{3'd1}};", [1] * 8),
    ("localparam logic [23:0] TRIM_TABLE_RESET = 24'hFAC_688;", [0, 1, 2, 3, 4, 5, 6, 7]),
    ("localparam logic [23:0] TRIM_TABLE_RESET = 24'h05_3977;", [7, 6, 5, 4, 3, 2, 1, 0]),
])
def test_trim_table(tmp_path, line, table):
    logic(str(tmp_path), line)
    result = tcl(f"""
        set table [presets::trim_table {tmp_path}]
        puts $table
        puts [presets::trim_of $table 12]
    """, str(tmp_path))
    assert result.returncode == 0, result.stderr
    entries, entry = result.stdout.splitlines()
    assert [int(value) for value in entries.split()] == table
    assert int(entry) == table[1]


@pytest.mark.parametrize("line", [
    "localparam logic [23:0] TRIM_TABLE_RESET = {8{3'd9}};",
    "localparam logic [23:0] TRIM_TABLE_RESET = trim_default;",
    "localparam logic [31:0] PUMP_TABLE_RESET = 32'hEDCB_A998;",
])
def test_trim_table_refuses_garbled_lines(tmp_path, line):
    logic(str(tmp_path), line)
    result = tcl(f"presets::trim_table {tmp_path}\n", str(tmp_path))
    assert result.returncode != 0
