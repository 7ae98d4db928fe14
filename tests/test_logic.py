import pytest

from rontemp import logic

FINISHED = """nominal: cal_done after 65 clocks, first search 14, trim 14, ideal 14 (position 14.00)
FAIL offset low: trim 4, expected 7 within 1
bench_failures = 3
logic bench finished
"""


def test_count_of_finished_run():
    assert logic.figure(FINISHED, "bench_failures", "logic bench finished") == 3


def test_clip_count_is_apart_from_bench_failures():
    text = "bench_failures = 0\noffset_clip_failures = 8\nlogic bench finished\n"
    assert logic.figure(text, "bench_failures", "logic bench finished") == 0
    assert logic.figure(text, "offset_clip_failures", "logic bench finished") == 8
    swapped = "offset_clip_failures = 0\nbench_failures = 8\nlogic bench finished\n"
    assert logic.figure(swapped, "bench_failures", "logic bench finished") == 8
    assert logic.figure(swapped, "offset_clip_failures", "logic bench finished") == 0


def test_missing_clip_count_fails():
    with pytest.raises(logic.LogicError):
        logic.figure("bench_failures = 0\nlogic bench finished\n", "offset_clip_failures", "logic bench finished")


def test_other_figure_is_not_taken():
    text = "reset_unknowns = 0\nbench_failures = 2\nreset test finished\n"
    assert logic.figure(text, "reset_unknowns", "reset test finished") == 0


@pytest.mark.parametrize("text", [
    "bench_failures = 0\n",                                             # stopped before its last line
    "logic bench finished\n",                                           # no figure
    "bench_failures = 0\nbench_failures = 1\nlogic bench finished\n",   # two figures
    "bench_failures = x\nlogic bench finished\n",                       # garbled value
    "bench_failures = -1\nlogic bench finished\n",
    "",
])
def test_garbled_run_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "bench_failures", "logic bench finished")


def test_model_error_fails_the_run():
    text = ("ERROR: model/rontemp_loop.sv:265: rontemp_loop: decision due at 92.500 ns, after the rising edge\n"
            + FINISHED)
    with pytest.raises(logic.LogicError):
        logic.check_errors(text, "cal_bench")
    logic.check_errors(FINISHED, "cal_bench")
