"""Board ground of the benches."""

import pytest

from arophase import bench
from arophase.bench import BenchError

PARAMETERS = ("SIGNOFF_GROUND_NH", "SIGNOFF_GROUND_CORE_NH", "SIGNOFF_GROUND_OUT_NH", "SIGNOFF_GROUND_FILTER_NH")


@pytest.fixture(autouse=True)
def board_values(monkeypatch):
    for key in PARAMETERS:
        monkeypatch.delenv(key, raising=False)


def test_ground_lines_carry_the_board():
    lines = bench.ground_lines()
    for pin, inductor, _ in bench.GROUND_PINS:
        assert bench.inductance_nh(lines, inductor, f"{pin}_DIE") == pytest.approx(bench.GROUND_NH[pin])


def test_sweep_value_reaches_its_own_pin(monkeypatch):
    monkeypatch.setenv("SIGNOFF_GROUND_OUT_NH", "0.5")
    lines = bench.ground_lines()
    assert bench.inductance_nh(lines, "LGNDO", "VSSO_DIE") == pytest.approx(0.5)
    assert bench.inductance_nh(lines, "LGND", "VSS_DIE") == pytest.approx(0.1)
    assert bench.inductance_nh(lines, "LGNDC", "VSSC_DIE") == pytest.approx(0.1)
    assert bench.inductance_nh(lines, "LGNDF1", "VSSF1_DIE") == pytest.approx(0.1)
    monkeypatch.setenv("SIGNOFF_GROUND_NH", "0")
    assert bench.inductance_nh(bench.ground_lines(), "LGND", "VSS_DIE") == pytest.approx(1e-6)


def test_filter_sweep_moves_both_filter_pins(monkeypatch):
    monkeypatch.setenv("SIGNOFF_GROUND_FILTER_NH", "0.2")
    lines = bench.ground_lines()
    assert bench.inductance_nh(lines, "LGNDF1", "VSSF1_DIE") == pytest.approx(0.2)
    assert bench.inductance_nh(lines, "LGNDF2", "VSSF2_DIE") == pytest.approx(0.2)
    assert bench.inductance_nh(lines, "LGNDO", "VSSO_DIE") == pytest.approx(0.1)


@pytest.mark.parametrize("text", ["", "half", "-0.1", "nan", "inf"])
def test_sweep_value_must_be_an_inductance(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_GROUND_CORE_NH", text)
    with pytest.raises(BenchError):
        bench.ground_lines()


def test_inductance_of_a_deck():
    lines = ["* deck", "XDUT A B VSS_DIE arophase", "LGND VSS_DIE 0 0.25n", "LGNDO 0 VSSO_DIE 2n"]
    assert bench.inductance_nh(lines, "LGND", "VSS_DIE") == pytest.approx(0.25)
    # either node order, and a factor of 8 apart from the other
    assert bench.inductance_nh(lines, "LGNDO", "VSSO_DIE") == pytest.approx(2.0)


FILTER_PINS = ["LGNDF1 VSSF1_DIE 0 0.15n", "LGNDF2 VSSF2_DIE 0 0.15n"]


def test_printed_figures(tmp_path, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["* deck", "LGND VSS_DIE 0 0.3n", "LGNDC VSSC_DIE 0 0.1n", "LGNDO VSSO_DIE 0 0.2n"]
                              + FILTER_PINS))
    bench.print_ground(deck)
    printed = capsys.readouterr().out
    assert "ground_nh = 0.3\n" in printed
    assert "ground_core_nh = 0.1\n" in printed
    assert "ground_out_nh = 0.2\n" in printed
    assert printed.count("ground_filter_nh = 0.15\n") == 1


def test_printed_figures_fail_when_a_pin_is_dropped(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["* deck", "LGND VSS_DIE 0 0.3n", "LGNDO VSSO_DIE 0 0.2n"] + FILTER_PINS))
    with pytest.raises(BenchError):
        bench.print_ground(deck)

    # one of the filter's two pins dropped
    deck.write_text("\n".join(["* deck", "LGND VSS_DIE 0 0.3n", "LGNDC VSSC_DIE 0 0.1n", "LGNDO VSSO_DIE 0 0.2n"]
                              + FILTER_PINS[:1]))
    with pytest.raises(BenchError):
        bench.print_ground(deck)


def test_printed_figures_fail_when_filter_pins_differ(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["* deck", "LGND VSS_DIE 0 0.3n", "LGNDC VSSC_DIE 0 0.1n", "LGNDO VSSO_DIE 0 0.2n",
                               "LGNDF1 VSSF1_DIE 0 0.1n", "LGNDF2 VSSF2_DIE 0 0.2n"]))
    with pytest.raises(BenchError, match="different inductances"):
        bench.print_ground(deck)


@pytest.mark.parametrize("lines", [
    ["XDUT A B VSS_DIE arophase"],                          # dropped
    ["LGND VSS_DIE 0 0.1n", "LGND VSS_DIE 0 0.1n"],          # twice
    ["LGND VSS_DIE VSS 0.1n"],                               # not to ground
    ["LGND VSS_DIE 0 0.1u"],                                 # not in nH
    ["LGND VSS_DIE 0 0.1.2n"],                               # garbled
    ["LGND VSS_DIE 0"],                                      # no value
])
def test_inductance_fails_on_a_bad_deck(lines):
    with pytest.raises(BenchError):
        bench.inductance_nh(lines, "LGND", "VSS_DIE")
