"""The model's equations on half circuits worked by hand, and its bench's readers on bad input."""

import math

import numpy as np
import pytest

from quoterm import model, model_bench, rf

# At 16.85 C every internal source is at T0, as in the hand working.
AT_T0 = model.T0 - model.KELVIN


def hand_stage(**changes):
    """Rs 50, RF 300, RL1 100, gm1 50 mS, gds1 0, Rn 20 ohm, no capacitance."""
    values = dict(gm1=0.05, gds1=0.0, rf=300.0, rl1=100.0, rn=20.0, cg=0.0, cf=0.0, co=0.0)
    values.update(changes)
    return model.Stage1(**values)


def quiet_load(**changes):
    values = dict(g2=0.0, c2=0.0, a2=1.0, a23=1.0, fo2=1e15, fout=1e15, vn2=0.0, in1=0.0)
    values.update(changes)
    return model.NextStage(**values)


# Worked by hand at DC. Y = [[1/50 + 1/300, -1/300], [0.05 - 1/300, 1/100 + 1/300]],
# det = 4.6667e-4, so o1 sees -100 ohm from the gate node and 50 ohm from o1.
# In units of 4kT at o1: source 100^2/50 = 200, RF 150^2/300 = 75,
# M1 50^2 x 20 x 0.05^2 = 125, RL1 50^2/100 = 25. F = 425/200.
HAND_F = 2.125


def test_half_circuit_noise_factor_by_hand():
    factor = model.noise_factor(hand_stage(), quiet_load(), 1.0, AT_T0)
    assert factor == pytest.approx(HAND_F, rel=1e-9)


def test_each_contribution_by_hand():
    parts = model.noise_contributions(hand_stage(), quiet_load(), 1.0, AT_T0)
    unit = 4 * model.BOLTZMANN * model.T0
    assert parts["source"] / unit == pytest.approx(200, rel=1e-9)
    assert parts["RF"] / unit == pytest.approx(75, rel=1e-9)
    assert parts["M1"] / unit == pytest.approx(125, rel=1e-9)
    assert parts["RL1"] / unit == pytest.approx(25, rel=1e-9)
    assert parts["stage 2 onward"] == 0
    assert parts["o1 loads"] == 0


def test_internal_sources_follow_the_circuit_temperature():
    # At 100 C the 225 units of internal noise grow by 373.15/290; the source stays at T0.
    factor = model.noise_factor(hand_stage(), quiet_load(), 1.0, 100.0)
    assert factor == pytest.approx(1 + 225 * (373.15 / 290) / 200, rel=1e-9)


def test_stage_two_noise_adds_through_the_source_gain():
    # o1 sees -2 V per volt of source. A differential 2 nV/sqrt(Hz) puts 2e-18 V^2/Hz on a side.
    vn2 = 2e-9
    factor = model.noise_factor(hand_stage(), quiet_load(vn2=vn2), 1.0, AT_T0)
    source = 200 * 4 * model.BOLTZMANN * model.T0
    assert factor == pytest.approx(HAND_F + (vn2 ** 2 / 2) / source, rel=1e-9)


def test_o1_load_current_adds_through_the_o1_impedance():
    # o1 sees 50 ohm from o1. A differential 10 pA/sqrt(Hz) puts 5e-23 A^2/Hz on a side,
    # 1.25e-19 V^2/Hz at o1.
    in1 = 10e-12
    parts = model.noise_contributions(hand_stage(), quiet_load(in1=in1), 1.0, AT_T0)
    assert parts["o1 loads"] == pytest.approx(50 ** 2 * in1 ** 2 / 2, rel=1e-9)
    factor = model.noise_factor(hand_stage(), quiet_load(in1=in1), 1.0, AT_T0)
    source = 200 * 4 * model.BOLTZMANN * model.T0
    assert factor == pytest.approx(HAND_F + 1.25e-19 / source, rel=1e-9)


