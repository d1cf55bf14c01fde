import pytest

from measure.frames import read_log


def test_reads_frames_and_done_edges():
    frames, edges = read_log("tests/cases/frames_good.log")
    assert [frame.code for frame in frames] == [250, 1]
    assert frames[1].forced == 128 and frames[1].flag == 1 and frames[0].flag == 0
    assert [edge.rdy for edge in edges] == ["1", "0"]


@pytest.mark.parametrize("name", ["frames_unknown.log", "frames_garbled.log"])
def test_bad_logs_fail(name):
    with pytest.raises(ValueError):
        read_log(f"tests/cases/{name}")


def test_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        read_log("tests/cases/absent.log")
