"""Tests of the shared Verilator build's key and lock, with a stand-in verilator."""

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
                      "while [ \"$1\" != --Mdir ]; do shift; done\n"
                      "mkdir -p \"$2\" && printf '#!/bin/sh\\n' > \"$2/model_benches\" && chmod +x \"$2/model_benches\"\n"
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


def test_one_build_serves_every_request_until_a_source_changes(tool, tmp_path):
    files = sources(tmp_path, {"m.sv": "module m; endmodule\n"})
    cache = tmp_path / "cache"
    first = sv.shared_build(files, 1, cache)
    assert sv.shared_build(files, 1, cache) == first
    assert (tool / "builds").read_text().count("build") == 1
    Path(files[0]).write_text("module m; wire w; endmodule\n")
    assert sv.shared_build(files, 1, cache) != first
    assert (tool / "builds").read_text().count("build") == 2


def test_a_failed_build_is_not_kept(tool, tmp_path):
    (tool / "bin" / "verilator").write_text("#!/bin/sh\n"
                                            "if [ \"$1\" = --version ]; then echo 'Verilator 9.9'; exit 0; fi\n"
                                            "echo '%Error: broken' ; exit 1\n")
    files = sources(tmp_path, {"m.sv": "module m; endmodule\n"})
    with pytest.raises(sv.ModelRunError):
        sv.shared_build(files, 1, tmp_path / "cache")
    assert not list((tmp_path / "cache").glob("*/built"))
