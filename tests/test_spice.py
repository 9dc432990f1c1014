"""Tests of nattap.spice: a run that works, runs that must fail, and reading measures."""
import pytest

from nattap import spice


def test_run_rc_and_measure(tmp_path):
    deck = "\n".join(["* rc", "v1 a 0 pulse(0 1 0 1p 1p 1 2)", "r1 a b 1k", "c1 b 0 1n",
                      ".tran 1n 5u", ".meas tran vb find v(b) at=1u", ".end"])
    log, raw = spice.run(deck, tmp_path, "rc", raw=False)      # .meas prints without -r
    assert raw is None
    m = spice.measures(log, ["vb"])
    assert m["vb"] == pytest.approx(1 - 2.718281828 ** -1, abs=5e-3)
    _, raw = spice.run(deck, tmp_path, "rc_raw")
    assert raw.stat().st_size > 0


def test_run_failure_raises(tmp_path):
    deck = "* bad\nx1 a 0 nosuchsubckt\n.tran 1n 1u\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "bad")


def test_measures_missing_or_garbled():
    with pytest.raises(spice.SpiceError):
        spice.measures("foo = 1\n", ["bar"])
    with pytest.raises(spice.SpiceError):
        spice.measures("bar = 1.2.3e\n", ["bar"])
    assert spice.measures("  bar =  -2.5e-3\n", ["bar"])["bar"] == -2.5e-3


def test_analysis_seconds_known_and_missing():
    assert spice.analysis_seconds("x\nTotal analysis time (seconds) = 573.314\n") == 573.314
    with pytest.raises(spice.SpiceError):
        spice.analysis_seconds("Total elapsed time (seconds) = 2.0\n")


def test_spiceinit_is_written_once_and_replaced_whole(tmp_path):
    """Runs that share a folder must never see .spiceinit truncated: an equal file is left as
    it is (same inode, same content), a different one is replaced by a rename (a new inode),
    and a missing one is written."""
    p = spice.write_spiceinit(tmp_path)
    assert p.read_text() == spice.SPICEINIT
    ino = p.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert p.stat().st_ino == ino and p.read_text() == spice.SPICEINIT
    p.write_text("set num_threads=4\n")
    ino = p.stat().st_ino
    spice.write_spiceinit(tmp_path)
    assert p.read_text() == spice.SPICEINIT
    assert p.stat().st_ino != ino
    assert [q.name for q in tmp_path.iterdir()] == [".spiceinit"]


def test_spiceinit_writers_in_threads_of_one_process(tmp_path):
    """Sixteen threads writing the .spiceinit of one empty folder at once all succeed, and the
    folder ends with the one whole file (the lane's threshold searches start so)."""
    from concurrent.futures import ThreadPoolExecutor
    import threading
    go = threading.Barrier(16)

    def write(_):
        go.wait()
        return spice.write_spiceinit(tmp_path)

    with ThreadPoolExecutor(16) as ex:
        list(ex.map(write, range(16)))
    assert [q.name for q in tmp_path.iterdir()] == [".spiceinit"]
    assert (tmp_path / ".spiceinit").read_text() == spice.SPICEINIT
