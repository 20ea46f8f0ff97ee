import pytest

from measure.ngpipe import Session
from measure.records import RecordError

DECK = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.end
"""


def test_values_follow_each_change(tmp_path):
    (tmp_path / "divider.sp").write_text(DECK)
    session = Session(tmp_path / "divider.sp", tmp_path)
    try:
        assert session.values("op", "print v(b)")["v(b)"] == pytest.approx(0.75)
        assert session.values("alter v1 dc=2", "op", "print v(b)")["v(b)"] == pytest.approx(1.5)
    finally:
        session.close()


def test_no_stale_values_after_a_failed_command(tmp_path):
    (tmp_path / "divider.sp").write_text(DECK)
    session = Session(tmp_path / "divider.sp", tmp_path)
    try:
        session.values("op", "print v(b)")
        # no analysis is run, so nothing may be printed from the one before
        assert "v(b)" not in session.values("print v(b)")
    finally:
        session.close()
