"""Tests of the line weights and carry errors on synthetic currents."""

import numpy as np
import pytest

from olodac import weights
from olodac.measure import WaveformError
from olodac.weights import LINES, LSB_CHARGE, NOMINAL_LSB, carry_errors, differential_weights, line_charges

STEP = 0.1e-9
STOP = 3.6e-6


def currents(extra_p=None, extra_n=None, cross=0.0):
    """Currents into sum_p and sum_n: each line drives its nominal charge as a 3 ns pulse.

    extra_p and extra_n map a line to added charge in LSB; cross is the share of
    every line's charge that also reaches the other summing node.
    """
    t = np.arange(0.0, STOP, STEP)
    into = {"p": np.zeros_like(t), "n": np.zeros_like(t)}
    for side, extra in (("p", extra_p or {}), ("n", extra_n or {})):
        other = "n" if side == "p" else "p"
        for line in range(LINES):
            charge = (NOMINAL_LSB[line] + extra.get(line, 0.0)) * LSB_CHARGE
            start = weights.rise_time(side, line)
            pulse = np.where((t >= start) & (t < start + 3e-9), charge / 3e-9, 0.0)
            into[side] += pulse
            into[other] += cross * pulse
    return t, into["p"], into["n"]


def errors_of(*args, **kwargs):
    t, current_p, current_n = currents(*args, **kwargs)
    return carry_errors(differential_weights(line_charges(t, current_p, current_n)))


def test_ideal_array_has_no_carry_error():
    errors, lsb = errors_of()
    assert lsb == pytest.approx(LSB_CHARGE, rel=1e-3)
    assert len(errors) == 16
    assert max(abs(value) for value in errors.values()) < 2e-3


def test_large_element_moves_its_own_carry():
    # P element 4 turns on at 319 to 320; half an LSB more charge gives half an LSB of step error
    errors, _ = errors_of(extra_p={4: 0.5})
    assert errors["319 to 320"] == pytest.approx(0.5, abs=0.01)
    assert errors["63 to 64"] == pytest.approx(0.0, abs=0.01)
    # N element 15 - n turns off at carry n, so N element 4 belongs to 703 to 704
    errors, _ = errors_of(extra_n={4: 0.5})
    assert errors["703 to 704"] == pytest.approx(0.5, abs=0.01)


def test_large_binary_bits_move_every_carry_the_other_way():
    errors, _ = errors_of(extra_p={15: 0.5})
    assert errors["63 to 64"] == pytest.approx(-0.5, abs=0.01)
    assert errors["959 to 960"] == pytest.approx(-0.5, abs=0.01)
    assert errors["7 to 8"] == pytest.approx(0.0, abs=0.01)


def test_bridge_carry():
    # b3 is line 17; b2 to b0 behind the bridge are lines 18 to 20
    errors, _ = errors_of(extra_p={17: 0.25})
    assert errors["7 to 8"] == pytest.approx(0.25, abs=0.01)
    errors, _ = errors_of(extra_p={17: 0.25}, extra_n={17: 0.25})
    assert errors["7 to 8"] == pytest.approx(0.5, abs=0.01)
    errors, _ = errors_of(extra_p={18: 0.25})
    assert errors["7 to 8"] == pytest.approx(-0.25, abs=0.01)


def test_cross_coupling_counts_against_a_line():
    t, current_p, current_n = currents(cross=0.1)
    result = differential_weights(line_charges(t, current_p, current_n))
    assert result["p"][0] == pytest.approx(0.9 * 32 * LSB_CHARGE, rel=1e-3)
    assert result["n"][20] == pytest.approx(0.9 * 0.5 * LSB_CHARGE, rel=1e-3)


def test_inverted_line_fails():
    t, current_p, current_n = currents(extra_p={3: -64.0})
    with pytest.raises(WaveformError, match="line p3"):
        carry_errors(differential_weights(line_charges(t, current_p, current_n)))


def test_truncated_waveform_fails():
    t, current_p, current_n = currents()
    keep = t < 3.0e-6
    with pytest.raises(WaveformError, match="does not cover"):
        line_charges(t[keep], current_p[keep], current_n[keep])


def test_dead_block_fails():
    t, current_p, current_n = currents()
    with pytest.raises(WaveformError, match="endpoint LSB"):
        carry_errors(differential_weights(line_charges(t, 0.01 * current_p, 0.01 * current_n)))


def write(path, t, current_p, current_n):
    rows = ["time i(vsum_p) i(vsum_n)"] + [f"{a:.12e} {b:.12e} {c:.12e}" for a, b, c in zip(t, current_p, current_n)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("first, second", [(0.3, -0.4), (-0.4, 0.3)])
def test_main_prints_worst_magnitude(tmp_path, capsys, first, second):
    t, current_p, current_n = currents(extra_p={0: first, 1: second})
    write(tmp_path / "weights.dat", t, current_p, current_n)
    assert weights.main([str(tmp_path)]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("carry_error_lsb")]
    assert float(line[0].split("=")[1]) == pytest.approx(0.4, abs=0.01)


def test_main_fails_without_waveform(tmp_path):
    assert weights.main([str(tmp_path)]) == 1


def test_main_fails_on_garbled_waveform(tmp_path):
    t, current_p, current_n = currents()
    write(tmp_path / "weights.dat", t, current_p, current_n)
    text = (tmp_path / "weights.dat").read_text().splitlines()
    text[500] = "1.0e-7 nan-ish 2.0"
    (tmp_path / "weights.dat").write_text("\n".join(text) + "\n")
    assert weights.main([str(tmp_path)]) == 1


def test_schedule_matches_deck():
    deck = (weights.__file__.rsplit("/", 2)[0] + "/benches/weights.sp")
    text = open(deck).read()
    assert ".param t_first = 1u" in text
    assert ".param t_step = 60n" in text
    assert weights.FIRST_RISE == pytest.approx(1e-6) and weights.LINE_STEP == pytest.approx(60e-9)
    assert "vd_n0 src_n0 0 pwl(0 0 {t_first + 21*t_step}" in text
