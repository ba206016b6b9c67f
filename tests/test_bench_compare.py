"""Loop model against the loop bench"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import bench_compare  # noqa: E402

BENCH_PRINTOUT = """pm_wcdma_0000_op1_dm_deg = 85.80
fu_wcdma_0000_op1_dm_mhz = 73.97
pm_wcdma_0000_op1_cm_deg = 88.72
fu_wcdma_0000_op1_cm_mhz = 14.00
pm_gsm_1111_op3_dm_deg = 73.01
fu_gsm_1111_op3_dm_mhz = 76.95
worst dm loop: gsm_1111_op3_dm
pm_dm_deg = 73.01
"""


def test_loop_figures_read():
    figures = bench_compare.read_loop_figures(BENCH_PRINTOUT)
    print(f"loop figures: {sorted(figures)}")
    assert sorted(figures) == [("gsm_1111", 3), ("wcdma_0000", 1)]
    assert figures[("wcdma_0000", 1)]["pm"] == pytest.approx(85.80)
    assert figures[("wcdma_0000", 1)]["fu"] == pytest.approx(73.97e6)


def model_rows(first, second):
    return [{"tag": "wcdma_0000", "opamp": 1, "pm": first, "fu": 74e6},
            {"tag": "gsm_1111", "opamp": 3, "pm": second, "fu": 77e6}]


@pytest.mark.parametrize("first, second, tag", [(87.80, 72.51, "wcdma_0000"), (85.30, 76.01, "gsm_1111")])
def test_worst_disagreement_either_order(first, second, tag):
    bench = bench_compare.read_loop_figures(BENCH_PRINTOUT)
    for rows in (model_rows(first, second), model_rows(first, second)[::-1]):
        worst = bench_compare.worst_disagreement(bench_compare.compare_loops(rows, bench))
        print(f"worst disagreement {worst['error']:+.2f} deg in {worst['tag']} op{worst['opamp']}")
        assert worst["tag"] == tag
    assert abs(worst["error"]) == pytest.approx(max(abs(first - 85.80), abs(second - 73.01)))


@pytest.mark.parametrize("label, text", [
    ("empty", ""),
    ("no differential figures", "pm_wcdma_0000_op1_cm_deg = 88.72\n"),
    ("not a number", BENCH_PRINTOUT.replace("85.80", "85.8x")),
    ("not finite", BENCH_PRINTOUT.replace("85.80", "nan")),
    ("margin without crossover", "pm_wcdma_0000_op1_dm_deg = 85.80\n"),
    ("printed twice", BENCH_PRINTOUT + "pm_gsm_1111_op3_dm_deg = 70.00\n"),
    ("wrong unit", "pm_wcdma_0000_op1_dm_mhz = 85.80\nfu_wcdma_0000_op1_dm_mhz = 73.97\n"),
])
def test_garbled_loop_figures_raise(label, text):
    with pytest.raises(ValueError):
        bench_compare.read_loop_figures(text)
    print(f"garbled loop figures rejected: {label}")


def test_loops_missing_on_one_side_raise():
    bench = bench_compare.read_loop_figures(BENCH_PRINTOUT)
    with pytest.raises(ValueError):
        bench_compare.compare_loops(model_rows(85.0, 73.0)[:1], bench)
    with pytest.raises(ValueError):
        bench_compare.worst_disagreement([])
    print("a loop missing from the model or the bench is rejected")
