"""Tests of the Verilator builds' keys and look-up, with a stand-in verilator."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sv  # noqa: E402


@pytest.fixture
def tool(tmp_path, monkeypatch):
    """A verilator that prints a version and writes an executable, counting its builds."""
    script = tmp_path / "bin" / "verilator"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\n"
                      "if [ \"$1\" = --version ]; then echo 'Verilator 9.9'; exit 0; fi\n"
                      "while [ $# -gt 0 ]; do case \"$1\" in -o) top=$2 ;; --Mdir) dir=$2 ;; esac; shift; done\n"
                      "mkdir -p \"$dir\" && printf '#!/bin/sh\\n' > \"$dir/$top\" && chmod +x \"$dir/$top\" && touch \"$dir/$top.cpp\"\n"
                      f"echo build >> {tmp_path}/builds\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def sources(folder, texts):
    paths = []
    for name, text in texts.items():
        path = folder / name
        path.write_text(text)
        paths.append(str(path))
    return paths


def test_the_key_follows_the_text_and_not_the_folder(tool, tmp_path):
    first = tmp_path / "a"
    second = tmp_path / "b"
    first.mkdir()
    second.mkdir()
    verilator = str(tool / "bin" / "verilator")
    same = sv.source_key(verilator, sources(first, {"m.sv": "module m; endmodule\n"}))
    assert sv.source_key(verilator, sources(second, {"m.sv": "module m; endmodule\n"})) == same
    assert sv.source_key(verilator, sources(second, {"m.sv": "module m; wire w; endmodule\n"})) != same


def test_the_key_follows_the_options(tool, tmp_path):
    verilator = str(tool / "bin" / "verilator")
    files = sources(tmp_path, {"m.sv": "module m; endmodule\n"})
    assert sv.source_key(verilator, files, ["-O2"]) != sv.source_key(verilator, files, ["-O0"])


@pytest.fixture
def tops(tool, tmp_path, monkeypatch):
    """The slice top on one stand-in source, built under tmp_path/builds."""
    files = sources(tmp_path, {"m.sv": "module m; endmodule\n"})
    monkeypatch.setattr(sv, "top_files", lambda top: files)
    return files, tmp_path / "verilator_builds"


def test_a_missing_binary_fails_and_names_the_make_target(tops):
    files, builds = tops
    with pytest.raises(sv.ModelRunError, match="make verilator"):
        sv.binary(sv.SLICE, builds)


def test_a_build_is_found_until_a_source_changes(tool, tops):
    files, builds = tops
    executable, made = sv.compile_top(sv.SLICE, builds)
    assert made and executable.name == sv.SLICE
    assert [path.name for path in executable.parent.iterdir()] == [sv.SLICE]
    assert sv.binary(sv.SLICE, builds) == executable
    assert sv.compile_top(sv.SLICE, builds) == (executable, False)
    assert (tool / "builds").read_text().count("build") == 1
    Path(files[0]).write_text("module m; wire w; endmodule\n")
    with pytest.raises(sv.ModelRunError, match="make verilator"):
        sv.binary(sv.SLICE, builds)
    assert sv.compile_top(sv.SLICE, builds)[0] != executable
    assert (tool / "builds").read_text().count("build") == 2


def test_a_failed_build_is_not_found(tool, tops):
    files, builds = tops
    (tool / "bin" / "verilator").write_text("#!/bin/sh\n"
                                            "if [ \"$1\" = --version ]; then echo 'Verilator 9.9'; exit 0; fi\n"
                                            "echo '%Error: broken' ; exit 1\n")
    with pytest.raises(sv.ModelRunError, match="broken"):
        sv.compile_top(sv.SLICE, builds)
    assert not list(builds.glob("*/built"))
    with pytest.raises(sv.ModelRunError, match="make verilator"):
        sv.binary(sv.SLICE, builds)


def test_a_model_bench_links_the_built_binary(tops, tmp_path, monkeypatch):
    files, builds = tops
    monkeypatch.setattr(sv, "BUILDS", builds)
    with pytest.raises(sv.ModelRunError, match="make verilator"):
        sv.build(tmp_path / "run", "window_bench")
    executable, _ = sv.compile_top(sv.TOP, builds)
    link = sv.build(tmp_path / "run", "window_bench")
    assert link.name == "window_bench" and link.resolve() == executable.resolve()
    with pytest.raises(sv.ModelRunError):
        sv.build(tmp_path / "run", "no_such_bench")


def test_an_unknown_top_is_refused():
    with pytest.raises(sv.ModelRunError):
        sv.top_files("no_such_top")
