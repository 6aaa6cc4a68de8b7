"""The offset shares' arithmetic, the trim rule, the yield model and its reader, without ngspice."""

import numpy as np
import pytest

from quoterm import offset_pairs, offset_yield

WINDOW = (0.8, 1.25)


def linear(offset, step):
    return lambda code: offset_yield.offset_at(offset, step, code)


# Trim rule

def test_trim_positive_offset_takes_a_higher_code():
    # 3.4 mV at code 16 with 1 mV steps: 19 is the last code still positive (+0.4 mV), and 20 gives -0.6 mV
    code = offset_yield.trim_code(linear(3.4, 1.0))
    assert code == 19
    assert offset_yield.offset_at(3.4, 1.0, code) == pytest.approx(0.4)


def test_trim_neighbour_beats_the_search():
    # the search stops at 19 (+0.8 mV); its neighbour 20 is nearer zero (-0.2 mV)
    code = offset_yield.trim_code(linear(3.8, 1.0))
    assert code == 20
    assert offset_yield.offset_at(3.8, 1.0, code) == pytest.approx(-0.2)


def test_trim_negative_offset_takes_a_lower_code():
    # -2.3 mV: the search stops at 13 (+0.7 mV) and the neighbour 14 gives -0.3 mV
    assert offset_yield.trim_code(linear(-2.3, 1.1)) == 14


def test_trim_holds_at_the_ends():
    assert offset_yield.trim_code(linear(40.0, 1.0)) == 31
    assert offset_yield.trim_code(linear(-40.0, 1.0)) == 0


def test_centred_zero_lies_between_15_and_16():
    # no offset at the midpoint leaves -0.5 mV at code 16 and +0.5 mV at code 15 with 1 mV steps
    assert offset_yield.offset_at(-0.5, 1.0, 15) == pytest.approx(0.5)
    # +0.1 mV at the midpoint: 16 leaves -0.4 mV and wins over 15 at +0.6 mV
    assert offset_yield.trim_code(linear(-0.4, 1.0)) == 16
    # -0.1 mV at the midpoint: 15 leaves +0.4 mV
    assert offset_yield.trim_code(linear(-0.6, 1.0)) == 15


def test_range_end_reaches_16_mv_with_the_least_step():
    # +16 mV at the midpoint with 1.032 mV steps is 15.484 mV at code 16 and trims to code 31
    code = offset_yield.trim_code(linear(16 - 0.5 * 1.032, 1.032))
    assert code == 31
    assert abs(offset_yield.offset_at(16 - 0.5 * 1.032, 1.032, code)) < 0.5 * 1.032


def test_step_slip_moves_the_code():
    # a step taken twice too large lands on 18, which leaves the real 1 mV steps at +1.4 mV
    code = offset_yield.trim_code(linear(3.4, 2.0))
    assert code == 18
    assert offset_yield.offset_at(3.4, 1.0, code) == pytest.approx(1.4)


# Model

def blocks(order):
    parts = {
        "stage1": {"names": ["vos_stage1_mv", "vos_stage1_mv_cold", "vos_stage1_mv_hot"],
                   "mean": np.array([0.3, 0.2, 0.4]), "covariance": np.diag([0.5, 0.4, 0.6])},
        "stage2": {"names": ["vos_stage2_mv", "vos_stage2_mv_cold", "vos_stage2_mv_hot"],
                   "mean": np.array([-0.1, -0.1, -0.2]), "covariance": np.diag([0.02, 0.03, 0.01])},
        "dac": {"names": ["vos_dac_mv", "vos_dac_mv_cold", "vos_dac_mv_hot", "step_mv", "step_mv_cold", "step_mv_hot"],
                "mean": np.array([0.05, 0.06, 0.04, 1.1, 1.15, 1.1]), "covariance": np.diag([1e-3] * 3 + [1e-4] * 3)},
    }
    return {name: parts[name] for name in order}


def test_contributors_in_either_order_give_the_same_sum():
    forward, forward_steps = offset_yield.draw(blocks(["stage1", "stage2", "dac"]), seeds=200)
    backward, backward_steps = offset_yield.draw(blocks(["dac", "stage2", "stage1"]), seeds=200)
    for suffix in offset_yield.TEMPERATURES:
        assert np.array_equal(forward[suffix], backward[suffix])
        assert np.array_equal(forward_steps[suffix], backward_steps[suffix])


def test_draw_adds_the_block_means():
    offsets, steps = offset_yield.draw(blocks(["stage1", "stage2", "dac"]), seeds=4000)
    assert offsets[""].mean() == pytest.approx(0.3 - 0.1 + 0.05, abs=0.03)
    assert offsets["_hot"].std() == pytest.approx(np.sqrt(0.6 + 0.01 + 1e-3), rel=0.05)
    assert steps["_cold"].mean() == pytest.approx(1.15, abs=0.002)


