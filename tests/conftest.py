import pytest

LOGS = {
    "ok": "No. of Data Rows : 9000\n",
    "stall": "doAnalyses: TRAN:  Timestep too small; time = 8.6e-06, timestep = 7.8e-21\n",
    "crash": "Fatal error: out of memory\n",
}


@pytest.fixture
def ngspice_log():
    """Writes NAME.log in folder as ngspice would end a run with outcome 'ok', 'stall' or 'crash'."""
    def write(folder, name, outcome):
        (folder / f"{name}.log").write_text(LOGS[outcome])
    return write
