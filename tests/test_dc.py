import numpy as np
import pytest

from storvo import bench, dc

VDD = 1.2


def write_run(path, density_high=5, cycles=288, current=-250e-6, outputs=False, low=0.2, mode=1):
    """A wrdata file of BS and i(vdd): density_high of every 8 cycles high after the start-up cycles.

    With outputs, four OTA outputs follow, the lowest reaching low in cycle 100 and the highest
    VDD - low - 0.05 in cycle 200.
    """
    period, start = bench.clock_period(mode), bench.first_edge(mode)
    rows = []
    for k in range(cycles + 1):
        high = k < 32 or (k - 32) % 8 < density_high
        for phase in (0.0, 0.55, 0.95):
            time = start + (k + phase) * period
            row = [time, VDD if high else 0.0, time, current]
            if outputs:
                dip = low if k == 100 and phase == 0.55 else 0.5
                peak = VDD - low - 0.05 if k == 200 and phase == 0.55 else 0.7
                row += [time, 0.6, time, dip, time, peak, time, 0.6]
            rows.append(row)
    np.savetxt(path, rows)


def test_summary_known_mean_and_power(tmp_path):
    write_run(tmp_path / "run.txt")
    mean, power, room = dc.summarize(tmp_path / "run.txt", 1, VDD)
    assert mean == pytest.approx(0.25)
    assert power == pytest.approx(0.3)
    assert room is None


def test_summary_negative_input(tmp_path):
    write_run(tmp_path / "run.txt", density_high=2)
    mean, _, _ = dc.summarize(tmp_path / "run.txt", 1, VDD)
    assert mean == pytest.approx(-0.5)


def test_summary_headroom_slow_mode(tmp_path):
    write_run(tmp_path / "run.txt", outputs=True, low=0.2, mode=0)
    mean, _, room = dc.summarize(tmp_path / "run.txt", 0, VDD, outputs=True)
    assert mean == pytest.approx(0.25)
    assert room == pytest.approx(0.2)


def test_summary_headroom_outside_window_ignored(tmp_path):
    # a dip in cycle 20 is start-up, before the window of cycles 33 to 288
    write_run(tmp_path / "run.txt", outputs=True, low=0.2)
    rows = np.loadtxt(tmp_path / "run.txt")
    rows[60, 7] = 0.01
    np.savetxt(tmp_path / "run.txt", rows)
    assert dc.summarize(tmp_path / "run.txt", 1, VDD, outputs=True)[2] == pytest.approx(0.2)


def test_summary_cut_short(tmp_path):
    write_run(tmp_path / "run.txt", cycles=200)
    with pytest.raises(ValueError, match="cut short"):
        dc.summarize(tmp_path / "run.txt", 1, VDD)


def test_summary_no_output(tmp_path):
    with pytest.raises(FileNotFoundError):
        dc.summarize(tmp_path / "missing.txt", 1, VDD)


def test_failed_simulation_log(tmp_path):
    log = tmp_path / "dc_p025.log"
    log.write_text("Doing analysis at TEMP = 27\ndoAnalyses: TRAN:  Timestep too small; time = 3.9e-06\n")
    with pytest.raises(RuntimeError, match="Timestep too small"):
        bench.check_log(log)


def test_clean_log_passes(tmp_path):
    log = tmp_path / "dc_p025.log"
    log.write_text("Doing analysis at TEMP = 27\nNo. of Data Rows : 15000\n")
    bench.check_log(log)


def test_deck_carries_level_and_corner_files():
    text = dc.deck("dc_p025", 0.25, "/run/header.spice", "/run/cells.spice")
    assert ".param level=0.25" in text and ".param mode=1" in text
    assert '.include "/run/header.spice"' in text and '.include "/run/cells.spice"' in text
    assert "wrdata dc_p025.txt v(bs) i(vdd)\n" in text


def test_slow_deck_saves_outputs():
    text = dc.deck("dc_p060", 0.6, "/run/header.spice", "/run/cells.spice", mode=0, outputs=True)
    assert ".param mode=0" in text and ".param level=0.6" in text
    assert "wrdata dc_p060.txt v(bs) i(vdd) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)" in text


def test_process_limit_default_all_levels(monkeypatch):
    monkeypatch.delenv("STORVO_PROCESSES", raising=False)
    assert dc.process_limit(3) == 3


def test_process_limit_from_environment(monkeypatch):
    monkeypatch.setenv("STORVO_PROCESSES", "1")
    assert dc.process_limit(3) == 1
    monkeypatch.setenv("STORVO_PROCESSES", "5")
    assert dc.process_limit(2) == 2


@pytest.mark.parametrize("text", ["0", "two", "-1", "1.5"])
def test_process_limit_garbled(monkeypatch, text):
    monkeypatch.setenv("STORVO_PROCESSES", text)
    with pytest.raises(ValueError, match="STORVO_PROCESSES"):
        dc.process_limit(3)


def test_deck_writes_full_precision():
    # at the default 9 digits two steps after a breakpoint printed the same time at 152 us
    text = dc.deck("dc_p025", 0.25, "/run/header.spice", "/run/cells.spice", mode=0)
    assert text.index("set numdgt=15") < text.index("wrdata dc_p025.txt")


# RETRY AFTER A STALL

class Finished:
    def __init__(self, code):
        self.returncode = code

    def poll(self):
        return self.returncode

    def kill(self):
        pass


def fake_runs(monkeypatch, tmp_path, ngspice_log, outcomes):
    """dc.run with ngspice replaced: outcomes maps a run name to 'ok', 'stall' or 'crash'."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(dc, "model_means", lambda *arguments: {"m050": -0.49, "p025": 0.25, "p060": 0.5})
    decks = {}

    def start(folder, name, text):
        decks[name] = text
        outcome = outcomes.get(name, "ok")
        ngspice_log(folder, name, outcome)
        if outcome == "ok":
            level = name.split("_")[1]
            write_run(folder / f"{name}.txt", density_high={"m050": 2, "p025": 5, "p060": 6}[level],
                      outputs=level == dc.HEADROOM_LEVEL)
        return Finished(0 if outcome == "ok" else 1)

    monkeypatch.setattr(dc, "start", start)
    return decks


def test_stalled_level_runs_again_at_the_tight_settings(monkeypatch, tmp_path, ngspice_log, capsys):
    decks = fake_runs(monkeypatch, tmp_path, ngspice_log, {"dc_p025": "stall"})
    dc.run(1, list(dc.LEVELS))
    printed = capsys.readouterr().out
    assert "retried_p025 = 1" in printed and "retried_m050 = 0" in printed and "retried_p060 = 0" in printed
    assert "mean_p025 = 0.250000" in printed and "model_err = 0.010000" in printed
    assert all(line in decks["dc_p025"] for line in bench.LOOSE)
    assert not any(line in decks["dc_p025_retry"] for line in bench.LOOSE)


def test_stalled_retry_fails(monkeypatch, tmp_path, ngspice_log):
    fake_runs(monkeypatch, tmp_path, ngspice_log, {"dc_p060": "stall", "dc_p060_retry": "stall"})
    with pytest.raises(RuntimeError, match="dc_p060_retry.sp"):
        dc.run(1, list(dc.LEVELS))


def test_other_failure_is_not_retried(monkeypatch, tmp_path, ngspice_log):
    decks = fake_runs(monkeypatch, tmp_path, ngspice_log, {"dc_m050": "crash"})
    with pytest.raises(RuntimeError, match="dc_m050.sp"):
        dc.run(1, list(dc.LEVELS))
    assert "dc_m050_retry" not in decks
