import pytest

from joitrim import bench


def test_unset_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.env("SIGNOFF_DIR")


def test_run_returns_the_log(tmp_path):
    output = bench.run(tmp_path, "divider", "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n"
                       ".control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n", cwd=tmp_path)
    assert "half = 1" in output
    assert (tmp_path / "divider.log").is_file()


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path, "broken", "* broken\nr1 a 0 1k\n.control\nlet x = nosuchvector\n.endc\n.end\n",
                  cwd=tmp_path)
