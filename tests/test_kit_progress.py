import re

import pytest

from slotdriver import kit

# ngspice output around a transient, as batch mode writes it without norefvalue
QUIET = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n\nNo. of Data Rows : 3000008\n"
LOUD = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
        " Reference value :  2.79063e-08\r Reference value :  5.66653e-08\r Reference value :  8.70533e-08\r\n"
        "No. of Data Rows : 3000008\n")


# fragment parser

def test_reference_times_known_answer():
    assert kit.reference_times(LOUD.encode()) == pytest.approx([2.79063e-08, 5.66653e-08, 8.70533e-08])
    assert kit.reference_times(QUIET.encode()) == []


@pytest.mark.parametrize("garbled", [b" Reference value :  1.2.3e-08\r", b" Reference value :  e-\r",
                                     b" Reference value :  1e999\r", b" Reference value :  -4e-09\r",
                                     b" Reference value :  4.0e-0", b" Reference value :  4.0e-0 Reference"])
def test_garbled_fragment_is_no_progress(garbled):
    assert kit.reference_times(garbled) == []
    assert kit.reference_times(b" Reference value :  2.0e-08\r" + garbled) == pytest.approx([2.0e-08])


def test_tracker_joins_a_fragment_split_between_chunks():
    tracker = kit.ReferenceTracker()
    assert tracker.latest is None
    tracker.feed(b"\n Reference value :  3.1e-08\r Reference val")
    assert tracker.latest == pytest.approx(3.1e-08)
    tracker.feed(b"ue :  4.00000e-08\r")
    assert tracker.latest == pytest.approx(4.0e-08)


def test_tracker_keeps_the_last_good_time_over_a_garbled_one():
    tracker = kit.ReferenceTracker()
    tracker.feed(b" Reference value :  4.0e-08\r")
    tracker.feed(b" Reference value :  4.1x-08\r" + b"x" * 10000)
    assert tracker.latest == pytest.approx(4.0e-08)


def test_tracker_keeps_streams_apart():
    tracker = kit.ReferenceTracker()
    tracker.feed(b" Reference value :  5.0", stream=1)
    tracker.feed(b"e-08\r", stream=2)
    assert tracker.latest is None


# stripping

def test_stripped_log_equals_the_quiet_one():
    assert kit.strip_references(LOUD) == QUIET


def test_stripping_keeps_lines_behind_a_garbled_fragment():
    text = kit.strip_references(" Reference value :  1.2Error: no convergence\nnext\r\n")
    assert text.splitlines() == ["Error: no convergence", "next"]
    assert any(kit._fatal(line) for line in text.splitlines())


def test_stripping_reads_newlines_as_text_mode_does():
    assert kit.strip_references("a\r\nb\rc\n") == "a\nb\nc\n"


# progress line

def test_progress_line():
    assert kit.progress_line("lane", 40.21e-9, 104.2e-9, 186.0) == "lane: transient at 40.2 of 104.2 ns, 3.1 CPU min"
    assert (kit.progress_line("lane", 15.04e-9, 84.7e-9, 54.0, "model/table42/coarse/clkmux_trim")
            == "lane: model/table42/coarse/clkmux_trim transient at 15.0 of 84.7 ns, 0.9 CPU min")
    assert kit.progress_line("lane", 40.21e-9, None, None) == "lane: transient at 40.2 ns"
    assert kit.progress_line("lane", None, 104.2e-9, 30.0) == "lane: no transient time yet, 0.5 CPU min"


@pytest.mark.parametrize("text, stop", [("tran 10p 97.4n\n", 97.4e-9), (".tran 5e-12 8.45e-08\n", 84.5e-9),
                                        ("* pulse\n  tran 50p 28.7n\nmeas tran x avg v(a)\n", 28.7e-9),
                                        (".TRAN 20P 500NS\n", 500e-9), ("* stimulus holds the tran line\n", None)])
def test_transient_stop_of_a_deck(text, stop):
    assert kit.transient_stop(text) == (None if stop is None else pytest.approx(stop))


def test_deck_label_under_the_bench_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "progress_root", tmp_path)
    assert kit.deck_label(tmp_path / "model" / "table42" / "fine", "clkmux_trim") == "model/table42/fine/clkmux_trim"
    assert kit.deck_label("/elsewhere/run", "pulse") == "pulse"
    monkeypatch.setattr(kit, "progress_root", None)
    assert kit.deck_label(tmp_path / "model" / "pulse", "pulse") == "pulse"


# a real run

DECK = """progress
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 400n
.endc
.end
"""


def test_run_reports_progress_and_logs_as_without(tmp_path, monkeypatch, capsys):
    quiet = kit.run(DECK, tmp_path / "quiet", "rc")
    assert "set norefvalue" in (tmp_path / "quiet" / ".spiceinit").read_text()

    monkeypatch.setattr(kit, "progress_label", "test")
    monkeypatch.setattr(kit, "PROGRESS_SECONDS", 0.05)
    monkeypatch.setattr(kit, "progress_root", tmp_path)
    loud = kit.run(DECK, tmp_path / "loud", "rc")
    assert "set norefvalue" not in (tmp_path / "loud" / ".spiceinit").read_text()
    assert loud == quiet == (tmp_path / "loud" / "rc.log").read_text()
    assert "Reference value" not in loud
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == f"test: rc deck in {tmp_path / 'loud'}"
    assert len(lines) > 1 and all(line.startswith("test: loud/rc ") for line in lines[1:])
    # the deck's own tran line gives the stop time
    assert any(re.search(r"transient at [\d.]+ of 400\.0 ns", line) for line in lines[1:])


def test_with_stop_sets_the_ns_tran_line_and_refuses_a_deck_without_one():
    text = ".control\ntran 10p 24n\n.endc\n"
    assert kit.stop_ns(kit.with_stop(text, 40e-9), "hand") == pytest.approx(40e-9)
    with pytest.raises(ValueError):
        kit.with_stop("* no analysis\n.end\n", 40e-9)
    with pytest.raises(ValueError):
        kit.stop_ns("* no analysis\n.end\n", "hand")
