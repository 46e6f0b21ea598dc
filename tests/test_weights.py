"""Tests of the line weights and carry errors on synthetic currents."""

import numpy as np
import pytest

from olodac import weights
from olodac.measure import WaveformError
from olodac.weights import (LINES, LSB_CHARGE, LSB_VOLTS, NOMINAL_LSB, carry_errors, check_edges,
                            differential_weights, line_charges, line_moments, step_areas)

STEP = 0.1e-9
STOP = 6.2e-6
WIDTH = 3e-9
DELAY = 1e-9
MEAN_DELAY = DELAY + WIDTH / 2


def pulse(t, start, charge):
    """A raised-cosine current pulse of the given charge, WIDTH long from start."""
    phase = (t - start) / WIDTH
    inside = (phase >= 0) & (phase < 1)
    return np.where(inside, charge / WIDTH * (1 - np.cos(2 * np.pi * phase)), 0.0)


def currents(extra_p=None, extra_n=None, cross=0.0, late=None, falls=True):
    """Currents into sum_p and sum_n: each line drives its nominal charge as a 3 ns pulse at each edge.

    Every pulse starts DELAY after its input edge, so its mean delay is
    MEAN_DELAY. extra_p and extra_n map a line to added charge in LSB; cross
    is the share of every line's charge that also reaches the other summing
    node; late maps (side, line, edge) to added delay in seconds. Without
    falls the lines rise only.
    """
    t = np.arange(0.0, STOP, STEP)
    late = late or {}
    into = {"p": np.zeros_like(t), "n": np.zeros_like(t)}
    for side, extra in (("p", extra_p or {}), ("n", extra_n or {})):
        other = "n" if side == "p" else "p"
        for line in range(LINES):
            charge = (NOMINAL_LSB[line] + extra.get(line, 0.0)) * LSB_CHARGE
            for edge, sign in (("rise", 1.0), ("fall", -1.0)) if falls else (("rise", 1.0),):
                start = weights.edge_time(side, line, edge) + DELAY + late.get((side, line, edge), 0.0)
                current = pulse(t, start, sign * charge)
                into[side] += current
                into[other] += cross * current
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


def test_truncated_before_the_falls_fails():
    t, current_p, current_n = currents()
    keep = t < 5.0e-6
    with pytest.raises(WaveformError, match="does not cover"):
        line_charges(t[keep], current_p[keep], current_n[keep])
    with pytest.raises(WaveformError, match="does not cover"):
        line_moments(t[keep], current_p[keep], current_n[keep])


def test_missing_falls_fail():
    t, current_p, current_n = currents(falls=False)
    with pytest.raises(WaveformError, match="line p0 gives .* at its fall"):
        check_edges(line_moments(t, current_p, current_n), LSB_CHARGE)


def steps_of(*args, **kwargs):
    t, current_p, current_n = currents(*args, **kwargs)
    _, lsb = carry_errors(differential_weights(line_charges(t, current_p, current_n)))
    moments = line_moments(t, current_p, current_n)
    check_edges(moments, lsb)
    return moments, step_areas(moments, lsb)


def test_moments_give_each_line_its_charge_and_delay():
    moments, _ = steps_of(late={("n", 16, "fall"): 0.4e-9})
    for (side, edge), (charges, first) in moments.items():
        sign = weights.edge_sign(side, edge)
        assert charges / LSB_CHARGE == pytest.approx(sign * np.array(NOMINAL_LSB), rel=1e-6)
        expected = np.full(LINES, MEAN_DELAY)
        if (side, edge) == ("n", "fall"):
            expected[16] += 0.4e-9
        assert first / charges == pytest.approx(expected, abs=1e-13)


def test_equal_delays_leave_no_net_area():
    # Raw areas are those of one LSB settling MEAN_DELAY late, negative up and positive down
    _, steps = steps_of()
    settling = LSB_VOLTS * MEAN_DELAY
    assert steps["up"]["raw"] == pytest.approx(-settling, rel=1e-4)
    assert steps["down"]["raw"] == pytest.approx(settling, rel=1e-4)
    assert steps["up"]["height"] == pytest.approx(1.0, abs=1e-6)
    assert steps["down"]["height"] == pytest.approx(-1.0, abs=1e-6)
    for name in ("up", "down"):
        assert abs(steps[name]["net"]) < 1e-3 * settling


