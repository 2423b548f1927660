# ----------------------------------------------------------------------------
# test_rtl_synthesis.py  Yosys synthesis of the logic, no latch
# ----------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trim.sv", ROOT / "rtl" / "pll_ctrl.sv",
           ROOT / "rtl" / "reset_sync.sv"]

SCRIPT = """\
read_slang {sources} --top {top}
hierarchy -check -top {top}
proc
check -assert
synth -top {top}
select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*
stat
"""


def synthesise(folder, sources, top):
    """Run yosys; return its log, raising RuntimeError on an error or a latch."""
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys is not installed")
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise RuntimeError(f"RTL source {source} is missing")
    script = folder / "synth.ys"
    script.write_text(SCRIPT.format(sources=" ".join(map(str, sources)), top=top))
    proc = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), str(script)],
                          capture_output=True, text=True, timeout=300)
    log = (folder / "synth.log").read_text() if (folder / "synth.log").is_file() else ""
    if proc.returncode != 0:
        raise RuntimeError(f"yosys failed (exit {proc.returncode}):\n{proc.stderr[-2000:]}")
    if re.search(r"Latch inferred", log):
        raise RuntimeError("yosys inferred a latch")
    return log


def test_controller_synthesises_without_latch(tmp_path):
    log = synthesise(tmp_path, SOURCES, "pll_ctrl")
    assert "0 errors" in log
    cells = re.search(r"=== pll_ctrl ===.*?(\d+)\s+cells", log, re.DOTALL)
    assert cells and int(cells.group(1)) > 500
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFF\w*", log, re.MULTILINE))
    assert flops > 100


def test_latch_is_refused(tmp_path):
    source = tmp_path / "leaky.sv"
    source.write_text("module leaky (input logic g, d, output logic q);\n"
                      "  always_comb if (g) q = d;\n"
                      "endmodule\n")
    with pytest.raises(RuntimeError, match="latch|exit"):
        synthesise(tmp_path, [source], "leaky")


def test_syntax_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken (input logic a, output logic y);\n  assign y = a +;\nendmodule\n")
    with pytest.raises(RuntimeError, match="yosys failed"):
        synthesise(tmp_path, [source], "broken")


def test_missing_source_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        synthesise(tmp_path, [tmp_path / "absent.sv"], "absent")
