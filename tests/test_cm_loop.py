import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))

import cm_loop  # noqa: E402
from spice import SimulationError  # noqa: E402


def one_pole_loop(unity, pole, frequency):
    s = 2j * math.pi * frequency
    return (2 * math.pi * unity) / s / (1 + s / (2 * math.pi * pole))


# loop gain margins

def test_margin_of_an_integrator_with_one_pole_against_the_hand_value():
    frequency = numpy.logspace(1, 9, 801)
    result = cm_loop.margin(frequency, one_pole_loop(1e6, 3e6, frequency))
    # |T| = 1 where (f/1 MHz)^2 (1 + (f/3 MHz)^2) = 1
    crossover = math.sqrt((-1 + math.sqrt(1 + 4 * (1e6 / 3e6) ** 2)) / 2) * 3e6
    assert result["crossover_hz"] == pytest.approx(crossover, rel=2e-3)
    assert result["margin_deg"] == pytest.approx(90 - math.degrees(math.atan(crossover / 3e6)), abs=0.3)


def test_margin_sense_a_pole_lower_gives_less_margin():
    frequency = numpy.logspace(1, 9, 801)
    near = cm_loop.margin(frequency, one_pole_loop(1e6, 1e6, frequency))["margin_deg"]
    far = cm_loop.margin(frequency, one_pole_loop(1e6, 10e6, frequency))["margin_deg"]
    assert near < far


def test_margin_refuses_a_gain_that_never_falls_below_one():
    frequency = numpy.logspace(1, 6, 101)
    with pytest.raises(SimulationError, match="does not fall"):
        cm_loop.margin(frequency, one_pole_loop(1e8, 1e9, frequency))


def test_margin_refuses_a_gain_that_starts_below_one():
    frequency = numpy.logspace(3, 9, 101)
    with pytest.raises(SimulationError, match="does not fall"):
        cm_loop.margin(frequency, one_pole_loop(1e2, 1e9, frequency))


def test_margin_refuses_two_crossings():
    frequency = numpy.logspace(1, 9, 801)
    gain = one_pole_loop(1e6, 1e9, frequency)
    gain[(frequency > 1e7) & (frequency < 2e7)] *= 100
    with pytest.raises(SimulationError, match="crosses one 3 times"):
        cm_loop.margin(frequency, gain)


def test_least_margin_smaller_first():
    assert cm_loop.least({"ss_hot": {"margin_deg": 61.0}, "tt": {"margin_deg": 62.0}}) == "ss_hot"


def test_least_margin_smaller_last():
    assert cm_loop.least({"tt": {"margin_deg": 62.0}, "ss_hot": {"margin_deg": 61.0}}) == "ss_hot"


def test_least_margin_of_nothing_fails():
    with pytest.raises(SimulationError):
        cm_loop.least({})


# the break

NETLIST = """\
.subckt amp vdd vss sense out
x1 out sense tail vss sky130_fd_pr__nfet_01v8 w=1 l=1
x2 sense vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
r1 sense vss 1k
.ends
"""


def test_break_moves_only_gates_on_the_net_and_adds_the_stimulus():
    text = cm_loop.broken(NETLIST)
    lines = text.splitlines()
    assert "x1 out sense_in tail vss sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert "x2 sense vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1" in lines
    assert "r1 sense vss 1k" in lines
    assert lines.index("lbreak sense sense_in 1e9") < lines.index(".ends")
    assert "vstimulus stimulus 0 dc 0 ac 1" in lines
    assert "x1_load tail sense tail vss sky130_fd_pr__nfet_01v8 w=1 l=1" in lines
    assert not any(line.startswith("x2_load") for line in lines)


def test_break_with_no_gate_on_the_net_fails():
    with pytest.raises(SimulationError, match="no transistor gate"):
        cm_loop.broken(NETLIST, net="nowhere")


# wrdata files

def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        cm_loop.read_complex(tmp_path / "loop.txt", "gain")


def test_garbled_loop_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency real(gain) imag(gain)\n10 1.0 -0.5\n20 one -0.4\n")
    with pytest.raises(SimulationError, match="not a number"):
        cm_loop.read_complex(path, "gain")


# undershoot from the closed-loop impedance