def test_expression_is_exact_at_high_loop_gain():
    stage = hand_stage(gm1=1e6)
    exact = model.noise_factor(stage, quiet_load(), 1.0, AT_T0)
    expression = model.noise_factor_expression(stage, quiet_load(), 1.0)
    assert expression == pytest.approx(1 + 50 / 300 + (20 / 50) * (1 + 50 / 300) ** 2, rel=1e-12)
    assert exact == pytest.approx(expression, rel=1e-4)


def test_expression_reads_low_at_a_modest_loop_gain():
    expression = model.noise_factor_expression(hand_stage(), quiet_load(), 1.0)
    assert expression == pytest.approx(1.711111, rel=1e-6)
    assert expression < HAND_F


def test_match_and_gain_by_hand():
    # RL' = 100 ohm: Rin = 400/6, A1 = (0.05 - 1/300)/(1/100 + 1/300) = 3.5
    stage = hand_stage()
    assert model.input_resistance(stage, quiet_load()) == pytest.approx(400 / 6, rel=1e-12)
    assert model.stage1_gain(stage, quiet_load()) == pytest.approx(3.5, rel=1e-12)
    assert model.source_to_o1(stage, quiet_load(), 1.0) == pytest.approx(-2.0, rel=1e-9)
    assert abs(model.sdd21(stage, quiet_load(a23=1.5), 1.0)) == pytest.approx(6.0, rel=1e-9)


def test_gain_budget_adds_up_to_sdd21():
    stage, load = hand_stage(), quiet_load(a2=3.0, a23=1.5)
    total = sum(model.gain_budget(stage, load).values())
    assert total == pytest.approx(20 * math.log10(abs(model.sdd21(stage, load, 1.0))), abs=1e-9)
    assert model.gain_budget(stage, load)["A3"] == pytest.approx(20 * math.log10(0.5), abs=1e-12)


def test_next_stage_loads_o1():
    # 1/g2 of 100 ohm beside RL1 halves RL' to 50 ohm: Rin = 350/3.5
    load = quiet_load(g2=0.01)
    assert model.input_resistance(hand_stage(), load) == pytest.approx(100.0, rel=1e-12)


def test_bandwidth_of_one_pole():
    # Stage 1 flat, one pole at 1 GHz: 1 + (f/fo)^2 = 10^0.3 (1 + 0.1^2) at 3 dB under 100 MHz.
    bandwidth = model.bandwidth(hand_stage(), quiet_load(fo2=1e9))
    assert bandwidth == pytest.approx(1e9 * math.sqrt(10 ** 0.3 * 1.01 - 1), rel=1e-6)


def test_bandwidth_of_two_equal_poles():
    # (1 + (f/fo)^2)^2 = 10^0.3 (1 + 0.1^2)^2 at 3 dB under 100 MHz
    bandwidth = model.bandwidth(hand_stage(), quiet_load(fo2=1e9, fout=1e9))
    assert bandwidth == pytest.approx(1e9 * math.sqrt(math.sqrt(10 ** 0.3) * 1.01 - 1), rel=1e-6)


def test_bandwidth_takes_both_poles_in_either_order():
    first = model.bandwidth(hand_stage(), quiet_load(fo2=1e9, fout=3e9))
    second = model.bandwidth(hand_stage(), quiet_load(fo2=3e9, fout=1e9))
    alone = model.bandwidth(hand_stage(), quiet_load(fo2=1e9))
    assert first == pytest.approx(second, rel=1e-9)
    assert first < 0.95 * alone


def test_bandwidth_beyond_the_scan_is_none():
    assert model.bandwidth(hand_stage(), quiet_load()) is None


def test_bandwidth_of_gate_pole():
    # gate capacitance alone: |Sdd21| there is 3 dB under its value at 100 MHz
    stage = hand_stage(cg=2e-12)
    bandwidth = model.bandwidth(stage, quiet_load())
    reference = abs(model.sdd21(stage, quiet_load(), 100e6))
    assert abs(model.sdd21(stage, quiet_load(), bandwidth)) == pytest.approx(reference * 10 ** (-3 / 20), rel=1e-6)


