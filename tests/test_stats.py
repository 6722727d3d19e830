# Sample statistics against hand values
import math

import numpy as np
import pandas as pd
import pytest

from observedsigma import stats
from observedsigma.stage import StageError


def test_moments_against_hand_values():
    # deviations -3 -2 -1 0 6: m2 = 10, m3 = 36, m4 = 278.8
    figures = stats.moments([1.0, 2.0, 3.0, 4.0, 10.0], "hand")
    print(figures)
    assert figures["mean"] == pytest.approx(4.0)
    assert figures["sigma"] == pytest.approx(math.sqrt(12.5))
    assert figures["kurtosis"] == pytest.approx(-0.212)
    assert figures["sigma_error"] == pytest.approx(math.sqrt(12.5) / 2 * math.sqrt(0.5 - 0.212 / 5))
    assert figures["skewness"] == pytest.approx(36 / 10 ** 1.5 * math.sqrt(20) / 3)
    assert figures["skewness_error"] == pytest.approx(math.sqrt(120 / 144))


def test_normal_sigma_error_is_sigma_over_root_two_n_minus_one():
    draws = np.random.default_rng(5).standard_normal(200_000)
    figures = stats.moments(draws, "normal")
    print(figures)
    assert figures["sigma_error"] / figures["sigma"] == pytest.approx(1 / math.sqrt(2 * 199_999), rel=0.01)
    assert abs(figures["skewness"]) < 4 * figures["skewness_error"]


def test_skewness_changes_sign_with_the_samples():
    right = stats.moments([1.0, 2.0, 3.0, 4.0, 10.0], "right")["skewness"]
    left = stats.moments([-1.0, -2.0, -3.0, -4.0, -10.0], "left")["skewness"]
    assert right > 0 and left == pytest.approx(-right)


def test_moments_limits():
    print("four samples are the fewest")
    stats.moments([1.0, 2.0, 4.0, 8.0], "four")
    for values, fragment in (([1.0, 2.0, 4.0], "at least 4"), ([2.0] * 6, "no spread"),
                             ([1.0, 2.0, float("nan"), 4.0], "not finite"), ([], "at least 4")):
        with pytest.raises(StageError, match=fragment):
            stats.moments(values, "made_up")


def test_correlation_against_hand_value():
    value = stats.correlation([1.0, 2.0, 3.0, 4.0], [2.0, 4.0, 6.0, 9.0], "hand")
    assert value == pytest.approx(11.5 / math.sqrt(5 * 26.75))
    assert stats.correlation([1.0, 2.0, 3.0, 4.0], [9.0, 6.0, 4.0, 2.0], "hand") == pytest.approx(-value)
    for first, second, fragment in (([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], "at least 4"),
                                    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], "do not pair"),
                                    ([1.0, 2.0, 3.0, 4.0], [5.0] * 4, "no spread")):
        with pytest.raises(StageError, match=fragment):
            stats.correlation(first, second, "made_up")


def made_up_samples(count=5, sense_edges=(("rise", "fall"), ("fall", "rise"))):
    rows = []
    for sample in range(count):
        for edge, out in sense_edges:
            rows.append({"sample": sample, "seed": 11 + sample, "cell": "made_up", "arc": "made_up__A__Y",
                         "slew": 1e-11, "load": 5e-16, "edge": edge, "out_edge": out,
                         "delay": (20 + sample ** 2 + (3 if edge == "fall" else 0)) * 1e-12,
                         "transition": (30 + (sample % 3)) * 1e-12})
    return pd.DataFrame(rows)


def test_node_statistics_names_tables_by_output_edge():
    table = stats.node_statistics(made_up_samples())
    print(table[["table", "input_edge", "mean", "sigma", "rise_fall_correlation"]])
    rows = table.set_index("table")
    assert sorted(rows.index) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert rows.loc["cell_fall", "input_edge"] == "rise"
    assert rows.loc["cell_fall", "mean"] == pytest.approx(26e-12)
    assert rows.loc["cell_rise", "mean"] == pytest.approx(29e-12)
    assert rows.loc["cell_fall", "rise_fall_correlation"] == pytest.approx(1.0)
    assert rows.loc["cell_rise", "sigma"] == pytest.approx(np.std([0, 1, 4, 9, 16], ddof=1) * 1e-12)


def test_node_statistics_refuses_missing_runs():
    frame = made_up_samples()
    with pytest.raises(StageError, match="4 runs for 5 samples"):
        stats.node_statistics(frame.drop(index=3))
    with pytest.raises(StageError, match="both input edges"):
        stats.node_statistics(frame[frame["edge"] == "rise"])


# Gates of the check stage

def test_family_z_by_hand():
    assert stats.family_z(1) == pytest.approx(1.959964, abs=1e-6)
    assert stats.family_z(1000) == pytest.approx(4.055626, abs=1e-5)
    assert stats.family_z(1000) > stats.family_z(999)
    with pytest.raises(StageError):
        stats.family_z(0)


def test_relative_sigma_error_by_hand():
    assert stats.relative_sigma_error(200, 0.0) == pytest.approx(0.5 * (2 / 199) ** 0.5, rel=1e-12)
    assert stats.relative_sigma_error(200, 1.0) == pytest.approx(0.5 * (2 / 199 + 1 / 200) ** 0.5, rel=1e-12)
    with pytest.raises(StageError):
        stats.relative_sigma_error(3, 0.0)


def test_sigma_figure_by_hand():
    assert stats.sigma_figure(10e-12, 0.05, 3.9) == pytest.approx(3.9 * 2 ** 0.5 * 0.05 * 10e-12, rel=1e-12)


def test_paired_error_against_repeated_draws():
    generator = np.random.default_rng(5)

    # two paired sets that share most of their draws, and a third measured against them
    def draw(count):
        common = generator.standard_normal(count)
        first = common + 0.2 * generator.standard_normal(count)
        second = 1.1 * common + 0.3 * generator.standard_normal(count)
        point = 1.05 * common + 0.25 * generator.standard_normal(count)
        return first, second, point

    def difference(first, second, point):
        return (0.6 * np.std(first, ddof=1) + 0.4 * np.std(second, ddof=1)) - np.std(point, ddof=1)

    repeated = np.std([difference(*draw(200)) for _ in range(3000)], ddof=1)
    estimates = []
    for _ in range(200):
        first, second, point = draw(200)
        estimates.append(stats.paired_error([(0.6, first), (0.4, second), (-1.0, point)]))
    print(f"repeated draws {repeated:.5f}, influence estimate {np.mean(estimates):.5f}")
    assert np.mean(estimates) == pytest.approx(repeated, rel=0.08)


def test_paired_error_of_equal_sets_is_zero_and_sizes_must_match():
    values = np.random.default_rng(1).standard_normal(200)
    assert stats.paired_error([(1.0, values), (-1.0, values)]) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(StageError, match="differ in size"):
        stats.paired_error([(1.0, values), (-1.0, values[1:])])
    with pytest.raises(StageError):
        stats.sigma_influence(np.full(200, 3.0))
