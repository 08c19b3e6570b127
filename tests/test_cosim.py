import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

def clone_for_rtl(folder):
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder


def make(folder, *targets):
    for tool in ("make", "ngspice", "verilator", "g++", "nm"):
        assert shutil.which(tool), "%s is not on PATH" % tool
    return subprocess.run(["make", "-C", str(folder), *targets], capture_output=True, text=True,
                          env=dict(os.environ), timeout=600)


def compiled_shim(folder):
    depends = folder / "build" / "sar_ctrl_cosim_obj_dir" / "verilator_shim.d"
    text = depends.read_text()
    sources = re.findall(r"(\S*verilator_shim\.cpp)", text)
    assert sources, "no shim source in %s" % depends
    return sources[0]


def test_capital_path_compiles_patched_shim(tmp_path):
    folder = clone_for_rtl(tmp_path / "Projects" / "DauBranch")
    result = make(folder, "rtl")
    assert result.returncode == 0, result.stdout + result.stderr

    source = compiled_shim(folder)
    assert "scripts/src" not in source, "stock shim compiled: " + source
    resolved = (folder / "build" / "sar_ctrl_cosim_obj_dir" / source).resolve()
    assert resolved == (folder / "build" / "shim" / "src" / "verilator_shim.cpp").resolve()
    assert "(1ULL << " in resolved.read_text()


def test_rtl_refuses_library_without_marker(tmp_path):
    folder = clone_for_rtl(tmp_path / "Stock")
    build = folder / "build"
    build.mkdir()
    stub = build / "stub.c"
    stub.write_text("int sar_ctrl_stub(void) { return 0; }\n")
    library = build / "sar_ctrl_cosim.so"
    compiled = subprocess.run(["gcc", "-shared", "-fpic", "-o", str(library), str(stub)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    # the stand-in library is newer than the sources, so make only runs the check
    (build / "shim" / "src").mkdir(parents=True)
    (build / "shim" / "src" / "verilator_shim.cpp").write_text("")
    for path in (build / "shim" / "src" / "verilator_shim.cpp", library):
        os.utime(path, None)

    result = make(folder, "rtl")
    assert result.returncode != 0
    assert "not compiled from the patched shim" in result.stderr
    assert not library.exists()