def test_equal_delays_at_each_edge_leave_no_net_area():
    late = {(side, line, "fall"): 0.7e-9 for side in ("p", "n") for line in range(LINES)}
    _, steps = steps_of(late=late)
    assert steps["down"]["raw"] == pytest.approx(LSB_VOLTS * (MEAN_DELAY + 0.7e-9), rel=1e-4)
    for name in ("up", "down"):
        assert abs(steps[name]["net"]) < 1e-15


# 32 LSB of charge 1 ns late is 32 x 1 ns x 1.953 mV = 62.5 pV s, against the settling of the step
@pytest.mark.parametrize("event, up, down", [
    (("p", 7, "rise"), -62.5, 0.0),
    (("p", 7, "fall"), 0.0, 62.5),
    (("n", 7, "fall"), -62.5, 0.0),
    (("n", 7, "rise"), 0.0, 62.5),
])
def test_late_element_gives_its_own_area(event, up, down):
    _, steps = steps_of(late={event: 1e-9})
    assert steps["up"]["net"] * 1e12 == pytest.approx(up, abs=0.01)
    assert steps["down"]["net"] * 1e12 == pytest.approx(down, abs=0.01)


def test_late_binary_bits_give_the_opposite_area():
    # P b0 also falls in the one-LSB step down, so half an LSB of it comes back there
    late = {("p", line, "fall"): 1e-9 for line in weights.BINARY}
    _, steps = steps_of(late=late)
    assert steps["up"]["net"] * 1e12 == pytest.approx(31.5 * 1e-9 * LSB_VOLTS * 1e12, abs=0.01)
    assert steps["down"]["net"] * 1e12 == pytest.approx(-0.5 * 1e-9 * LSB_VOLTS * 1e12, abs=0.01)


def test_late_one_lsb_step_counts_against_the_mid_scale_step():
    # P b0 rises in the one-LSB step up, so the mid-scale step up reads early against it,
    # and in the mid-scale step down, where its half LSB comes late
    _, steps = steps_of(late={("p", 20, "rise"): 1e-9})
    assert steps["up"]["raw"] == pytest.approx(steps_of()[1]["up"]["raw"], rel=1e-6)
    assert steps["up"]["net"] * 1e12 == pytest.approx(0.5 * 1e-9 * LSB_VOLTS * 1e12, abs=0.01)
    assert steps["down"]["net"] * 1e12 == pytest.approx(-0.5 * 1e-9 * LSB_VOLTS * 1e12, abs=0.01)


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("weights:"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


@pytest.mark.parametrize("rise, fall, expected", [(1e-9, 0.5e-9, 62.5), (0.5e-9, 1e-9, 62.5), (0.5e-9, 0.2e-9, 31.25)])
def test_main_prints_worst_moment(tmp_path, capsys, rise, fall, expected):
    t, current_p, current_n = currents(late={("p", 7, "rise"): rise, ("p", 7, "fall"): fall})
    write(tmp_path / "weights.dat", t, current_p, current_n)
    assert weights.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert figures(out)["moment_pvs"] == pytest.approx(expected, abs=0.01)
    delays = [line for line in out.splitlines() if line.startswith("weights: p rise delays ns")]
    values = [float(value) for value in delays[0].split()[5:]]
    assert values[7] == pytest.approx((MEAN_DELAY + rise) * 1e9, abs=1e-3)
    assert values[6] == pytest.approx(MEAN_DELAY * 1e9, abs=1e-3)


def test_main_fails_on_truncated_waveform(tmp_path, capsys):
    t, current_p, current_n = currents()
    keep = t < 5.0e-6
    write(tmp_path / "weights.dat", t[keep], current_p[keep], current_n[keep])
    assert weights.main([str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_main_fails_on_garbled_falls(tmp_path, capsys):
    t, current_p, current_n = currents()
    write(tmp_path / "weights.dat", t, current_p, current_n)
    text = (tmp_path / "weights.dat").read_text().splitlines()
    text[50000] = "5.0e-6 1.2e-6 --"
    (tmp_path / "weights.dat").write_text("\n".join(text) + "\n")
    assert weights.main([str(tmp_path)]) == 1
    assert figures(capsys.readouterr().out) == {}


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
    assert ".param t_fall = 3.6u" in text and weights.FIRST_FALL == pytest.approx(3.6e-6)
    assert "+ {t_fall + 41*t_step} {dvdd} {t_fall + 41*t_step + 1n} 0)" in text
    assert "tran 0.5n 6.2u" in text