# At o1 the hand stage has Go = 1/100 + 1/300 = 13.33 mS and A1 = 46.67/13.33 = 3.5.
# The gate takes 50/350 of o1's move, so the pair adds 46.67 mS x 50/350 = 6.67 mS
# and a current drawn from o1 sees 1/20 mS = 50 ohm, the Z22 of the worked matrix.
def test_o1_transresistance_by_hand():
    assert model.o1_transresistance(hand_stage(), quiet_load()) == pytest.approx(50.0, rel=1e-12)


def test_o1_transresistance_matches_the_half_circuit():
    stage, load = hand_stage(gds1=2e-3), quiet_load(g2=4e-3)
    impedance = np.linalg.inv(model.admittance(stage, load, 0.0))
    assert model.o1_transresistance(stage, load) == pytest.approx(impedance[1, 1].real, rel=1e-12)


def test_trim_step():
    # 2 Iu of 2 uA into 50 ohm moves o1 by 100 uV, which A1 of 3.5 refers to 28.57 uV at the input
    assert model.trim_step(2e-6, hand_stage(), quiet_load()) == pytest.approx(2e-6 * 50 / 3.5, rel=1e-12)


def test_trim_step_with_stage_two_on_o1():
    # With 10 mS of g2, Go is 23.33 mS and A1 is 2.0. The pair still adds 6.67 mS,
    # so o1 sees 1/30 mS and the step is 2 uA x 33.3 ohm / 2.0.
    step = model.trim_step(2e-6, hand_stage(), quiet_load(g2=0.01))
    assert step == pytest.approx(2e-6 / 0.03 / 2.0, rel=1e-12)


def test_offset_sigma_adds_in_power():
    assert model.offset_sigma({"pair 1": 0.3, "RL1": 0.4}) == pytest.approx(0.5, rel=1e-12)
    assert model.offset_sigma({"RL1": 0.4, "pair 1": 0.3}) == pytest.approx(0.5, rel=1e-12)


# Bench readers

def test_printed_values():
    values = model_bench.printed("a = 1.5e-3\nb = -2\n", ["a", "b"])
    assert values == {"a": 1.5e-3, "b": -2.0}


@pytest.mark.parametrize("output", [
    "a = 1\n",                # b missing
    "a = 1\nb = 2\nb = 3\n",  # printed twice
    "a = 1\nb = nan\n",       # not finite
    "a = 1\nb = 2.0e-0x\n",   # garbled
])
def test_printed_values_fail(output):
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(output, ["a", "b"])


def test_parameter_must_be_positive():
    assert model_bench.positive("gm1", 0.05, "a run") == 0.05
    with pytest.raises(model_bench.BenchError):
        model_bench.positive("Rn", -3.0, "a run")


def write_noise(path, rows, closing=True):
    lines = ["frequency onoise_spectrum"] + [f"{f:.6e} {v:.6e}" for f, v in rows]
    if closing:
        lines.append(f"points {len(rows)}")
    path.write_text("\n".join(lines) + "\n")


def test_output_noise_at_500_mhz(tmp_path):
    path = tmp_path / "noise.txt"
    write_noise(path, [(100e6, 2e-9), (500e6, 3e-9), (1e9, 4e-9)])
    assert model_bench.output_noise(path) == pytest.approx(3e-9, rel=1e-9)


def test_output_noise_cut_off(tmp_path):
    path = tmp_path / "noise.txt"
    write_noise(path, [(100e6, 2e-9), (500e6, 3e-9), (1e9, 4e-9)], closing=False)
    with pytest.raises(rf.MeasurementError):
        model_bench.output_noise(path)


def test_output_noise_missing(tmp_path):
    with pytest.raises(rf.MeasurementError):
        model_bench.output_noise(tmp_path / "absent.txt")