def second_order(frequency, capacitance, natural, damping):
    s = 2j * math.pi * frequency
    omega = 2 * math.pi * natural
    return s / capacitance / (s * s + 2 * damping * omega * s + omega * omega)


def hand_undershoot(natural, damping):
    """least value of exp(-a t)(cos(w t) - a/w sin(w t)), the response of s/(s^2 + 2 z w0 s + w0^2)
    to a unit impulse times C, evaluated on a fine grid"""
    omega = 2 * math.pi * natural
    a = damping * omega
    w = omega * math.sqrt(1 - damping * damping)
    t = numpy.linspace(0, 20 / natural, 200001)
    return -float(numpy.min(numpy.exp(-a * t) * (numpy.cos(w * t) - a / w * numpy.sin(w * t)))) * 100


def test_predicted_undershoot_of_a_second_order_impedance_against_the_time_domain():
    frequency = numpy.arange(1e3, 200e6, 2e3)
    impedance = second_order(frequency, 2e-12, 1e6, 0.4)
    predicted = cm_loop.predicted_ringing(frequency, impedance, end=6e-6, points=1201)
    assert predicted == pytest.approx(hand_undershoot(1e6, 0.4), rel=0.03)


def test_predicted_undershoot_rises_as_damping_falls():
    frequency = numpy.arange(1e3, 200e6, 2e3)
    light = cm_loop.predicted_ringing(frequency, second_order(frequency, 2e-12, 1e6, 0.3), end=6e-6, points=601)
    heavy = cm_loop.predicted_ringing(frequency, second_order(frequency, 2e-12, 1e6, 0.6), end=6e-6, points=601)
    assert light > heavy > 0


def test_first_order_impedance_has_no_undershoot():
    frequency = numpy.arange(1e3, 200e6, 2e3)
    s = 2j * math.pi * frequency
    impedance = 1 / (2e-12 * (s + 2 * math.pi * 1e6))
    assert cm_loop.predicted_ringing(frequency, impedance, end=3e-6, points=301) < 0.5


def test_inductive_top_of_sweep_is_refused():
    frequency = numpy.arange(1e3, 1e6, 1e3)
    impedance = 1j * frequency
    with pytest.raises(SimulationError, match="not capacitive"):
        cm_loop.predicted_ringing(frequency, impedance)


def test_frequencies_that_do_not_rise_are_refused():
    with pytest.raises(SimulationError, match="rising"):
        cm_loop.impulse(numpy.array([2.0, 1.0]), numpy.array([1 - 1j, 1 - 1j]), numpy.array([0.0]))


def test_extracted_netlist_that_is_missing_fails(tmp_path, capsys):
    assert cm_loop.main(["--folder", str(tmp_path), "--corner", "tt", "--extracted", str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_extracted_netlist_without_chargepump_fails(tmp_path, capsys):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt nokit a b\n.ends\n")
    assert cm_loop.main(["--folder", str(tmp_path), "--corner", "tt", "--extracted", str(path)]) == 1
    assert "no subcircuit chargepump" in capsys.readouterr().err


def test_break_of_the_flat_extracted_names():
    # the flat block that signoff extracts names the sense node xcmfb_sense inside chargepump
    text = (".subckt chargepump vdd vss outp outn\n"
            "X1 vss xcmfb_sense xcmfb_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1\n.ends\n")
    result = cm_loop.broken(text, cm_loop.EXTRACTED_NAMES[0])
    assert "X1 vss xcmfb_sense_in xcmfb_tail vss" in result
    assert "lbreak xcmfb_sense xcmfb_sense_in 1e9" in result


def test_loop_deck_of_the_extracted_block_probes_its_own_names():
    text = (".subckt chargepump vdd vss up dn trim0 trim1 trim2 ibias outp outn\n"
            "X1 vss xcmfb_sense xcmfb_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1\n.ends\n")
    deck = cm_loop.loop_deck(("tt", 27, "nom", "nom"), text, cm_loop.EXTRACTED_NAMES)
    assert "let gain = -v(xdut.xcmfb_sense)/v(xdut.xcmfb_sense_in)" in deck
    assert "X1 vss xcmfb_sense_in xcmfb_tail vss" in deck
