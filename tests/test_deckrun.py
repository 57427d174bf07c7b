# ==============================================================================
# test_deckrun.py
# The bench runner's verdict on exit status, stdout and stderr
# ==============================================================================
import pytest

from deckrun import GMIN_NOTES, judged

START, DONE = GMIN_NOTES
OUTPUT = "ron_ohm = 6.406e+02\n"


@pytest.mark.parametrize("stderr", ["", "\n\n", f"{START}\n{DONE}\n", f"{START}\n", f"{DONE}\n"],
                         ids=["empty", "blank_lines", "both_notes", "start_note", "done_note"])
def test_clean_runs_pass(stderr):
    assert judged(0, OUTPUT, stderr) == OUTPUT


@pytest.mark.parametrize("note", [START, DONE], ids=["start_note", "done_note"])
@pytest.mark.parametrize("other", ["Warning: singular matrix", "Note: No compatibility mode selected!"])
@pytest.mark.parametrize("first", [True, False], ids=["other_first", "note_first"])
def test_note_beside_any_other_line_fails(note, other, first):
    lines = [other, note] if first else [note, other]
    with pytest.raises(RuntimeError):
        judged(0, OUTPUT, "\n".join(lines) + "\n")


@pytest.mark.parametrize("line", [f"x{START}", f"{START} ", f"{DONE}.", f"  {DONE}",
                                  START[:-1], f"{START}{DONE}"],
                         ids=["prefix", "trailing_space", "suffix", "indent", "cut_short", "joined"])
def test_line_that_only_holds_a_note_fails(line):
    with pytest.raises(RuntimeError):
        judged(0, OUTPUT, line + "\n")


@pytest.mark.parametrize("stderr", ["", f"{START}\n{DONE}\n"], ids=["empty", "both_notes"])
def test_non_zero_exit_fails(stderr):
    with pytest.raises(RuntimeError):
        judged(1, OUTPUT, stderr)


def test_error_in_stdout_fails():
    with pytest.raises(RuntimeError):
        judged(0, OUTPUT + "Error: no such vector v(b76)\n", "")
