import pytest

from measure.post import dispatch


def test_dispatch_picks_figures_or_table(tmp_path):
    calls = []
    dispatch(["bench.py"], lambda: calls.append("figures"), lambda run, table: calls.append((run, table)))
    dispatch(["bench.py", "--table", str(tmp_path), "t.csv"], lambda: calls.append("figures"),
             lambda run, table: calls.append((run.name, table.name)))
    assert calls == ["figures", (tmp_path.name, "t.csv")]


@pytest.mark.parametrize("argv", [["bench.py", "--table"], ["bench.py", "--tabel", "a", "b"], ["bench.py", "x"]])
def test_dispatch_rejects_other_arguments(argv):
    with pytest.raises(SystemExit):
        dispatch(argv, lambda: None, lambda run, table: None)