def test_judge_counts_and_keeps_every_failure():
    results = [{"seed": 0, "vos_mv": 0.0, "code": 16, "offset_mv": 0.2, "offset_mv_cold": 0.1, "offset_mv_hot": 0.3},
               {"seed": 1, "vos_mv": 3.0, "code": 19, "offset_mv": 1.2, "offset_mv_cold": 0.1, "offset_mv_hot": 0.3},
               {"seed": 2, "vos_mv": 1.0, "code": 17, "offset_mv": 0.5, "offset_mv_cold": 0.1, "offset_mv_hot": -2.5}]
    outcome = offset_yield.judge(results, (1, 2))
    assert outcome["trimmed"] == pytest.approx(2 / 3)
    assert outcome["held"] == pytest.approx(2 / 3)
    assert outcome["both"] == pytest.approx(1 / 3)
    assert [result["seed"] for result in outcome["failed"]] == [1, 2]
    assert outcome["worst"]["seed"] == 2


# Reader

def sample_text(step=1.1):
    lines = []
    for suffix in offset_yield.TEMPERATURES:
        for name in offset_yield.SHARES:
            value = step if name in offset_yield.STEPS else 0.1
            lines.append(f"{name}{suffix} = {value:.5f}")
    return "\n".join(lines) + "\n"


def write_runs(folder, corner, texts):
    for index, text in enumerate(texts, start=1):
        run = offset_yield.sample_folder(folder, corner, index)
        run.mkdir(parents=True)
        if text is not None:
            (run / "command.log").write_text(text)


def test_reader_takes_every_sample(tmp_path):
    write_runs(tmp_path, "tt", [sample_text()] * 3)
    samples = offset_yield.read_corner(tmp_path, "tt", WINDOW, samples=3)
    assert len(samples) == 3
    assert samples[2]["step_mv_hot"] == 1.1


def test_reader_fails_on_a_missing_sample(tmp_path):
    write_runs(tmp_path / "gap", "tt", [sample_text(), None, sample_text()])
    with pytest.raises(ValueError, match="tt sample 2"):
        offset_yield.read_corner(tmp_path / "gap", "tt", WINDOW, samples=3)
    write_runs(tmp_path / "short", "tt", [sample_text()] * 3)
    with pytest.raises(ValueError, match="tt sample 4"):
        offset_yield.read_corner(tmp_path / "short", "tt", WINDOW, samples=4)


def test_reader_fails_on_a_garbled_sample(tmp_path):
    text = sample_text()
    garbled = [text.replace("vos_dac_mv_cold = 0.10000", "vos_dac_mv_cold = nan"),
               text.replace("vos_total_mv = 0.10000\n", "vos_total_mv = 0.1 mV\n"),
               text.replace("step_mv_hot = 1.10000\n", ""),
               text + "vos_total_mv = 0.10000\n",
               text + "offset_pairs: ngspice failed\n"]
    for index, bad in enumerate(garbled):
        write_runs(tmp_path / str(index), "tt", [text, bad])
        with pytest.raises(ValueError, match="tt sample 2"):
            offset_yield.read_corner(tmp_path / str(index), "tt", WINDOW, samples=2)


def test_reader_catches_a_step_twice_too_large_or_small(tmp_path):
    write_runs(tmp_path / "large", "tt", [sample_text(), sample_text(step=2.2)])
    with pytest.raises(ValueError, match="tt sample 2: step_up_mv = 2.2"):
        offset_yield.read_corner(tmp_path / "large", "tt", WINDOW, samples=2)
    write_runs(tmp_path / "small", "tt", [sample_text(), sample_text(step=0.55)])
    with pytest.raises(ValueError, match="tt sample 2: step_up_mv = 0.55"):
        offset_yield.read_corner(tmp_path / "small", "tt", WINDOW, samples=2)


def test_reader_keeps_and_reports_a_real_step_outside_the_rows(tmp_path):
    write_runs(tmp_path, "tt", [sample_text(), sample_text().replace("step_down_mv_cold = 1.10000", "step_down_mv_cold = 1.26")])
    samples = offset_yield.read_corner(tmp_path, "tt", WINDOW, samples=2)
    assert offset_yield.steps_outside(samples, WINDOW) == [(2, "step_down_mv_cold", 1.26)]


# Block shares from offset_pairs

