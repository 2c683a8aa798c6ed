import pytest

from storvo import bench, startup


# RETRY AFTER A STALL

@pytest.fixture
def fake_ngspice(monkeypatch, ngspice_log):
    """bench.run_deck replaced: the outcomes given map a run name to 'ok', 'stall' or 'crash'."""
    texts = {}

    def install(outcomes):
        def run_deck(folder, name, text):
            texts[name] = text
            ngspice_log(folder, name, outcomes.get(name, "ok"))
            if outcomes.get(name, "ok") != "ok":
                raise RuntimeError(f"ngspice failed on {name}.sp")

        monkeypatch.setattr(bench, "run_deck", run_deck)
        return texts
    return install


def test_first_run_that_ends_is_kept(fake_ngspice, tmp_path):
    texts = fake_ngspice({})
    assert bench.run_retried(tmp_path, "startup", lambda run_name, loose: f"{run_name} loose={loose}") == "startup"
    assert texts == {"startup": "startup loose=True"}


def test_stall_runs_again_at_the_tight_settings(fake_ngspice, tmp_path):
    texts = fake_ngspice({"startup": "stall"})
    assert bench.run_retried(tmp_path, "startup", lambda run_name, loose: f"{run_name} loose={loose}") == "startup_retry"
    assert texts["startup_retry"] == "startup_retry loose=False"


@pytest.mark.parametrize("outcomes, failed", [
    ({"startup": "crash"}, "startup.sp"),
    ({"startup": "stall", "startup_retry": "stall"}, "startup_retry.sp"),
])
def test_other_failures_raise(fake_ngspice, tmp_path, outcomes, failed):
    fake_ngspice(outcomes)
    with pytest.raises(RuntimeError, match=failed):
        bench.run_retried(tmp_path, "startup", lambda run_name, loose: "")


# DECKS

def test_loose_settings_follow_the_testbench():
    lines = startup.deck("startup", "/run/header.spice", "/run/cells.spice", 0).splitlines()
    include = next(i for i, line in enumerate(lines) if line.endswith('modulator.inc"'))
    assert lines[include + 1:include + 1 + len(bench.LOOSE)] == list(bench.LOOSE)
    assert ".param mode=0" in lines[:include] and f".param cycles={startup.CYCLES}" in lines[:include]
    assert lines[-2:] == [".endc", ".end"]


def test_tight_deck_keeps_the_testbench_settings():
    text = startup.deck("startup_retry", "/run/header.spice", "/run/cells.spice", 1, loose=False)
    assert not any(line in text for line in bench.LOOSE)
    assert text.index("set numdgt=15") < text.index("wrdata startup_retry.txt cm1 cm2")
