import pytest

from botrell.characterize import waves

DECK = "* bench\n.include cells.spice\nv1 a 0 1\n.tran 1p 1n\n.end\n"


def test_wave_deck_writes_the_signals():
    deck = waves.wave_deck(DECK, "/runs/cells.spice")
    assert ".include /runs/cells.spice\n" in deck
    assert "wrdata waves.txt v(wcut) v(bl15) v(blb15) v(pch_b)\n.endc\n.end" in deck
    assert deck.index(".control") > deck.index(".tran")


@pytest.mark.parametrize("deck, words", [
    (DECK.replace(".include cells.spice\n", ""), "cells.spice once"),
    (DECK + ".include cells.spice\n", "cells.spice once"),
    (DECK.replace(".end\n", ""), "no .end line"),
])
def test_wave_deck_refuses_a_strange_deck(deck, words):
    with pytest.raises(ValueError, match=words):
        waves.wave_deck(deck, "/runs/cells.spice")


@pytest.mark.parametrize("missing", ["run.sp", "cells.spice"])
def test_run_folder_without_its_files_fails(tmp_path, missing):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / missing).unlink()
    assert waves.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_pattern_windows_are_the_inverse_write_and_read_of_word_line_1():
    (write, write_window), (read, read_window) = waves.pattern_windows()
    assert write.startswith("write") and write_window == pytest.approx((47.5, 50.0))
    assert read.startswith("read") and read_window == pytest.approx((52.5, 55.0))


def test_pattern_deck_writes_its_signals():
    deck = waves.wave_deck(DECK, "/runs/cells.spice", waves.PATTERN_SIGNALS)
    assert "wrdata waves.txt v(wl1) v(bl1) v(blb1) v(pch_b) v(wen)\n" in deck
