#-------------------------------------------------------------------------------
# test_op_check.py    Fallback operating points refused
#-------------------------------------------------------------------------------

from angmod import op_check

CLEAN = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
gain_db = 73.4
"""

SOURCE = CLEAN + "Warning: True gmin stepping failed\nNote: Starting source stepping\n"

TRANSIENT = CLEAN + "Transient op started\nNote: Transient op finished successfully\n"


def run(tmp_path, monkeypatch, capsys, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = op_check.main([])
    return status, capsys.readouterr().out


def test_gmin_stepping_passes(tmp_path, monkeypatch, capsys):
    status, out = run(tmp_path, monkeypatch, capsys, CLEAN)
    assert status == 0
    assert "op_fallbacks = 0" in out


def test_source_stepping_fails(tmp_path, monkeypatch, capsys):
    status, out = run(tmp_path, monkeypatch, capsys, SOURCE)
    assert status == 1
    assert "op_fallbacks = 1" in out


def test_transient_operating_point_fails(tmp_path, monkeypatch, capsys):
    status, out = run(tmp_path, monkeypatch, capsys, TRANSIENT)
    assert status == 1
    assert "op_fallbacks = 2" in out


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    status, out = run(tmp_path, monkeypatch, capsys, None)
    assert status == 1
    assert "ERROR" in out


def test_empty_log_fails(tmp_path, monkeypatch, capsys):
    status, out = run(tmp_path, monkeypatch, capsys, "")
    assert status == 1