def bench_values(**changes):
    values = {
        # whole block: gain 9, 1 mV at the pins, steps 1.1 and 1.2 mV
        "w_out0": 9e-3, "w_in0": 0.0, "w_out1": 18e-3, "w_in1": 1e-3, "w_out17": 9e-3 - 9.9e-3,
        "w_out15": 9e-3 + 10.8e-3, "w_o1": 1e-3,
        # stage 1: gain 2, 1 mV at o1 with the DAC on it, 40 ohm a side at o1,
        # 2 uA more out of the DAC's o1p port
        "s_pin_0": 0.0, "s_pin_1": 1e-3, "s_o1_0": 1e-3, "s_o1_1": 3e-3, "s_o1_z": 1e-3 + 2 * 10e-6 * 40,
        "s_rl1n": 75.03, "s_rl1p": 74.97, "s_drop_n": 0.3, "s_drop_p": 0.3, "s_leak": 1e-9,
        "s_rfp": 1e-6, "s_rfn": -1e-6,
        "s_dacp": 2e-6, "s_dacn": 0.0,
        # stage 2: gain 3, 0.3 mV at o2
        "s_i2_0": 0.0, "s_i2_1": 1e-3, "s_o2_0": 0.3e-3, "s_o2_1": 3.3e-3,
        # output stage: gain 1.5, 0.6 mV at the output
        "s_i3_0": 0.0, "s_i3_1": 1e-3, "s_out_0": 0.6e-3, "s_out_1": 2.1e-3,
    }
    values.update(changes)
    return {f"{name}_room": value for name, value in values.items()}


def test_shares_known_answer():
    figures = offset_pairs.shares(bench_values(), "")
    assert figures["vos_total_mv"] == pytest.approx(1.0)
    assert figures["step_up_mv"] == pytest.approx(1.1)
    assert figures["step_down_mv"] == pytest.approx(1.2)
    assert figures["step_mv"] == pytest.approx(1.15)
    # 40 ohm x 2 uA = 0.08 mV at o1, over a gain of 2
    assert figures["vos_dac_mv"] == pytest.approx(0.04)
    assert figures["vos_stage1_mv"] == pytest.approx(0.5 - 0.04)
    # (75.03 - 74.97) ohm x 4 mA through 40 / 75 of the load, over a gain of 2
    current = (0.3 / 75.03 + 0.3 / 74.97) / 2
    assert figures["vos_rl1_mv"] == pytest.approx(1000 * 40 / 75 * 0.06 * current / 2)
    assert figures["vos_pair1_mv"] == pytest.approx(0.46 - figures["vos_rl1_mv"])
    assert figures["vos_stage2_mv"] == pytest.approx(0.3 / 6)
    assert figures["vos_stage3_mv"] == pytest.approx(0.6 / 1.5 / 6)
    assert figures["vos_sum_mv"] == pytest.approx(0.5 + 0.3 / 6 + 0.4 / 6)
    assert figures["rf_ua"] == pytest.approx(1.0)


def test_shares_sign_follows_the_output():
    figures = offset_pairs.shares(bench_values(w_out0=-9e-3, w_out1=0.0), "")
    assert figures["vos_total_mv"] == pytest.approx(-1.0)


def test_shares_refuse_another_draw_or_a_leaking_pair():
    with pytest.raises(ValueError, match="mismatch draw"):
        offset_pairs.shares(bench_values(w_o1=1.1e-3), "")
    with pytest.raises(ValueError, match="leakage"):
        offset_pairs.shares(bench_values(s_leak=1e-5), "")


def test_bench_values_missing_or_repeated_is_an_error():
    lines = [f"{name} = 1.0e-03" for name in offset_pairs.expected_names()]
    assert len(offset_pairs.read_values("\n".join(lines))) == len(lines)
    with pytest.raises(ValueError, match="s_dacn_hot"):
        offset_pairs.read_values("\n".join(line for line in lines if not line.startswith("s_dacn_hot")))
    with pytest.raises(ValueError, match="twice"):
        offset_pairs.read_values("\n".join(lines + lines[:1]))


def test_every_case_is_read_from_its_own_point_of_the_sweep():
    steps = "\n".join(offset_pairs.control_steps("blocks.sp"))
    assert steps.count(f"dc vcase 0 {offset_pairs.CASES - 1} 1") == 2 * len(offset_pairs.TEMPERATURES)
    assert "let w_out17_cold = (v(outp) - v(outn))[2]" in steps
    assert "let s_rl1n_hot = ((v(vdd) - v(s1n)) / (i(vo1n) + i(vrfp)))[3]" in steps
    assert "reset" not in steps
    assert steps.index("source blocks.sp") > steps.index("option temp = 100")


def test_lower_bound_of_a_clean_run():
    # (1 - p)^1000 = 0.05 gives p = 0.05^(1/1000)
    assert offset_yield.lower_bound(1000, 1000) == pytest.approx(0.05 ** (1 / 1000), rel=1e-9)
    assert offset_yield.lower_bound(1000, 1000) < 0.9971


def test_lower_bound_falls_with_each_failure_and_refuses_nonsense():
    assert offset_yield.lower_bound(990, 1000) < offset_yield.lower_bound(999, 1000) < offset_yield.lower_bound(1000, 1000)
    assert offset_yield.lower_bound(0, 10) == 0.0
    with pytest.raises(ValueError):
        offset_yield.lower_bound(11, 10)
